* Closed-loop gain at 100 Hz
.param cosim=1 sig_dc=0 sig_amp=5m sig_freq=100 duty=0.5 ref_electrode=10k supply_start=1
.include benches/chopamp_wrapper.inc
.include build/bench/fc_stage.sp
.include benches/fixture.inc

* start the filter on its 100 Hz orbit
* The operating point holds FOUT and the biquad's first integrator where the
* steady 100 Hz response has them at t = 0, from the biquad's natural frequency
* at the corner (found in earlier gain runs, Q of 0.76), so the window needs no
* wait for the filter's own ringing. A wrong guess only lengthens the ringing,
* which the drift check then rejects.
.param orbit_f0={mode ? (vdd < 3.15 ? 550 : vdd > 3.45 ? 1375 : 826) : (vdd < 3.15 ? 202 : vdd > 3.45 ? 496 : 303)}
.param orbit_q=0.76
.param orbit_u={sig_freq / orbit_f0}
.param orbit_d={(1 - orbit_u^2)^2 + (orbit_u / orbit_q)^2}
.param orbit_re={(1 - orbit_u^2) / orbit_d}
.param orbit_im={-(orbit_u / orbit_q) / orbit_d}
.param orbit_fout={10 * sig_amp * orbit_im}
.param orbit_mid={orbit_fout + 10 * sig_amp * orbit_re * orbit_u * orbit_q}
.ic v(fout)={vdd/2 + 10*sig_dc + orbit_fout} v(xdut.xlpf.mid)={vdd/2 + 10*sig_dc + orbit_mid}

.csparam orbit_fout={orbit_fout}
* settling left from the orbit start, longest at the slow corner in ECG
.param orbit_settle={mode ? 1m : (vdd < 3.15 ? 3.5m : 2m)}
.csparam settled={orbit_settle}
.csparam tstop={orbit_settle + 10m}
.csparam mode_sel={mode}

.control
save v(aout) v(fout) v(ref) v(vdd) v(inp) v(xdut.ci1) v(xdut.co1) v(xdut.ilpf) v(clk4k_s) v(clk10k_s)
save v(xdut.xlpf.xota1.left) v(xdut.xlpf.xota2.left)
tran 5u $&tstop 0 10u

* DC at the input over the window
let inp_ref = v(inp) - v(ref)
meas tran inp_dc avg inp_ref from=$&settled to=$&tstop
let inp_dc_mv = inp_dc * 1000
echo "inp_dc_mv = $&inp_dc_mv"

let amp = v(aout) - v(ref)
let out = v(fout) - v(ref)
let ref_error = v(ref) - v(vdd)/2
* outputs against ten times the input, which holds the DC that a bench sets, and FOUT
* against its place on the orbit
let amp_error = amp - 10 * (v(inp) - v(ref))
let out_error = out - 10 * (v(inp) - v(ref)) - orbit_fout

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
wrdata gain.txt amp out ref_error amp_error out_error clock phase phase_out bias vsg_ota1 vsg_ota2
.endc
