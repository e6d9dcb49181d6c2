* Chopped folded-cascode first stage
.subckt fc_stage inp fb outp outn ci1 ci1b ci2 ci2b co1 co2 vbp vbpc vbn vbnc vdd vss
xci inp fb g1 g2 ci1 ci1b ci2 ci2b vdd vss chop_in
xpair g1 g2 f1 f2 vbp vbpc vdd fc_pair
xsink f1 f2 vbn vss fc_sink
xco f1 f2 c1 c2 co1 co2 vss chop_out
xload c1 c2 outp outn vbnc vdd vss fc_load
.ends
