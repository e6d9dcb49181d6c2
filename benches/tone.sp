* Tone at the pair
.param cosim=1 sig_dc=0 sig_amp=0 sig_freq=100 duty=0.5 ref_electrode=10k supply_start=1
.param dist_dc=0 dist_amp=1m dist_freq=100 dist_ac=0
.include benches/chopamp_wrapper.inc
.include build/bench/fc_stage_disturbed.sp
.include benches/fixture.inc

* wait for chopping to settle from the held phase, then one 100 Hz period
* The tone at the pair is chopped away, so FOUT needs no orbit start and ECG
* waits 2 ms. EMG keeps the fixture's wait: a 1 ms wait read the leak 20 % low
* on the same run, and FOUT's wander of about 0.1 mV read as a drift of
* 0.1001 mV at ss_cold with 2 ms.
.csparam tstop={(mode ? settle_time : 2m) + 10m}

.control
save v(aout) v(fout) v(ref) v(vdd) v(inp) v(xdut.xamp.xstage.g1_dist) v(xdut.xamp.xstage.g1)
tran 5u $&tstop 0 10u
let amp = v(aout) - v(ref)
let out = v(fout) - v(ref)
let ref_error = v(ref) - v(vdd)/2
* outputs against ten times the input, which holds the DC that a bench sets
let amp_error = amp - 10 * (v(inp) - v(ref))
let out_error = out - 10 * (v(inp) - v(ref))

* test source across its own terminals
let dist = v(xdut.xamp.xstage.g1_dist) - v(xdut.xamp.xstage.g1)
set wr_singlescale
set wr_vecnames
wrdata tone.txt amp out ref_error amp_error out_error dist
.endc
