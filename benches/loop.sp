* Loop gain of the gain-of-10 amplifier
.param phase=1 electrode=1 probe_v=1 probe_i=0 signal=0 filter_mode=0 cosim=0
.include benches/chopamp_wrapper.inc
.include build/bench/fc_stage.sp
.include benches/dc_fixture.inc
vmode mode_s 0 {filter_mode*vddd}
rmode mode_s mode 1k
.include benches/open_loop.inc

.control
set wr_singlescale
set wr_vecnames
echo "# operating point of each phase" > loop_op.txt

foreach level 1 0
  alterparam phase = $level

  * operating point of this phase
  reset
  op
  let ref_v = v(ref)
  let aout_v = v(aout) - v(ref)
  let chop_v = v(ci1)
  echo "phase $level ref $&ref_v aout $&aout_v ci1 $&chop_v" >> loop_op.txt

  foreach electrode 1 1k 10k 100k
    alterparam electrode = $electrode

    * voltage injection
    alterparam probe_v = 1
    alterparam probe_i = 0
    alterparam signal = 0
    reset
    ac dec 40 10 100meg
    let vr = real(v(aout))
    let vi = imag(v(aout))
    let ir = real(i(vprobe))
    let ii = imag(i(vprobe))
    wrdata loop_{$level}_{$electrode}_v.txt vr vi ir ii

    * current injection
    alterparam probe_v = 0
    alterparam probe_i = 1
    reset
    ac dec 40 10 100meg
    let vr = real(v(aout))
    let vi = imag(v(aout))
    let ir = real(i(vprobe))
    let ii = imag(i(vprobe))
    wrdata loop_{$level}_{$electrode}_i.txt vr vi ir ii

    * closed loop from the signal electrode
    alterparam probe_i = 0
    alterparam signal = 1
    reset
    ac dec 40 10 100meg
    let gain = mag(v(aout) - v(ref))
    wrdata loop_{$level}_{$electrode}_closed.txt gain
    echo "phase $level, electrode $electrode Ohm: written"
  end
end
.endc
