* ring with its real loads and the pump on vctl
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wscale=1
.param tstop=2n step=1.999p up=0 pcode=0
.include blocks.spice

vring vddring 0 {vdd}
vdac vdddac 0 {vdd}
vload vddload 0 {vdd}

xdac vdddac 0 ictl irep dac_side
vsense vctl ictl 0
xring vddring 0 vctl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring_band

* pump held off, or held in UP at a code
vup up 0 {vdd*up}
vpen pen 0 {vdd*up}
vpcode0 pcode0 0 {vdd*(pcode-2*floor(pcode/2))}
vpcode1 pcode1 0 {vdd*(floor(pcode/2)-2*floor(pcode/4))}
vpcode2 pcode2 0 {vdd*floor(pcode/4)}
xpump vddload 0 up 0 pen irep vctl pcode0 pcode1 pcode2 cpump

* phase buffers into the phy load, div_buf into the prescaler and its three dummies
xpb0 vddload 0 ph0 ph4 out0 phase_buf
xpb1 vddload 0 ph1 ph5 out1 phase_buf
xpb2 vddload 0 ph2 ph6 out2 phase_buf
xpb3 vddload 0 ph3 ph7 out3 phase_buf
xpb4 vddload 0 ph4 ph0 out4 phase_buf
xpb5 vddload 0 ph5 ph1 out5 phase_buf
xpb6 vddload 0 ph6 ph2 out6 phase_buf
xpb7 vddload 0 ph7 ph3 out7 phase_buf
cout0 out0 0 {30f*cscale}
cout1 out1 0 {30f*cscale}
cout2 out2 0 {30f*cscale}
cout3 out3 0 {30f*cscale}
cout4 out4 0 {30f*cscale}
cout5 out5 0 {30f*cscale}
cout6 out6 0 {30f*cscale}
cout7 out7 0 {30f*cscale}
xdb vddload 0 ph0 ph4 dclk div_buf
xpre vddload 0 dclk 0 pout presc23
xdummy1 vddload 0 ph1 ph5 dummy1 div_buf
xdummy2 vddload 0 ph2 ph6 dummy2 div_buf
xdummy3 vddload 0 ph3 ph7 dummy3 div_buf
cdummy1 dummy1 0 {3f*cscale}
cdummy2 dummy2 0 {3f*cscale}
cdummy3 dummy3 0 {3f*cscale}

cw1 vctl 0 {0.15f*wscale}
cw2 ictl 0 {0.15f*wscale}
cw3 irep 0 {0.15f*wscale}
cw4 ph0 0 {0.15f*wscale}
cw5 ph1 0 {0.15f*wscale}
cw6 ph2 0 {0.15f*wscale}
cw7 ph3 0 {0.15f*wscale}
cw8 ph4 0 {0.15f*wscale}
cw9 ph5 0 {0.15f*wscale}
cw10 ph6 0 {0.15f*wscale}
cw11 ph7 0 {0.15f*wscale}
cw12 out0 0 {0.15f*wscale}
cw13 out1 0 {0.15f*wscale}
cw14 out2 0 {0.15f*wscale}
cw15 out3 0 {0.15f*wscale}
cw16 out4 0 {0.15f*wscale}
cw17 out5 0 {0.15f*wscale}
cw18 out6 0 {0.15f*wscale}
cw19 out7 0 {0.15f*wscale}
cw20 dclk 0 {0.15f*wscale}
cw21 pout 0 {0.15f*wscale}
cw22 dummy1 0 {0.15f*wscale}
cw23 dummy2 0 {0.15f*wscale}
cw24 dummy3 0 {0.15f*wscale}
cw25 up 0 {0.15f*wscale}
cw26 pen 0 {0.15f*wscale}
cw27 pcode0 0 {0.15f*wscale}
cw28 pcode1 0 {0.15f*wscale}
cw29 pcode2 0 {0.15f*wscale}

* a running state to start from, ph k about k times 45 degrees behind ph0
.ic v(ph0)={0.6*vdd} v(ph1)={0.5*vdd} v(ph2)={0.3*vdd} v(ph3)={0.1*vdd} v(ph4)={0.02*vdd} v(ph5)={0.1*vdd} v(ph6)={0.3*vdd} v(ph7)={0.5*vdd}

* the prescaler's dynamic nodes float at dc, and source stepping finds the operating point
* in a fifth of the iterations of gmin stepping
.option method=trap klu rshunt=1e9 noopiter gminsteps=0
.tran {step} {tstop} 0 {step}
.save v(ph0) v(ph4) v(vctl) v(xring.xcore.rail) i(vring) i(vsense)
.control
run
write ring_loaded.raw
.endc
.end
