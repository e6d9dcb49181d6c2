* Block runs for the real-number model
.param phase=0 electrode=10k probe_v=0 probe_i=0 signal=0 filter_mode={mode} cosim=0
.param dist_dc=0 dist_amp=0 dist_freq=100 dist_ac=0
.include benches/chopamp_wrapper.inc
.include build/bench/fc_stage_disturbed.sp
.include benches/dc_fixture.inc
vmode mode_s 0 {filter_mode*vddd}
rmode mode_s mode 1k
.include benches/open_loop.inc

.control
set wr_singlescale
set wr_vecnames

* held-phase outputs and the pair's transfer to AOUT in each phase
foreach level 0 1
  alterparam phase = $level
  alterparam dist_ac = 1
  reset
  op
  let ref_v = v(ref)
  let vdd_v = v(vdd)
  let aout_mv = (v(aout) - v(ref)) * 1000
  let filter_mv = (v(fout) - v(aout)) * 1000
  let chop_v = v(ci1)
  echo "op_$level ref $&ref_v vdd $&vdd_v aout_mv $&aout_mv filter_mv $&filter_mv ci1 $&chop_v"
  ac lin 1 10 10
  let pair_gain = real(v(aout) - v(ref))
  echo "pair_gain_$level = $&pair_gain"
end
alterparam dist_ac = 0

* loop gain in phase 0 by Tian's two injections, first stage alongside
alterparam phase = 0
alterparam probe_v = 1
reset
ac dec 20 0.1 100meg
let stage = v(outp) / (v(inp) - v(fb))
let stage_r = real(stage)
let stage_i = imag(stage)
let vr = real(v(aout))
let vi = imag(v(aout))
let ir = real(i(vprobe))
let ii = imag(i(vprobe))
wrdata blocks_v.txt vr vi ir ii stage_r stage_i

alterparam probe_v = 0
alterparam probe_i = 1
reset
ac dec 20 0.1 100meg
let vr = real(v(aout))
let vi = imag(v(aout))
let ir = real(i(vprobe))
let ii = imag(i(vprobe))
wrdata blocks_i.txt vr vi ir ii
alterparam probe_i = 0

* closed loop from the signal electrode, with the filter in each mode
alterparam signal = 1
foreach filter 0 1
  alterparam filter_mode = $filter
  reset
  op
  let fsel_v = v(fsel)
  echo "fsel_$filter $&fsel_v"
  ac dec 20 0.1 100meg
  let amp = v(aout) - v(ref)
  let amp_r = real(amp)
  let amp_i = imag(amp)
  let beta = (v(fb) - v(ref)) / amp
  let beta_r = real(beta)
  let beta_i = imag(beta)
  let filter = (v(fout) - v(ref)) / amp
  let filter_r = real(filter)
  let filter_i = imag(filter)
  wrdata blocks_closed_{$filter}.txt amp_r amp_i beta_r beta_i filter_r filter_i
end
.endc
