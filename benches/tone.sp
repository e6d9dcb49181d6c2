* Tone at the pair
.param cosim=1 sig_dc=0 sig_amp=0 sig_freq=100 duty=0.5 ref_electrode=10k supply_start=1
.param tone_stop=22m
.param dist_dc=0 dist_amp=1m dist_freq=100 dist_ac=0
.include benches/chopamp_wrapper.inc
.include build/bench/fc_stage_disturbed.sp
.include benches/fixture.inc

* wait for chopping to settle from the held phase, then two 100 Hz periods
* The tone at the pair is chopped away, so FOUT needs no orbit start. Two
* periods let the leak read over each be compared.
.csparam tstop={tone_stop}
.csparam mode_sel={mode}

.control
save v(aout) v(fout) v(ref) v(vdd) v(inp) v(xdut.ci1) v(xdut.co1) v(xdut.ilpf) v(clk4k_s) v(clk10k_s)
save v(xdut.xlpf.xota1.left) v(xdut.xlpf.xota2.left)
save v(xdut.xamp.xstage.g1_dist) v(xdut.xamp.xstage.g1)
tran 5u $&tstop 0 10u
let amp = v(aout) - v(ref)
let out = v(fout) - v(ref)
let ref_error = v(ref) - v(vdd)/2
* outputs against ten times the input, which holds the DC that a bench sets
let amp_error = amp - 10 * (v(inp) - v(ref))
let out_error = out - 10 * (v(inp) - v(ref))

* selected clock, chopper phases and the filter's bias
* Each OTA's mirror holds its tail current, so its Vsg shows a live tail.
let clock = mode_sel * v(clk10k_s) + (1 - mode_sel) * v(clk4k_s)
let phase = v(xdut.ci1)
let phase_out = v(xdut.co1)
let bias = v(xdut.ilpf)
let vsg_ota1 = v(vdd) - v(xdut.xlpf.xota1.left)
let vsg_ota2 = v(vdd) - v(xdut.xlpf.xota2.left)

* test source across its own terminals
let dist = v(xdut.xamp.xstage.g1_dist) - v(xdut.xamp.xstage.g1)
set wr_singlescale
set wr_vecnames
wrdata tone.txt amp out ref_error amp_error out_error dist clock phase phase_out bias vsg_ota1 vsg_ota2
.endc
