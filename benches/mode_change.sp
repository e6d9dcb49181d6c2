* Time to a valid FOUT after a MODE change
.param cosim=1 sig_dc=0 sig_amp=5m sig_freq=100 duty=0.5 ref_electrode=10k supply_start=1
.include benches/chopamp_wrapper.inc
.include build/bench/fc_stage.sp
.include benches/fixture.inc

* turn MODE after the slow corner's settling time, with both clocks running
* The change falls where both clocks are low, 9 ms (ECG) or 2.5 ms (EMG) into the run.
.param mode_change={mode ? 2.5m : 9m}

.csparam half={vdd/2}
.csparam counted={mode_change + 1.5m}
.csparam tstop=31.5m

.control
save v(aout) v(fout) v(ref) v(vdd) v(inp) v(xdut.xclk.chop) v(xdut.fsel)
tran 5u $&tstop 0 10u

* rate of CHOP once the new clock is gated through, and FSEL at the end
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
wrdata mode_change.txt out ref_error amp_error out_error
.endc
