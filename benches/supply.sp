* Supply current while chopping
.param cosim=1 sig_dc=0 sig_amp=0 sig_freq=100 duty=0.5 ref_electrode=10k supply_start=1
.include spice/chopamp.sp
.include spice/wires.sp
.include spice/amp.sp
.include spice/fc_stage.sp
.include spice/clocking.sp
.include spice/gmc_lpf.sp
.include benches/fixture.inc

.control
tran 2u 1m 0 5u
linearize i(vvdd) i(vvddd)
let idd = -(i(vvdd) + i(vvddd))
set wr_singlescale
set wr_vecnames
wrdata supply.txt idd
.endc
