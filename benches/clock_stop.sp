* Time to a valid FOUT after a stopped clock and an RSTN pulse
.param cosim=1 sig_dc=0 sig_amp=5m sig_freq=100 duty=0.5 ref_electrode=10k supply_start=1
.include benches/chopamp_wrapper.inc
.include build/bench/fc_stage.sp
.include benches/fixture.inc

* turn MODE and stop the old clock after the slow corner's settling time, then pulse RSTN 1 ms later
* Both clocks are low at the change, so the old clock makes no edge after it.
.param mode_change={mode ? 2.5m : 9m} clock_stop={mode ? 2.5m : 9m}
.param rstn_pulse={mode_change + 1m} rstn_width=5u

.csparam half={vdd/2}
.csparam held_from={mode_change + 0.1m}
.csparam held_to={rstn_pulse}
.csparam counted={rstn_pulse + 0.5m}
.csparam tstop=32.5m

.control
save v(aout) v(fout) v(ref) v(vdd) v(inp) v(xdut.xclk.chop) v(xdut.fsel)
tran 5u $&tstop 0 10u

* edges of CHOP between the change and the pulse
let high = v(xdut.xclk.chop) gt $&half
let points = length(high)
let rises = high[1,points-1] gt high[0,points-2]
let inside = (time[1,points-1] gt $&held_from) * (time[1,points-1] lt $&held_to)
let chop_edges_held = mean(rises * inside) * (points - 1)
echo "chop_edges_held = $&chop_edges_held"

* rate of CHOP after the pulse, and FSEL at the end
meas tran chop_first when v(xdut.xclk.chop)=$&half rise=1 td=$&counted
meas tran chop_last when v(xdut.xclk.chop)=$&half rise=11 td=$&counted
let chop_khz = 10 / (chop_last - chop_first) / 1e3
echo "chop_khz = $&chop_khz"
let fsel = v(xdut.fsel) / v(vdd)
let fsel_end = fsel[length(fsel) - 1]
echo "fsel_end = $&fsel_end"

linearize v(aout) v(fout) v(ref) v(vdd) v(inp)
let out = v(fout) - v(ref)
let ref_error = v(ref) - v(vdd)/2
let amp_error = v(aout) - v(ref) - 10 * (v(inp) - v(ref))
let out_error = out - 10 * (v(inp) - v(ref))
set wr_singlescale
set wr_vecnames
wrdata clock_stop.txt out ref_error amp_error out_error
.endc
