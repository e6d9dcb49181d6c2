* Supply current while chopping
.param cosim=1 sig_dc=0 sig_amp=0 sig_freq=100 duty=0.5 ref_electrode=10k supply_start=1
.include benches/chopamp_wrapper.inc
.include build/bench/fc_stage.sp
.include benches/fixture.inc

.control
save i(vvdd) i(vvddd) v(aout) v(fout) v(ref) v(vdd) v(inp) v(xdut.ci1)
tran 2u 1m 0 5u
let idd = -(i(vvdd) + i(vvddd))
let ref_error = v(ref) - v(vdd)/2
let amp_error = v(aout) - v(ref) - 10 * (v(inp) - v(ref))
let out_error = v(fout) - v(ref) - 10 * (v(inp) - v(ref))
let phase = v(xdut.ci1)
set wr_singlescale
set wr_vecnames
wrdata supply.txt idd ref_error amp_error out_error phase
.endc
