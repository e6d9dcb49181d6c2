* Chopping ripple at FOUT
.param cosim=1 sig_dc=0 sig_amp=0 sig_freq=100 duty=0.5 ref_electrode=10k supply_start=1
.param dist_dc=1m dist_amp=0 dist_freq=100 dist_ac=0
.include spice/chopamp.sp
.include spice/wires.sp
.include spice/amp.sp
.include build/fc_stage_disturbed.sp
.include spice/clocking.sp
.include spice/gmc_lpf.sp
.include benches/fixture.inc

.csparam tstop={mode ? 4m : 8m}

.control
save v(aout) v(fout) v(ref) v(vdd) v(inp)
tran 5u $&tstop 0 10u

* DC at the input over the window
let inp_ref = v(inp) - v(ref)
meas tran inp_dc avg inp_ref from=1.5m to=$&tstop
let inp_dc_mv = inp_dc * 1000
echo "inp_dc_mv = $&inp_dc_mv"

linearize v(aout) v(fout) v(ref) v(vdd)
let amp = v(aout) - v(ref)
let out = v(fout) - v(ref)
let ref_error = v(ref) - v(vdd)/2
set wr_singlescale
set wr_vecnames
wrdata ripple.txt amp out ref_error
.endc
