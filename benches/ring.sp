* ring with its dac, bias and real loads, band and code stepped in one run
.include header.spice
.include cells.spice

vsupply vdd 0 {vdd}

* enable high and bypass open, as the sequencer leaves them after the bias wait
venable enable_source 0 {vdd}
renable enable_source en 200
vfast fast_source 0 0
rfast fast_source fast 200

* band and code through 200 ohm, stepped by the bench
* STEPS

xbias vdd 0 en fast nbias bias
xdac vdd 0 nbias vctl irep code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 idac
xring vdd 0 vctl band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring

* pump idle on vctl, its mirror on irep
vpen pen_source 0 0
rpen pen_source pen 200
vup up_source 0 0
rup up_source up 200
vdn dn_source 0 0
rdn dn_source dn 200
vpcode pcode_source 0 0
rpcode0 pcode_source pcode0 200
rpcode1 pcode_source pcode1 200
rpcode2 pcode_source pcode2 200
xpump vdd 0 up dn pen irep vctl pcode0 pcode1 pcode2 cpump

* phase buffers into the phy load
xbuffer0 vdd 0 ph0 ph4 out0 phase_buf
xbuffer1 vdd 0 ph1 ph5 out1 phase_buf
xbuffer2 vdd 0 ph2 ph6 out2 phase_buf
xbuffer3 vdd 0 ph3 ph7 out3 phase_buf
xbuffer4 vdd 0 ph4 ph0 out4 phase_buf
xbuffer5 vdd 0 ph5 ph1 out5 phase_buf
xbuffer6 vdd 0 ph6 ph2 out6 phase_buf
xbuffer7 vdd 0 ph7 ph3 out7 phase_buf
cphy0 out0 0 {30f*cscale}
cphy1 out1 0 {30f*cscale}
cphy2 out2 0 {30f*cscale}
cphy3 out3 0 {30f*cscale}
cphy4 out4 0 {30f*cscale}
cphy5 out5 0 {30f*cscale}
cphy6 out6 0 {30f*cscale}
cphy7 out7 0 {30f*cscale}

* divider buffer into the prescaler, and its dummies
xdivider vdd 0 ph0 ph4 divclk div_buf
xdummy1 vdd 0 ph1 ph5 dummy1 div_buf
xdummy2 vdd 0 ph2 ph6 dummy2 div_buf
xdummy3 vdd 0 ph3 ph7 dummy3 div_buf
cdummy1 dummy1 0 {3f*cscale}
cdummy2 dummy2 0 {3f*cscale}
cdummy3 dummy3 0 {3f*cscale}
vmc mc_source 0 0
rmc mc_source mc 200
xprescaler vdd 0 divclk mc prescaled presc23
* clock gates of the swallow counter, which this bench leaves out
ccounter prescaled 0 {2f*cscale}

* wires between the blocks
cwen en 0 {0.15f*wscale}
cwfast fast 0 {0.15f*wscale}
cwnbias nbias 0 {0.15f*wscale}
cwvctl vctl 0 {0.15f*wscale}
cwirep irep 0 {0.15f*wscale}
cwband0 band0 0 {0.15f*wscale}
cwband1 band1 0 {0.15f*wscale}
cwband2 band2 0 {0.15f*wscale}
cwband3 band3 0 {0.15f*wscale}
cwcode0 code0 0 {0.15f*wscale}
cwcode1 code1 0 {0.15f*wscale}
cwcode2 code2 0 {0.15f*wscale}
cwcode3 code3 0 {0.15f*wscale}
cwcode4 code4 0 {0.15f*wscale}
cwcode5 code5 0 {0.15f*wscale}
cwcode6 code6 0 {0.15f*wscale}
cwcode7 code7 0 {0.15f*wscale}
cwcode8 code8 0 {0.15f*wscale}
cwcode9 code9 0 {0.15f*wscale}
cwph0 ph0 0 {0.15f*wscale}
cwph1 ph1 0 {0.15f*wscale}
cwph2 ph2 0 {0.15f*wscale}
cwph3 ph3 0 {0.15f*wscale}
cwph4 ph4 0 {0.15f*wscale}
cwph5 ph5 0 {0.15f*wscale}
cwph6 ph6 0 {0.15f*wscale}
cwph7 ph7 0 {0.15f*wscale}
cwout0 out0 0 {0.15f*wscale}
cwout1 out1 0 {0.15f*wscale}
cwout2 out2 0 {0.15f*wscale}
cwout3 out3 0 {0.15f*wscale}
cwout4 out4 0 {0.15f*wscale}
cwout5 out5 0 {0.15f*wscale}
cwout6 out6 0 {0.15f*wscale}
cwout7 out7 0 {0.15f*wscale}
cwdivclk divclk 0 {0.15f*wscale}
cwdummy1 dummy1 0 {0.15f*wscale}
cwdummy2 dummy2 0 {0.15f*wscale}
cwdummy3 dummy3 0 {0.15f*wscale}
cwmc mc 0 {0.15f*wscale}
cwprescaled prescaled 0 {0.15f*wscale}
cwpen pen 0 {0.15f*wscale}
cwup up 0 {0.15f*wscale}
cwdn dn 0 {0.15f*wscale}
cwpcode0 pcode0 0 {0.15f*wscale}
cwpcode1 pcode1 0 {0.15f*wscale}
cwpcode2 pcode2 0 {0.15f*wscale}

* the dynamic nodes of the prescaler float at dc
.option method=trap rshunt=1e9 klu

* a running state to start from, ph k lagging ph0 by k times 45 degrees
* The ring leaves its symmetric state only by round-off without it, and later in each deck.
.ic v(ph0)=0.415 v(ph1)=0.356 v(ph2)=0.215 v(ph3)=0.074 v(ph4)=0.015 v(ph5)=0.074 v(ph6)=0.215 v(ph7)=0.356

.control
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
tran STEP STOP 0 STEP
write ring.raw
rusage time
.endc

.end
