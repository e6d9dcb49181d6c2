* Time to a valid FOUT after power-up
.param cosim=1 sig_dc=0 sig_amp=5m sig_freq=100 duty=0.5 ref_electrode=10k supply_start=0
.include benches/chopamp_wrapper.inc
.include build/bench/fc_stage.sp
.include benches/fixture.inc

* ramp VDD from 0 over 5 ms with VDDD up, and release RSTN at the end of the ramp
* With VDDD ramping from 0 as well, together with VDD or ahead of it, ngspice
* stops on "timestep too small" at REF before the ramp ends.
.param supply_ramp=5m vddd_start=1 rstn_release=5m

.csparam tstop={mode ? 25m : 35m}

.control
save v(aout) v(fout) v(ref) v(vdd) v(inp)
tran 5u $&tstop 0 10u
linearize v(aout) v(fout) v(ref) v(vdd) v(inp)
let out = v(fout) - v(ref)
let supply = v(vdd)
let ref_error = v(ref) - v(vdd)/2
set wr_singlescale
set wr_vecnames
wrdata powerup.txt out supply ref_error
.endc
