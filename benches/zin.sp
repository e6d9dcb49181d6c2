* Input impedance at 10 Hz
.param cosim=1 sig_dc=0 sig_amp=0 sig_freq=100 duty=0.5 ref_electrode=10k supply_start=1
.include benches/chopamp_wrapper.inc
.include build/bench/fc_stage.sp
.include benches/fixture.inc

* method: INP current over whole chop periods at +10 and -10 mV of DC for R, the charge of the 20 mV step between them for C
.param sig_step=10m sig_step_time=2.5m sig_step2=-20m sig_step2_time=5m
.csparam input_step={-sig_step2}

* Run at reltol = 1e-5, because at 1e-4 a 10 mV step moves the mean INP current
* by tenths of a pA either way, which is as much as the step itself draws.
.option reltol=1e-5

.control
save i(vsig) v(aout) v(fout) v(ref) v(vdd)
tran 5u 7.5m 0 10u

* check the state at t = 0
let ref_start = v(ref)[0] - v(vdd)[0] / 2
let amp_start = v(aout)[0] - v(ref)[0]
let out_start = v(fout)[0] - v(ref)[0]
let started = (abs(ref_start) lt 10m) & (abs(amp_start) lt 5m) & (abs(out_start) lt 5m)
echo "note: REF - VDD/2, AOUT - REF and FOUT - REF at t = 0 are $&ref_start, $&amp_start and $&out_start V"

* average the current into INP over whole chop periods at each level
let iin = -i(vsig)
let amp = v(aout) - v(ref)
meas tran i_zero avg iin from=0.5m to=2.5m
meas tran i_zero_first avg iin from=0.5m to=1.5m
meas tran i_zero_second avg iin from=1.5m to=2.5m
meas tran i_high avg iin from=3m to=5m
meas tran i_low avg iin from=5.5m to=7.5m
meas tran q_quiet integ iin from=4.5m to=5m
meas tran q_step integ iin from=5m to=5.5m
meas tran amp_high avg amp from=3m to=5m
meas tran amp_low avg amp from=5.5m to=7.5m

* weigh the changes against what the windows at 0 V read among themselves
* The floor adds the scatter of the two halves and their disagreement with
* the whole window, since meas avg is not exactly additive.
let change = i_high - i_low
let floor = abs(i_zero_second - i_zero_first) + abs(i_zero - (i_zero_first + i_zero_second) / 2)
let charge = q_step - i_low * 0.5m
let charge_floor = abs(q_quiet - i_high * 0.5m)
let iin_pa = i_zero * 1e12
let amp_step_mv = (amp_high - amp_low) * 1e3
echo "note: 20 mV moves the INP current by $&change A, against a floor of $&floor A"
echo "note: the step moves $&charge C into INP, against $&charge_floor C in the same time before it"
echo "iin_pa = $&iin_pa"
echo "amp_step_mv = $&amp_step_mv"

* resistance from the current, capacitance from the charge, and both at 10 Hz
if started > 0 & abs(change) > 3 * floor & abs(charge) > 10 * charge_floor
  let rin_mohm = input_step / change / 1e6
  let cin_pf = -charge / input_step * 1e12
  let zin_mohm = 1 / sqrt((change / input_step)^2 + (2 * pi * 10 * charge / input_step)^2) / 1e6
  echo "rin_mohm = $&rin_mohm"
  echo "cin_pf = $&cin_pf"
  echo "zin_mohm = $&zin_mohm"
end
.endc
