* Input pair tail current

* supply
vdd vdd 0 {vdd}

* bias unit, one eighth of the tail, diode-connected on an ideal 5 uA sink
xunit vbp vbp vdd vdd sg13_hv_pmos w=16u l=4u ng=1
iunit vbp 0 5u

* cascode gate 0.6 V below vbp, as bias_gen sets it at tt
bvbpc vbpc 0 v = v(vbp) - 0.6

* gates at VDD/2 and folding nodes at 0.8 V
vgate g 0 {vdd/2}
vf1 f1 0 0.8
vf2 f2 0 0.8

xdut g g f1 f2 vbp vbpc vdd fc_pair

* two more units on vbp, at the tail's drain voltage and 0.2 V deeper, to check its saturation
xedge dedge vbp vdd vdd sg13_hv_pmos w=16u l=4u ng=1
xdeep ddeep vbp vdd vdd sg13_hv_pmos w=16u l=4u ng=1
bedge dedge 0 v = v(xdut.tail_s)
bdeep ddeep 0 v = v(xdut.tail_s) - 0.2

.control
echo "leaf_fc_pair: operating point"
op

* check that a tail unit gains under 1 % from 0.2 V more drain voltage
let edge_ua = i(bedge)*1e6
let deep_ua = i(bdeep)*1e6
let tail_vsd = v(vdd) - v(xdut.tail_s)
echo "leaf_fc_pair: tail vsd $&tail_vsd V, unit $&edge_ua uA there, $&deep_ua uA 0.2 V deeper"
let ok = edge_ua gt 0 & abs(deep_ua/edge_ua - 1) lt 0.01

* sum the pair's drain currents
if ok
  let tail_ua = (i(vf1) + i(vf2))*1e6
  echo "tail_ua = $&tail_ua"
else
  echo "leaf_fc_pair: the tail is not saturated"
end
.endc
.end
