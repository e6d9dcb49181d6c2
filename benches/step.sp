* Recovery from an electrode step
.param cosim=1 sig_dc=0 sig_amp=0 sig_freq=100 duty=0.5 ref_electrode=10k supply_start=1
.include benches/chopamp_wrapper.inc
.include build/bench/fc_stage.sp
.include benches/fixture.inc

* step the electrode by 300 mV, hold it 1 ms and release it in 1 us
* The release falls between the edges of both clocks, 12.5 us after a 4 kHz
* edge and 25 us after a 10 kHz one.
.param sig_step=300m sig_step_time=0.2m sig_step2=-300m sig_step2_time=1.2m
.csparam tstop=2.2m
.csparam mode_sel={mode}

.control
save v(aout) v(fout) v(ref) v(vdd) v(inp) v(xdut.ci1) v(xdut.co1) v(xdut.ilpf) v(clk4k_s) v(clk10k_s)
save v(xdut.xlpf.xota1.left) v(xdut.xlpf.xota2.left)
tran 5u $&tstop 0 10u

* data on the simulator's own points, so that no part of the overload is lost
let amp = v(aout) - v(ref)
let ref_error = v(ref) - v(vdd)/2
let amp_error = amp - 10 * (v(inp) - v(ref))
let out_error = v(fout) - v(ref) - 10 * (v(inp) - v(ref))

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
wrdata step.txt amp ref_error amp_error out_error clock phase phase_out bias vsg_ota1 vsg_ota2
.endc
