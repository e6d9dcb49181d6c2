* Input chopper on-resistance

* supply, which also drives the chop phases
vdd vdd 0 {vdd}

* hold inp and fb 20 mV apart around VDD/2, so a wrong path shows in the currents
vinp1 inp1 0 {vdd/2 + 10m}
vfb1 fb1 0 {vdd/2 - 10m}
vinp2 inp2 0 {vdd/2 + 10m}
vfb2 fb2 0 {vdd/2 - 10m}

* push 1 uA into each gate node, phase 1 on the first copy and phase 2 on the second
ig1_phase1 0 g1_phase1 1u
ig2_phase1 0 g2_phase1 1u
ig1_phase2 0 g1_phase2 1u
ig2_phase2 0 g2_phase2 1u

xphase1 inp1 fb1 g1_phase1 g2_phase1 vdd 0 0 vdd vdd 0 chop_in
xphase2 inp2 fb2 g1_phase2 g2_phase2 0 vdd vdd 0 vdd 0 chop_in

.control
echo "leaf_chop_in: operating point in both phases"
op

* check that each source returns its gate's 1 uA and no more
let fb1_ua = i(vfb1)*1e6
let inp1_ua = i(vinp1)*1e6
let fb2_ua = i(vfb2)*1e6
let inp2_ua = i(vinp2)*1e6
let ok = abs(fb1_ua - 1) lt 0.01 & abs(inp1_ua - 1) lt 0.01
let ok = ok & abs(fb2_ua - 1) lt 0.01 & abs(inp2_ua - 1) lt 0.01

* take the drop across each gate over 1 uA
let ron_fb_g1 = (v(g1_phase1) - v(fb1))*1e3
let ron_inp_g2 = (v(g2_phase1) - v(inp1))*1e3
let ron_inp_g1 = (v(g1_phase2) - v(inp2))*1e3
let ron_fb_g2 = (v(g2_phase2) - v(fb2))*1e3
echo "leaf_chop_in: fb-g1 $&ron_fb_g1, inp-g2 $&ron_inp_g2, inp-g1 $&ron_inp_g1, fb-g2 $&ron_fb_g2 kOhm"
if ok
  let ron_kohm = max(max(ron_fb_g1, ron_inp_g2), max(ron_inp_g1, ron_fb_g2))
  echo "ron_kohm = $&ron_kohm"
else
  echo "leaf_chop_in: a gate node is not on its own input"
end
.endc
.end
