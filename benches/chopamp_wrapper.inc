* chopamp bench-side wrapper
* Every chopamp deck includes this file and sets .param cosim: 1 runs chop_ctrl's RTL in
* Icarus, 0 ties its outputs low for decks whose analyses are all held-phase.

* product netlist, parents with the wire loads below
.include build/bench/chopamp.sp
.include spice/amp.sp
.include spice/clocking.sp
.include spice/gmc_lpf.sp

* chop_ctrl at its macro ports, from its RTL
.subckt chop_ctrl clk4k clk10k mode rstn chop fsel vddd vss rtl={cosim}
* read the logic inputs, one threshold at VDDD/2 so that no edge is read as unknown
ain [%vd(clk4k vss) %vd(clk10k vss) %vd(mode vss) %vd(rstn vss)]
+ [d_clk4k d_clk10k d_mode d_rstn] ctrl_adc
.model ctrl_adc adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=100p fall_delay=100p

* run the RTL in Icarus
* Icarus can run in only one instance of an ngspice process. Copies that need only the
* operating point take rtl=0, which ties the RTL outputs low as d_cosim holds them there.
.if (rtl == 1)
actrl [d_clk4k d_clk10k d_mode d_rstn] [d_chop_rtl d_fsel_rtl] ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/chop_ctrl.vvp"]
.else
atie_chop d_chop_rtl ctrl_low
atie_fsel d_fsel_rtl ctrl_low
.model ctrl_low d_pulldown
.endif

* repeat the reset pass-through for the operating point
* d_cosim keeps its outputs at 0 through .op, .ac and .noise and only runs from the first
* time step, so the reset branch of chop_ctrl is repeated here. With rstn high the RTL outputs
* pass unchanged.
apass_chop [d_chop_rtl d_rstn d_mode d_clk4k d_clk10k] d_chop ctrl_chop_lut
.model ctrl_chop_lut d_lut table_values="00010001110100010001110111011101"
+ rise_delay=100p fall_delay=100p
apass_fsel [d_fsel_rtl d_rstn d_mode] d_fsel ctrl_fsel_lut
.model ctrl_fsel_lut d_lut table_values="00011101"
+ rise_delay=100p fall_delay=100p

* return to VDDD levels
* Keep the 1 ns default edges: 200 ps edges stop the lv PSP buffer with timestep too small.
aout [d_chop d_fsel] [%vd(chop vss) %vd(fsel vss)] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
.ends

* wire load estimates of chopamp, 0.1 fF/um on each net's length
* Metal2 to Metal3 over field with fringe, from the floorplan of the drawn core and the
* blocks around it. scripts/bench_copy.tcl places each wires_CELL in its parent CELL.
.subckt wires_chopamp inp fb aout ref ci1 ci1b ci2 ci2b co1 co2 vbp vbpc vbn vbnc ilpf vss
* signal pins to the input chopper, 200 um
cinp inp vss 20f
cfb fb vss 20f

* AOUT to fb_net, the filter and its pin, 500 um
caout aout vss 50f

* REF to fb_net, the filter capacitors, the body pin, 500 um
cref ref vss 50f

* chopper phases from chop_drv, 300 um each
cci1 ci1 vss 30f
cci1b ci1b vss 30f
cci2 ci2 vss 30f
cci2b ci2b vss 30f
cco1 co1 vss 30f
cco2 co2 vss 30f

* bias lines from bias_gen to every block, 1000 um each
cvbp vbp vss 100f
cvbpc vbpc vss 100f
cvbn vbn vss 100f
cvbnc vbnc vss 100f
cilpf ilpf vss 100f
.ends

* wire load estimates between the first stage's leaves
.subckt wires_fc_stage g1 g2 f1 f2 c1 c2 outp outn vss
cg1 g1 vss 10f
cg2 g2 vss 10f
cf1 f1 vss 15f
cf2 f2 vss 15f
cc1 c1 vss 10f
cc2 c2 vss 10f
coutp outp vss 20f
coutn outn vss 20f
.ends
