* Mirror load current error

* supply and cascode bias
vdd vdd 0 {vdd}
vbnc vbnc 0 1.2

* ideal 5 uA sinks in place of the folding nodes
ic1 c1 0 5u
ic2 c2 0 5u

* outputs joined and held at the mirror's gate voltage
vjoin outp outn 0
ehold outn 0 xdut.d1 0 1

xdut c1 c2 outp outn vbnc vdd 0 fc_load

* two mirror fingers on its gate, at its drain voltage and 0.2 V deeper, to check its saturation
bgate gate 0 v = v(xdut.d1)
bedge dedge 0 v = v(xdut.s1)
bdeep ddeep 0 v = v(xdut.s1) - 0.2
xedge dedge gate vdd vdd sg13_hv_pmos w=9u l=22u ng=1
xdeep ddeep gate vdd vdd sg13_hv_pmos w=9u l=22u ng=1

.control
echo "leaf_fc_load: operating point"
op

* check that the output branch carries Ic
let branch_ua = i(vjoin)*1e6
let ok = abs(branch_ua - 5) lt 0.05

* check that a mirror finger gains under 1 % from 0.2 V more drain voltage
let edge_ua = i(bedge)*1e6
let deep_ua = i(bdeep)*1e6
let mirror_vsd = v(vdd) - v(xdut.s1)
echo "leaf_fc_load: mirror vsd $&mirror_vsd V, finger $&edge_ua uA there, $&deep_ua uA 0.2 V deeper"
let ok = ok & edge_ua gt 0 & abs(deep_ua/edge_ua - 1) lt 0.01

* keep 0.3 V across each cascode, twice the PMOS saturation voltage
let cascode_p1 = v(xdut.s1) - v(xdut.d1)
let cascode_p2 = v(xdut.s2) - v(outp)
let cascode_n1 = v(xdut.y) - v(c1)
let cascode_n2 = v(outn) - v(c2)
echo "leaf_fc_load: cascodes $&cascode_p1, $&cascode_p2, $&cascode_n1, $&cascode_n2 V"
let ok = ok & min(min(cascode_p1, cascode_p2), min(cascode_n1, cascode_n2)) gt 0.3

* take the holding source's current
let ierr_na = abs(i(ehold))*1e9
echo "leaf_fc_load: output branch $&branch_ua uA"
if ok
  echo "ierr_na = $&ierr_na"
else
  echo "leaf_fc_load: the load is not at its operating point"
end
.endc
.end
