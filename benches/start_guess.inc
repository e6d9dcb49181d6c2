* Starting guess for the operating point
* Signal nodes sit at VDD/2 and the phase latches hold phase {phase} (1 for
* CHOP high). Without it ngspice's operating point can fail on the latches in
* lvl_up and chop_drv.
.nodeset v(ref)={vdd/2} v(aout)={vdd/2} v(fout)={vdd/2} v(inp)={vdd/2} v(body)={vdd/2}
.nodeset v(xdut.fb)={vdd/2} v(xdut.xref.mid)={vdd/2} v(xdut.xlpf.mid)={vdd/2}
.nodeset v(xdut.ci1)={vdd*phase} v(xdut.ci1b)={vdd*(1-phase)} v(xdut.ci2)={vdd*(1-phase)} v(xdut.ci2b)={vdd*phase}
.nodeset v(xdut.co1)={vdd*phase} v(xdut.co2)={vdd*(1-phase)} v(xdut.xclk.chop)={vdd*phase} v(xdut.fsel)={vdd*mode}
.nodeset v(xdut.xclk.rstn_hv)=0

* Bias generator at its powered point, so that the solver starts away from
* the zero-current state that the start-up circuit leaves
.nodeset v(xdut.vbp)={vdd-0.95} v(xdut.vbpc)={vdd-1.55} v(xdut.vbn)=1.05 v(xdut.vbnc)=1.50 v(xdut.ilpf)=0.49
.nodeset v(xdut.xbias.a1)={vdd-0.55} v(xdut.xbias.a2)={vdd-0.55} v(xdut.xbias.a3)={vdd-0.55}
.nodeset v(xdut.xbias.a4)={vdd-0.55} v(xdut.xbias.a6)={vdd-0.55} v(xdut.xbias.r5)={vdd-0.56}
.nodeset v(xdut.xbias.n1)=1.33 v(xdut.xbias.g1)=0.57 v(xdut.xbias.d2)=0.57 v(xdut.xbias.s2)=0.06
.nodeset v(xdut.xbias.b3)=0.59 v(xdut.xbias.r4)=0.62 v(xdut.xbias.b5)=0.63 v(xdut.xbias.start)=0
