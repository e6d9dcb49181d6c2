* chopamp top level
.subckt chopamp vdd vss vddd inp ref aout fout clk4k clk10k mode rstn cosim=1
xbias vdd vss vbp vbpc vbn vbnc ilpf bias_gen
xref vdd vss ref ref vbp vbpc vbn vbnc ref_buf
xclk vdd vss vddd clk4k clk10k mode rstn ci1 ci1b ci2 ci2b co1 co2 fsel clocking cosim={cosim}
xamp inp fb fb ref aout ci1 ci1b ci2 ci2b co1 co2 vbp vbpc vbn vbnc vdd vss amp
xlpf vdd vss aout ref fout fsel ilpf gmc_lpf
xwires inp fb aout ref ci1 ci1b ci2 ci2b co1 co2 vbp vbpc vbn vbnc ilpf vss wires
.ends
