* Chopping ripple at FOUT
.param cosim=1 sig_dc=0 sig_amp=0 sig_freq=100 duty=0.5 ref_electrode=10k supply_start=1
.param dist_dc=1m dist_amp=0 dist_freq=100 dist_ac=0
.include benches/chopamp_wrapper.inc
.include build/bench/fc_stage_disturbed.sp
.include benches/fixture.inc

* start the filter where chopping will hold it
* The held-phase operating point puts the 1 mV source at the input, 10 mV at
* AOUT, which chopping then averages away. Holding FOUT and the biquad's first
* integrator at REF in the operating point saves the wait for the filter to ring
* down from there.
.ic v(fout)={vdd/2 + 10*sig_dc} v(xdut.xlpf.mid)={vdd/2 + 10*sig_dc}

* EMG keeps 20 chop periods: FOUT wanders by about 0.1 mV over a millisecond
* there, which a shorter window reads as drift.
.csparam tstop={mode ? 4m : 5m}
.csparam mode_sel={mode}

.control
save v(aout) v(fout) v(ref) v(vdd) v(inp) v(xdut.ci1) v(xdut.co1) v(xdut.ilpf) v(clk4k_s) v(clk10k_s)
save v(xdut.xlpf.xota1.left) v(xdut.xlpf.xota2.left)
save v(xdut.xamp.xstage.g1_dist) v(xdut.xamp.xstage.g1)
tran 5u $&tstop 0 10u

* DC at the input over the window
let inp_ref = v(inp) - v(ref)
meas tran inp_dc avg inp_ref from=1m to=$&tstop
let inp_dc_mv = inp_dc * 1000
echo "inp_dc_mv = $&inp_dc_mv"

* data on the simulator's own points, so that no feedthrough spike is lost
let amp = v(aout) - v(ref)
let out = v(fout) - v(ref)
let ref_error = v(ref) - v(vdd)/2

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

* AOUT against ten times the input and the held-phase source, FOUT against ten times the input
* At t = 0 the held phase puts the 1 mV source at the input with either sign.
let amp_error = abs(amp - 10 * (v(inp) - v(ref))) - 10 * abs(dist)
let out_error = out - 10 * (v(inp) - v(ref))
set wr_singlescale
set wr_vecnames
wrdata ripple.txt amp out ref_error amp_error out_error dist clock phase phase_out bias vsg_ota1 vsg_ota2
.endc
