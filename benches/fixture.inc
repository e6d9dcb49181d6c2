* Chopping testbench fixture

* supplies, which start at {supply_start} of their value and settle in 20 us
vvdd vdd 0 pwl(0 {vdd*supply_start} 20u {vdd})
vvddd vddd 0 pwl(0 {vddd*supply_start} 20u {vddd})

* body on REF through the reference electrode, signal electrode into INP
rref ref body {ref_electrode}
cbody body 0 200p
vsig sig body dc {sig_dc} sin({sig_dc} {sig_amp} {sig_freq})
rsig sig inp 10k

* logic inputs with 10 ns edges through 1 kOhm, clocks of duty {duty}
vclk4 clk4k_s 0 pulse(0 {vddd} {0.25/4k} 10n 10n {duty/4k-10n} {1/4k})
rclk4 clk4k_s clk4k 1k
vclk10 clk10k_s 0 pulse(0 {vddd} {0.25/10k} 10n 10n {duty/10k-10n} {1/10k})
rclk10 clk10k_s clk10k 1k
vmode mode_s 0 {mode*vddd}
rmode mode_s mode 1k
vrstn rstn_s 0 pwl(0 0 40u 0 40.01u {vddd})
rrstn rstn_s rstn 1k

* settling of the filter from the operating point, for the benches that
* wait for it: 9 ms (ECG) and 2.5 ms (EMG) at 3.0 V, where the slow corner
* lies, and 6 ms and 2 ms elsewhere
.param settle_time={vdd < 3.15 ? (mode ? 2.5m : 9m) : (mode ? 2m : 6m)}

* start from phase 2, which the clocks hold at t = 0
.param phase=0
.include benches/start_guess.inc

* device with its loads
xdut vdd 0 vddd inp ref aout fout clk4k clk10k mode rstn chopamp cosim={cosim}
cload aout 0 20p
cfout fout 0 2p
