* Clocking path bench

.param cosim=1
.include benches/chopamp_wrapper.inc

* supplies
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}

* drive the logic inputs through 1 kOhm, 10 ns edges
vclk4k clk4k_src 0 pulse({vddd} 0 130u 10n 10n {125u - 10n} 250u)
vclk10k clk10k_src 0 pulse(0 {vddd} 17u 10n 10n {50u - 10n} 100u)
vmode mode_src 0 pwl(0 0 800u 0 {800u + 10n} {vddd})
vrstn rstn_src 0 pwl(0 0 20u 0 {20u + 10n} {vddd})
rclk4k clk4k_src clk4k 1k
rclk10k clk10k_src clk10k 1k
rmode mode_src mode 1k
rrstn rstn_src rstn 1k

* chopper gate loads
cci1 ci1 0 1p
cci1b ci1b 0 1p
cci2 ci2 0 1p
cci2b ci2b 0 1p
cco1 co1 0 0.5p
cco2 co2 0 0.5p
cfsel fsel 0 0.1p

xctrl clk4k clk10k mode rstn chop_sel fsel_sel vddd 0 chop_ctrl
xdut vdd 0 vddd rstn chop_sel fsel_sel ci1 ci1b ci2 ci2b co1 co2 fsel clocking

.control
save v(vdd) v(vddd) v(ci1) v(ci1b) v(ci2) v(ci2b) v(co1) v(co2) v(fsel) i(vvdd) i(vvddd)

* run the clocks, ECG then EMG
* Icarus can run only once in an ngspice process, so no other analysis follows and the
* operating point checked below is the one that starts this transient.
* A plain Newton iteration is tried before gmin and source stepping, and the
* transient operating point is turned off (step 0), so a lost operating point stops
* the run and no held phase is read from 10 us of transient. ngspice's default
* (optran 1 1 1 100n 10u 0) skips the plain iteration and loses ff_hot.
optran 0 1 1 0 10u 0
echo "blk_clk: transient with running clocks"
tran 20n 1700u
if $sim_status ne 0
  echo "blk_clk: no operating point or transient, no figures"
  quit 1
end
let vdd_level = v(vdd)[0]
let half = vdd_level / 2

* measure the chop frequency in each mode
* Times are taken as differences, because meas stores an absolute time to 7 digits only.
* A failed meas keeps its old value, so each one starts from a value it cannot return.
let missing_current = 1
let period = -1
meas tran period trig v(ci1) val=$&half rise=1 td=200u targ v(ci1) val=$&half rise=3 td=200u
if period gt 0
  let fchop = 2 / period
  echo "fchop_hz = $&fchop"
  let t_first = -1
  meas tran t_first when v(ci1)=$&half rise=1 from=200u
  if t_first gt 0
    let t_last = t_first + period
    let i_vdd = missing_current
    let i_vddd = missing_current
    meas tran i_vdd avg i(vvdd) from=$&t_first to=$&t_last
    meas tran i_vddd avg i(vvddd) from=$&t_first to=$&t_last
    if i_vdd lt missing_current & i_vddd lt missing_current
      let idd = -1e6 * i_vdd
      let iddd = -1e6 * i_vddd
      echo "idd_ua = $&idd"
      echo "iddd_ua = $&iddd"
    end
  end
end
let period = -1
meas tran period trig v(ci1) val=$&half rise=1 td=1350u targ v(ci1) val=$&half rise=3 td=1350u
if period gt 0
  let fchop_emg = 2 / period
  echo "fchop_emg_hz = $&fchop_emg"
end
let t_fsel = -1
meas tran t_fsel when v(fsel)=$&half rise=1
if t_fsel gt 0
  let fsel_delay = 1e6 * (t_fsel - 800u)
  echo "fsel_switch_us = $&fsel_delay"
end

