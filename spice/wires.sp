* Wire load estimates between blocks
.subckt wires inp fb aout ref ci1 ci1b ci2 ci2b co1 co2 vbp vbpc vbn vbnc ilpf vss
* 0.1 fF/um, Metal2 to Metal3 over field with fringe, on each net's length
* from the floorplan of the drawn core and the blocks around it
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
