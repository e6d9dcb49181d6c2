* Clocking path held in reset

.param cosim=0
.include benches/chopamp_wrapper.inc

* four copies in reset, one for each phase in each mode
vvdd_hold vdd_hold 0 {vdd}
vvddd_hold vddd_hold 0 {vddd}
vlevel_high level_high_src 0 {vddd}
vlevel_low level_low_src 0 0
rlevel_high level_high_src level_high 1k
rlevel_low level_low_src level_low 1k
xctrl1 level_high level_low level_low level_low op1_chop op1_fsel_sel vddd_hold 0 chop_ctrl rtl=0
xop1 vdd_hold 0 vddd_hold level_low op1_chop op1_fsel_sel op1_ci1 op1_ci1b op1_ci2 op1_ci2b op1_co1 op1_co2 op1_fsel
+ clocking
xctrl2 level_low level_high level_low level_low op2_chop op2_fsel_sel vddd_hold 0 chop_ctrl rtl=0
xop2 vdd_hold 0 vddd_hold level_low op2_chop op2_fsel_sel op2_ci1 op2_ci1b op2_ci2 op2_ci2b op2_co1 op2_co2 op2_fsel
+ clocking
xctrl3 level_low level_high level_high level_low op3_chop op3_fsel_sel vddd_hold 0 chop_ctrl rtl=0
xop3 vdd_hold 0 vddd_hold level_low op3_chop op3_fsel_sel op3_ci1 op3_ci1b op3_ci2 op3_ci2b op3_co1 op3_co2 op3_fsel
+ clocking
xctrl4 level_high level_low level_high level_low op4_chop op4_fsel_sel vddd_hold 0 chop_ctrl rtl=0
xop4 vdd_hold 0 vddd_hold level_low op4_chop op4_fsel_sel op4_ci1 op4_ci1b op4_ci2 op4_ci2b op4_co1 op4_co2 op4_fsel
+ clocking

.control
* A plain Newton iteration is tried before gmin and source stepping, and the
* transient operating point is turned off (step 0), so that a lost operating
* point stops the run. ngspice's default skips the plain iteration and loses
* ff_hot.
optran 0 1 1 0 10u 0
op
if $sim_status ne 0
  echo "blk_reset: no operating point, no figures"
  quit 1
end

* check each held phase against the rails
echo "blk_reset: operating points with rstn low"
let vdd_level = v(vdd_hold)
let high_level = 0.9 * vdd_level
let low_level = 0.1 * vdd_level
let ok = v(op1_ci1) gt high_level & v(op1_co1) gt high_level & v(op1_ci1b) lt low_level
let ok = ok & v(op1_ci2) lt low_level & v(op1_co2) lt low_level & v(op1_ci2b) gt high_level
let ok = ok & v(op1_fsel) lt low_level
echo "op_phase1_ok = $&ok"
let ok = v(op2_ci2) gt high_level & v(op2_co2) gt high_level & v(op2_ci2b) lt low_level
let ok = ok & v(op2_ci1) lt low_level & v(op2_co1) lt low_level & v(op2_ci1b) gt high_level
let ok = ok & v(op2_fsel) lt low_level
echo "op_phase2_ok = $&ok"
let ok = v(op3_ci1) gt high_level & v(op3_co1) gt high_level & v(op3_ci1b) lt low_level
let ok = ok & v(op3_ci2) lt low_level & v(op3_co2) lt low_level & v(op3_ci2b) gt high_level
let ok = ok & v(op3_fsel) gt high_level
echo "op_phase1_mode1_ok = $&ok"
let ok = v(op4_ci2) gt high_level & v(op4_co2) gt high_level & v(op4_ci2b) lt low_level
let ok = ok & v(op4_ci1) lt low_level & v(op4_co1) lt low_level & v(op4_ci1b) gt high_level
let ok = ok & v(op4_fsel) gt high_level
echo "op_phase2_mode1_ok = $&ok"
.endc

.end
