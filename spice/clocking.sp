* Chopper clocking path
.subckt clocking vdd vss vddd clk4k clk10k mode rstn ci1 ci1b ci2 ci2b co1 co2 fsel cosim=1
* read the logic inputs, one threshold at VDDD/2 so that no edge is read as unknown
ain [%vd(clk4k vss) %vd(clk10k vss) %vd(mode vss) %vd(rstn vss)]
+ [d_clk4k d_clk10k d_mode d_rstn] clocking_adc
.model clocking_adc adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=100p fall_delay=100p

* run chop_ctrl in Icarus
* Icarus can run in only one instance of an ngspice process. Copies that need only the
* operating point take cosim=0, which ties the RTL outputs low as d_cosim holds them there.
.if (cosim == 1)
actrl [d_clk4k d_clk10k d_mode d_rstn] [d_chop_rtl d_fsel_rtl] clocking_rtl
.model clocking_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/chop_ctrl.vvp"]
.else
atie_chop d_chop_rtl clocking_low
atie_fsel d_fsel_rtl clocking_low
.model clocking_low d_pulldown
.endif

* repeat the reset pass-through for the operating point
* d_cosim keeps its outputs at 0 through .op, .ac and .noise and only runs from the first
* time step, so the reset branch of chop_ctrl is repeated here. With rstn high the RTL outputs
* pass unchanged.
apass_chop [d_chop_rtl d_rstn d_mode d_clk4k d_clk10k] d_chop clocking_chop_lut
.model clocking_chop_lut d_lut table_values="00010001110100010001110111011101"
+ rise_delay=100p fall_delay=100p
apass_fsel [d_fsel_rtl d_rstn d_mode] d_fsel clocking_fsel_lut
.model clocking_fsel_lut d_lut table_values="00011101"
+ rise_delay=100p fall_delay=100p

* return to VDDD levels
* Keep the 1 ns default edges: 200 ps edges stop the lv PSP buffer with timestep too small.
aout [d_chop d_fsel d_rstn] [%vd(chop_dac vss) %vd(fsel_dac vss) %vd(rstn_dac vss)] clocking_dac
.model clocking_dac dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

* buffer as the placed cells would
xbuf_chop chop_lv chop_dac vddd vss sg13g2_buf_1
xbuf_fsel fsel_lv fsel_dac vddd vss sg13g2_buf_1
xbuf_rstn rstn_lv rstn_dac vddd vss sg13g2_buf_1

* shift to VDD and make the phases
xup_chop vdd vss vddd chop_lv chop lvl_up
xup_fsel vdd vss vddd fsel_lv fsel lvl_up
xup_rstn vdd vss vddd rstn_lv rstn_hv lvl_up
xdrv vdd vss chop rstn_hv ci1 ci1b ci2 ci2b co1 co2 chop_drv
.ends
