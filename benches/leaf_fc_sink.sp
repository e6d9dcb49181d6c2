* Folding sink current

* supply
vdd vdd 0 {vdd}

* bias unit, one fifth of a sink, diode-connected on an ideal 5 uA source
iunit vdd vbn 5u
xunit vbn vbn 0 0 sg13_hv_nmos w=4u l=8u ng=1

* folding nodes at 0.8 V
vf1 f1 0 0.8
vf2 f2 0 0.8

xdut f1 f2 vbn 0 fc_sink

* two more units on vbn, at 0.8 V and 0.2 V lower, to check the sinks' saturation
xedge dedge vbn 0 0 sg13_hv_nmos w=4u l=8u ng=1
xshallow dshallow vbn 0 0 sg13_hv_nmos w=4u l=8u ng=1
vedge dedge 0 0.8
vshallow dshallow 0 0.6

.control
echo "leaf_fc_sink: operating point"
op

* check that a unit loses under 1 % from 0.2 V less drain voltage
let edge_ua = -i(vedge)*1e6
let shallow_ua = -i(vshallow)*1e6
let unit_vgs = v(vbn)
echo "leaf_fc_sink: unit vgs $&unit_vgs V, unit $&edge_ua uA at 0.8 V, $&shallow_ua uA at 0.6 V"
let ok = edge_ua gt 0 & abs(shallow_ua/edge_ua - 1) lt 0.01

* take the sink farther from 25 uA
let sink1_ua = -i(vf1)*1e6
let sink2_ua = -i(vf2)*1e6
echo "leaf_fc_sink: sinks $&sink1_ua and $&sink2_ua uA"
if ok
  let sink_ua = sink1_ua
  if abs(sink2_ua - 25) gt abs(sink1_ua - 25)
    let sink_ua = sink2_ua
  end
  echo "sink_ua = $&sink_ua"
else
  echo "leaf_fc_sink: the sinks are not saturated"
end
.endc
.end
