* Chopping testbench fixture

* sequence parameters, whose defaults run no sequence
* A bench that runs a sequence sets them after its include, because the last
* .param of a name wins.
.param supply_ramp=20u supply_amp=0 supply_freq=100 vddd_start=-1
.param sig_step=0 sig_step_time=0 sig_step2=0 sig_step2_time=0
.param rstn_release=40u rstn_pulse=0 rstn_width=5u
.param mode_change=0 clock_stop=0

* supplies, which start at {supply_start} of their value and settle in {supply_ramp}
* VDDD can start at {vddd_start} of its own, and a ripple of {supply_amp} on
* VDD takes the place of its ramp.
.if (supply_amp > 0)
vvdd vdd 0 dc {vdd} sin({vdd} {supply_amp} {supply_freq})
.else
vvdd vdd 0 pwl(0 {vdd*supply_start} {supply_ramp} {vdd})
.endif
.if (vddd_start >= 0)
vvddd vddd 0 pwl(0 {vddd*vddd_start} {supply_ramp} {vddd})
.else
vvddd vddd 0 pwl(0 {vddd*supply_start} {supply_ramp} {vddd})
.endif

* body on REF through the reference electrode, signal electrode into INP
* A step of {sig_step} at {sig_step_time}, and one of {sig_step2} at {sig_step2_time} after
* it, take the place of the sine.
rref ref body {ref_electrode}
cbody body 0 200p
.if (sig_step2 != 0)
vsig sig body dc {sig_dc} pwl(0 {sig_dc} {sig_step_time} {sig_dc} {sig_step_time+1u} {sig_dc+sig_step}
+ {sig_step2_time} {sig_dc+sig_step} {sig_step2_time+1u} {sig_dc+sig_step+sig_step2})
.elseif (sig_step != 0)
vsig sig body dc {sig_dc} pwl(0 {sig_dc} {sig_step_time} {sig_dc} {sig_step_time+1u} {sig_dc+sig_step})
.else
vsig sig body dc {sig_dc} sin({sig_dc} {sig_amp} {sig_freq})
.endif
rsig sig inp 10k

* logic inputs through 1 kOhm, clocks of duty {duty} written out edge by edge
* A PULSE clock loses the end of its rise in some periods, and CHOP then
* changes a microsecond late. With {clock_stop} set, the clock of the starting
* mode ends low after its last pulse that begins before then.
.include benches/clocks.inc
rclk4 clk4k_s clk4k 1k
rclk10 clk10k_s clk10k 1k

* MODE, which turns to the other mode at {mode_change} when that is set
.if (mode_change > 0)
vmode mode_s 0 pwl(0 {mode*vddd} {mode_change} {mode*vddd} {mode_change+10n} {(1-mode)*vddd})
.else
vmode mode_s 0 {mode*vddd}
.endif
rmode mode_s mode 1k

* RSTN, released at {rstn_release} and pulsed low for {rstn_width} at {rstn_pulse} when that is set
.if (rstn_pulse > 0)
vrstn rstn_s 0 pwl(0 0 {rstn_release} 0 {rstn_release+10n} {vddd} {rstn_pulse} {vddd}
+ {rstn_pulse+10n} 0 {rstn_pulse+rstn_width} 0 {rstn_pulse+rstn_width+10n} {vddd})
.else
vrstn rstn_s 0 pwl(0 0 {rstn_release} 0 {rstn_release+10n} {vddd})
.endif
rrstn rstn_s rstn 1k

* settling of the filter from the operating point, for the benches that
* wait for it: 9 ms (ECG) and 2.5 ms (EMG) at 3.0 V, where the slow corner
* lies, and 6 ms and 2 ms elsewhere
.param settle_time={vdd < 3.15 ? (mode ? 2.5m : 9m) : (mode ? 2m : 6m)}

* start from phase 2, which the clocks hold at t = 0
.param phase=0
.include benches/start_guess.inc

* device with its loads
xdut vdd 0 vddd inp ref aout fout clk4k clk10k mode rstn chopamp
cload aout 0 20p
cfout fout 0 2p
