* Chopper phase driver
.subckt chop_drv vdd vss chop rstn ci1 ci1b ci2 ci2b co1 co2
* invert the input
xmi1 chopb chop vss vss sg13_hv_nmos w=1u l=0.45u
xmi2 chopb chop vdd vdd sg13_hv_pmos w=3u l=0.45u

* start phase 1 only once ci2b is back high
* While RSTN is low, xma5 and xma6 take on2 out of the gate. That opens the
* loop through both phases, so the held phase is a unique DC state that
* ngspice's operating point finds, at the cost of no non-overlap in reset.
xma1 n1 chopb vss vss sg13_hv_nmos w=1u l=0.45u
xma2 n1 on2 m1 vss sg13_hv_nmos w=2u l=0.45u
xma5 m1 rstn vss vss sg13_hv_nmos w=2u l=0.45u
xma3 s1 chopb vdd vdd sg13_hv_pmos w=6u l=0.45u
xma4 n1 on2 s1 vdd sg13_hv_pmos w=6u l=0.45u
xma6 n1 rstn s1 vdd sg13_hv_pmos w=6u l=0.45u

* start phase 2 only once ci1b is back high
xmb1 n2 chop vss vss sg13_hv_nmos w=1u l=0.45u
xmb2 n2 on1 m2 vss sg13_hv_nmos w=2u l=0.45u
xmb5 m2 rstn vss vss sg13_hv_nmos w=2u l=0.45u
xmb3 s2 chop vdd vdd sg13_hv_pmos w=6u l=0.45u
xmb4 n2 on1 s2 vdd sg13_hv_pmos w=6u l=0.45u
xmb6 n2 rstn s2 vdd sg13_hv_pmos w=6u l=0.45u

* predrive phase 1
xmc1 a1 n1 vss vss sg13_hv_nmos w=2u l=0.45u
xmc2 a1 n1 vdd vdd sg13_hv_pmos w=6u l=0.45u ng=2
xmc3 b1 a1 vss vss sg13_hv_nmos w=1u l=0.45u
xmc4 b1 a1 vdd vdd sg13_hv_pmos w=3u l=0.45u

* drive the phase 1 lines, co1 at half size for its 0.5 pF
xmd1 ci1 a1 vss vss sg13_hv_nmos w=4u l=0.45u ng=2
xmd2 ci1 a1 vdd vdd sg13_hv_pmos w=12u l=0.45u ng=4
xmd3 co1 a1 vss vss sg13_hv_nmos w=2u l=0.45u
xmd4 co1 a1 vdd vdd sg13_hv_pmos w=6u l=0.45u ng=2
xmd5 ci1b b1 vss vss sg13_hv_nmos w=4u l=0.45u ng=2
xmd6 ci1b b1 vdd vdd sg13_hv_pmos w=12u l=0.45u ng=4

* report the end of phase 1
* long L sets the non-overlap of about 9 ns, counted from ci1b back high
xme1 late1b ci1b vss vss sg13_hv_nmos w=0.5u l=6u
xme2 late1b ci1b vdd vdd sg13_hv_pmos w=1.5u l=6u
xme3 late1 late1b vss vss sg13_hv_nmos w=0.5u l=6u
xme4 late1 late1b vdd vdd sg13_hv_pmos w=1.5u l=6u
xme5 on1 late1 vss vss sg13_hv_nmos w=0.5u l=0.45u
xme6 on1 late1 vdd vdd sg13_hv_pmos w=1.5u l=0.45u

* predrive phase 2
xmf1 a2 n2 vss vss sg13_hv_nmos w=2u l=0.45u
xmf2 a2 n2 vdd vdd sg13_hv_pmos w=6u l=0.45u ng=2
xmf3 b2 a2 vss vss sg13_hv_nmos w=1u l=0.45u
xmf4 b2 a2 vdd vdd sg13_hv_pmos w=3u l=0.45u

* drive the phase 2 lines
xmg1 ci2 a2 vss vss sg13_hv_nmos w=4u l=0.45u ng=2
xmg2 ci2 a2 vdd vdd sg13_hv_pmos w=12u l=0.45u ng=4
xmg3 co2 a2 vss vss sg13_hv_nmos w=2u l=0.45u
xmg4 co2 a2 vdd vdd sg13_hv_pmos w=6u l=0.45u ng=2
xmg5 ci2b b2 vss vss sg13_hv_nmos w=4u l=0.45u ng=2
xmg6 ci2b b2 vdd vdd sg13_hv_pmos w=12u l=0.45u ng=4

* report the end of phase 2
* long L sets the non-overlap of about 9 ns, counted from ci2b back high
xmh1 late2b ci2b vss vss sg13_hv_nmos w=0.5u l=6u
xmh2 late2b ci2b vdd vdd sg13_hv_pmos w=1.5u l=6u
xmh3 late2 late2b vss vss sg13_hv_nmos w=0.5u l=6u
xmh4 late2 late2b vdd vdd sg13_hv_pmos w=1.5u l=6u
xmh5 on2 late2 vss vss sg13_hv_nmos w=0.5u l=0.45u
xmh6 on2 late2 vdd vdd sg13_hv_pmos w=1.5u l=0.45u
.ends
