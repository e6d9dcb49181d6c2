* Input noise, choppers held in each phase
.param phase=1 cosim=0
.include benches/chopamp_wrapper.inc
.include build/bench/fc_stage.sp
.include benches/dc_fixture.inc
vmode mode_s 0 {mode*vddd}
rmode mode_s mode 1k

* noiseless electrodes
rref ref body 10k noisy=0
cbody body 0 200p
vsig sig body dc 0 ac 1
rsig sig inp 10k noisy=0

xdut vdd 0 vddd inp ref aout fout clk4k clk10k mode rstn chopamp

.include benches/start_guess.inc
cload aout 0 20p
cfout fout 0 2p

.control
set filetype=ascii

* phase 1, clocks high
op
let ref_error = abs(v(ref) - v(vdd)/2)
let aout_error = abs(v(aout) - v(ref))
echo "noise: phase 1 starts with REF $&ref_error V from VDD/2 and AOUT - REF at $&aout_error V"
if ref_error < 0.01 & aout_error < 0.005
  let filter_uv = (v(fout) - v(aout)) * 1e5
  echo "filter_uv = $&filter_uv"
  noise v(aout,ref) vsig dec 10 1 100k 1
  setplot noise1
  write noise_phase1.raw all
else
  echo "noise: phase 1 is not at the intended operating point"
end

* phase 2, clocks low
alterparam phase=0
reset
op
let ref_error = abs(v(ref) - v(vdd)/2)
let aout_error = abs(v(aout) - v(ref))
echo "noise: phase 2 starts with REF $&ref_error V from VDD/2 and AOUT - REF at $&aout_error V"
if ref_error < 0.01 & aout_error < 0.005
  noise v(aout,ref) vsig dec 10 1 100k 1
  setplot noise3
  write noise_phase2.raw all

  * filter share at FOUT
  noise v(fout,ref) vsig dec 10 1 100k 1
  setplot noise5
  write noise_filter.raw all
else
  echo "noise: phase 2 is not at the intended operating point"
end
.endc
