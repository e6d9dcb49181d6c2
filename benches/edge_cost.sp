* Time points of the clocking path alone
.param cosim=1 duty=0.5 clock_stop=0 rstn_release=40u
.csparam mode_sel={mode}
.csparam tstop={mode ? 4m : 5m}
.include benches/chopamp_wrapper.inc

* supplies, up at t = 0 as in the ripple bench
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}

* clocks from the fixture's own file, so that both runs step through the same edges
.include benches/clocks.inc
rclk4 clk4k_s clk4k 1k
rclk10 clk10k_s clk10k 1k
vmode mode_s 0 {mode*vddd}
rmode mode_s mode 1k
vrstn rstn_s 0 pwl(0 0 {rstn_release} 0 {rstn_release+10n} {vddd})
rrstn rstn_s rstn 1k

* clocking path as placed in chopamp
xctrl clk4k clk10k mode rstn chop_sel fsel_sel vddd 0 chop_ctrl
xclk vdd 0 vddd rstn chop_sel fsel_sel ci1 ci1b ci2 ci2b co1 co2 fsel clocking
cfsel fsel 0 0.1p

* load the phase lines with the chopper switches on quiet nodes
* The switches' channels sit on ideal sources at their operating levels, so the
* lines see the gates' own charge and the analog circuit adds no time points.
vmid mid 0 {vdd/2}
vfold fold 0 0.8
xci mid mid mid mid ci1 ci1b ci2 ci2b vdd 0 chop_in
xco fold fold fold fold co1 co2 0 chop_out

* add chopamp's wire loads, the nets other than the phase lines on a quiet node
xwires mid mid mid mid ci1 ci1b ci2 ci2b co1 co2 mid mid mid mid mid 0 wires_chopamp

.control
save v(ci1) v(co1) v(clk4k_s) v(clk10k_s)

* run the ripple bench's window with its steps
echo "edge_cost: transient of the clocking path"
tran 5u $&tstop 0 10u
if $sim_status ne 0
  echo "edge_cost: transient failed"
  quit 1
end
rusage all

* write the accepted points, the selected clock and the phase
let clock = mode_sel * v(clk10k_s) + (1 - mode_sel) * v(clk4k_s)
let phase = v(ci1)
let phase_out = v(co1)
set wr_singlescale
set wr_vecnames
wrdata edge_cost.txt clock phase phase_out
let points = length(time)
echo "points = $&points"
.endc

.end
