* Supply rejection
.param cosim=1 sig_dc=0 sig_amp=0 sig_freq=100 duty=0.5 ref_electrode=10k supply_start=1
.include benches/chopamp_wrapper.inc
.include build/bench/fc_stage.sp
.include benches/fixture.inc

* 30 mV on VDD at the frequency that the run sets (100 Hz or 1 kHz)
.param supply_amp=30m supply_freq=100

* settle for the slow corner's time everywhere, so that one window serves every corner
.csparam tstop={mode ? 12.5m : 19m}

.control
save v(aout) v(fout) v(ref) v(vdd) v(inp)
tran 5u $&tstop 0 10u
linearize v(aout) v(fout) v(ref) v(vdd) v(inp)
let amp = v(aout) - v(ref)
let out = v(fout) - v(ref)
let supply = v(vdd)
let ref_error = v(ref) - v(vdd)/2
* outputs against ten times the input, which holds the DC that a bench sets
let amp_error = amp - 10 * (v(inp) - v(ref))
let out_error = out - 10 * (v(inp) - v(ref))
set wr_singlescale
set wr_vecnames
wrdata psrr.txt amp out supply ref_error amp_error out_error
.endc
