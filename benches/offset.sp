* Residual offset
.param cosim=1 sig_dc=0 sig_amp=0 sig_freq=100 duty=0.5 ref_electrode=10k supply_start=1
.include benches/chopamp_wrapper.inc
.include build/bench/fc_stage_probed.sp
.include benches/fixture.inc

.csparam tstop={mode ? 0.75m : 1.25m}
.csparam mode_sel={mode}

.control
save v(aout) v(fout) v(ref) v(vdd) v(inp) v(xdut.ci1) v(xdut.co1) v(xdut.ilpf) v(clk4k_s) v(clk10k_s)
save v(xdut.xlpf.xota1.left) v(xdut.xlpf.xota2.left)
save i(v.xdut.xamp.xstage.vic1) i(v.xdut.xamp.xstage.vic2)
tran 2u $&tstop 0 5u

* cascode currents at the end of the run
let ic1 = i(v.xdut.xamp.xstage.vic1) * 1e6
let ic2 = i(v.xdut.xamp.xstage.vic2) * 1e6
let last = length(ic1) - 1
let ic1_ua = ic1[last]
let ic2_ua = ic2[last]
echo "ic1_ua = $&ic1_ua"
echo "ic2_ua = $&ic2_ua"

* filter's own offset at the operating point that the run starts from
* The filter is not chopped and settles in milliseconds, so its offset is
* taken at t = 0, where the whole circuit sits at its DC solution.
let filter_uv = (v(fout)[0] - v(aout)[0]) * 1e5
echo "filter_uv = $&filter_uv"

* amplifier offset at AOUT over whole chop periods
let amp = v(aout) - v(ref)
let out = v(fout) - v(ref)
let ref_error = v(ref) - v(vdd)/2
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
set wr_singlescale
set wr_vecnames
wrdata offset.txt amp ref_error amp_error out_error clock phase phase_out bias vsg_ota1 vsg_ota2
.endc
