* chopamp top level
.subckt chopamp vdd vss vddd inp ref aout fout clk4k clk10k mode rstn
xbias vdd vss vbp vbpc vbn vbnc ilpf bias_gen
xref vdd vss ref ref vbp vbpc vbn vbnc ref_buf
xctrl clk4k clk10k mode rstn chop_sel fsel_sel vddd vss chop_ctrl
xclk vdd vss vddd rstn chop_sel fsel_sel ci1 ci1b ci2 ci2b co1 co2 fsel clocking
xamp inp fb fb ref aout ci1 ci1b ci2 ci2b co1 co2 vbp vbpc vbn vbnc vdd vss amp
xlpf vdd vss aout ref fout fsel ilpf gmc_lpf
.ends
