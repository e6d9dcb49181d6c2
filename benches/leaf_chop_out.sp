* Output chopper on-resistance

* supply, which also drives the chop phases
vdd vdd 0 {vdd}

* hold the folding nodes 20 mV apart around 0.8 V
vf1_phase1 f1_phase1 0 0.81
vf2_phase1 f2_phase1 0 0.79
vf1_phase2 f1_phase2 0 0.81
vf2_phase2 f2_phase2 0 0.79

* push 1 uA into each cascode node, phase 1 on the first copy and phase 2 on the second
ic1_phase1 0 c1_phase1 1u
ic2_phase1 0 c2_phase1 1u
ic1_phase2 0 c1_phase2 1u
ic2_phase2 0 c2_phase2 1u

xphase1 f1_phase1 f2_phase1 c1_phase1 c2_phase1 vdd 0 0 chop_out
xphase2 f1_phase2 f2_phase2 c1_phase2 c2_phase2 0 vdd 0 chop_out

.control
echo "leaf_chop_out: operating point in both phases"
op

* check that each folding node takes exactly 1 uA
let f1_phase1_ua = i(vf1_phase1)*1e6
let f2_phase1_ua = i(vf2_phase1)*1e6
let f1_phase2_ua = i(vf1_phase2)*1e6
let f2_phase2_ua = i(vf2_phase2)*1e6
let ok = abs(f1_phase1_ua - 1) lt 0.01 & abs(f2_phase1_ua - 1) lt 0.01
let ok = ok & abs(f1_phase2_ua - 1) lt 0.01 & abs(f2_phase2_ua - 1) lt 0.01

* take the drop across each switch over 1 uA
let ron_m1 = (v(c1_phase1) - v(f1_phase1))*1e3
let ron_m2 = (v(c2_phase1) - v(f2_phase1))*1e3
let ron_m3 = (v(c2_phase2) - v(f1_phase2))*1e3
let ron_m4 = (v(c1_phase2) - v(f2_phase2))*1e3
echo "leaf_chop_out: f1-c1 $&ron_m1, f2-c2 $&ron_m2, f1-c2 $&ron_m3, f2-c1 $&ron_m4 kOhm"
if ok
  let ron_kohm = max(max(ron_m1, ron_m2), max(ron_m3, ron_m4))
  echo "ron_kohm = $&ron_kohm"
else
  echo "leaf_chop_out: a cascode node is not on its own folding node"
end
.endc
.end