* check break-before-make and alignment on every edge in both windows
* Each edge is timed from co1 rising (into phase 1) or co2 rising (into phase 2).
let missing = 1
let gap_worst = 1
let skew_worst = 0
let edges = 0
let expected = 0
let window = 0
while window lt 2
  let start = 200u + window * 1150u
  let count = 2 + window
  let expected = expected + count
  let k = 1
  while k le count
    let into1_ci1 = missing
    let into1_ci1b = missing
    let into1_ci2 = missing
    let into1_ci2b = missing
    let into1_co2 = missing
    meas tran into1_ci1 trig v(co1) val=$&half rise=$&k td=$&start targ v(ci1) val=$&half rise=$&k td=$&start
    meas tran into1_ci1b trig v(co1) val=$&half rise=$&k td=$&start targ v(ci1b) val=$&half fall=$&k td=$&start
    meas tran into1_ci2 trig v(co1) val=$&half rise=$&k td=$&start targ v(ci2) val=$&half fall=$&k td=$&start
    meas tran into1_ci2b trig v(co1) val=$&half rise=$&k td=$&start targ v(ci2b) val=$&half rise=$&k td=$&start
    meas tran into1_co2 trig v(co1) val=$&half rise=$&k td=$&start targ v(co2) val=$&half fall=$&k td=$&start
    let into2_ci2 = missing
    let into2_ci2b = missing
    let into2_ci1 = missing
    let into2_ci1b = missing
    let into2_co1 = missing
    meas tran into2_ci2 trig v(co2) val=$&half rise=$&k td=$&start targ v(ci2) val=$&half rise=$&k td=$&start
    meas tran into2_ci2b trig v(co2) val=$&half rise=$&k td=$&start targ v(ci2b) val=$&half fall=$&k td=$&start
    meas tran into2_ci1 trig v(co2) val=$&half rise=$&k td=$&start targ v(ci1) val=$&half fall=$&k td=$&start
    meas tran into2_ci1b trig v(co2) val=$&half rise=$&k td=$&start targ v(ci1b) val=$&half rise=$&k td=$&start
    meas tran into2_co1 trig v(co2) val=$&half rise=$&k td=$&start targ v(co1) val=$&half fall=$&k td=$&start
    let found = into1_ci1 lt missing & into1_ci1b lt missing & into1_ci2 lt missing
    let found = found & into1_ci2b lt missing & into1_co2 lt missing
    let found = found & into2_ci2 lt missing & into2_ci2b lt missing & into2_ci1 lt missing
    let found = found & into2_ci1b lt missing & into2_co1 lt missing
    if found
      let edges = edges + 1
      let on1 = min(0, min(into1_ci1, into1_ci1b))
      let off2 = max(max(into1_ci2, into1_ci2b), into1_co2)
      let on2 = min(0, min(into2_ci2, into2_ci2b))
      let off1 = max(max(into2_ci1, into2_ci1b), into2_co1)
      let gap_worst = min(gap_worst, min(on1 - off2, on2 - off1))
      let skew_on = max(max(abs(into1_ci1), abs(into1_ci1b)), max(abs(into2_ci2), abs(into2_ci2b)))
      let skew_off1 = max(abs(into2_ci1 - into2_co1), abs(into2_ci1b - into2_co1))
      let skew_off2 = max(abs(into1_ci2 - into1_co2), abs(into1_ci2b - into1_co2))
      let skew_worst = max(skew_worst, max(skew_on, max(skew_off1, skew_off2)))
    end
    let k = k + 1
  end
  let window = window + 1
end
* print the gap and skew only when every period of both windows was timed
echo "blk_clk: $&edges of $&expected chop periods checked for overlap and skew"
if edges eq expected
  let nonoverlap = 1e9 * gap_worst
  let skew = 1e9 * skew_worst
  echo "nonoverlap_ns = $&nonoverlap"
  echo "skew_ns = $&skew"
end

* check the operating point, the first point of the transient
echo "blk_clk: operating point with rstn low"
let high_level = 0.9 * vdd_level
let low_level = 0.1 * vdd_level
let ok = v(ci1)[0] gt high_level & v(co1)[0] gt high_level & v(ci1b)[0] lt low_level
let ok = ok & v(ci2)[0] lt low_level & v(co2)[0] lt low_level & v(ci2b)[0] gt high_level
let ok = ok & v(fsel)[0] lt low_level
echo "op_cosim_phase1_ok = $&ok"
.endc

.end
