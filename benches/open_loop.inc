* Loop broken at AOUT, with the blocks placed at the top level

* body and electrodes
* The reference electrode takes its swept value in the AC analysis only, so
* every sweep point shares one operating point.
rref ref body 10k ac={electrode}
cbody body 0 200p
vsig sig body dc 0 ac {signal}
rsig sig inp 10k

* blocks as at the top, with amp's leaves placed here
xbias vdd 0 vbp vbpc vbn vbnc ilpf bias_gen
xref vdd 0 ref ref vbp vbpc vbn vbnc ref_buf
xctrl clk4k clk10k mode rstn chop_sel fsel_sel vddd 0 chop_ctrl
xclk vdd 0 vddd rstn chop_sel fsel_sel ci1 ci1b ci2 ci2b co1 co2 fsel clocking
xstage inp fb outp outn ci1 ci1b ci2 ci2b co1 co2 vbp vbpc vbn vbnc vdd 0 fc_stage
xout outp outn aout vbp vbpc vbn vbnc vdd 0 out_ab
xfb aout_fb fb ref 0 fb_net
xlpf vdd 0 aout ref fout fsel ilpf gmc_lpf
xwires inp fb aout ref ci1 ci1b ci2 ci2b co1 co2 vbp vbpc vbn vbnc ilpf 0 wires_chopamp
cload aout 0 20p
cfout fout 0 2p
cref ref 0 20p

* Tian's probe at AOUT, between out_ab and fb_net
* Every feedback path leaves here: Rf to FB, and Rin into REF, whose movement
* reaches INP through the body and the signal electrode.
vprobe aout aout_fb dc 0 ac {probe_v}
iprobe 0 aout dc 0 ac {probe_i}

* starting guess: signal nodes at VDD/2, phase latches in the held phase
.nodeset v(ref)={vdd/2} v(aout)={vdd/2} v(aout_fb)={vdd/2} v(fout)={vdd/2} v(inp)={vdd/2} v(body)={vdd/2}
.nodeset v(fb)={vdd/2} v(xref.mid)={vdd/2} v(xlpf.mid)={vdd/2}
.nodeset v(ci1)={vdd*phase} v(ci1b)={vdd*(1-phase)} v(ci2)={vdd*(1-phase)} v(ci2b)={vdd*phase}
.nodeset v(co1)={vdd*phase} v(co2)={vdd*(1-phase)} v(xclk.chop)={vdd*phase} v(fsel)={vdd*filter_mode}
.nodeset v(xclk.rstn_hv)=0

* bias generator at its powered point
.nodeset v(vbp)={vdd-0.95} v(vbpc)={vdd-1.55} v(vbn)=1.05 v(vbnc)=1.50 v(ilpf)=0.49
.nodeset v(xbias.a1)={vdd-0.55} v(xbias.a2)={vdd-0.55} v(xbias.a3)={vdd-0.55}
.nodeset v(xbias.a4)={vdd-0.55} v(xbias.a6)={vdd-0.55} v(xbias.r5)={vdd-0.56}
.nodeset v(xbias.n1)=1.33 v(xbias.g1)=0.57 v(xbias.d2)=0.57 v(xbias.s2)=0.06
.nodeset v(xbias.b3)=0.59 v(xbias.r4)=0.62 v(xbias.b5)=0.63 v(xbias.start)=0
