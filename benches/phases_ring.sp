* phase buffers on the ring, typical corner
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wscale=1
.param control=1.5m band=8 tstop=4n
.include ../spice/ring.sp
.include ../spice/phase_buf.sp
.include ../spice/div_buf.sp

* supplies
vring vddring 0 {vdd}
vbuf vddbuf 0 {vdd}
vdiv vdddiv 0 {vdd}
vbench vddbench 0 {vdd}

* control current through an nmos mirror, in place of the dac
icontrol vddbench mirror {control}
nmirror mirror mirror 0 0 nmos_lvt nfin=160
nsink vctl mirror 0 0 nmos_lvt nfin=160

* band code
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband3 band3 0 {vdd*floor(band/8)}

xring vddring 0 vctl band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring

* phase buffers into the phy
xbuf0 vddbuf 0 ph0 ph4 out0 phase_buf
xbuf1 vddbuf 0 ph1 ph5 out1 phase_buf
xbuf2 vddbuf 0 ph2 ph6 out2 phase_buf
xbuf3 vddbuf 0 ph3 ph7 out3 phase_buf
xbuf4 vddbuf 0 ph4 ph0 out4 phase_buf
xbuf5 vddbuf 0 ph5 ph1 out5 phase_buf
xbuf6 vddbuf 0 ph6 ph2 out6 phase_buf
xbuf7 vddbuf 0 ph7 ph3 out7 phase_buf
cout0 out0 0 30f
cout1 out1 0 30f
cout2 out2 0 30f
cout3 out3 0 30f
cout4 out4 0 30f
cout5 out5 0 30f
cout6 out6 0 30f
cout7 out7 0 30f

* divider buffer, and its dummies on the other three pairs
xdiv vdddiv 0 ph0 ph4 div div_buf
xdummy1 vdddiv 0 ph1 ph5 dummy1 div_buf
xdummy2 vdddiv 0 ph2 ph6 dummy2 div_buf
xdummy3 vdddiv 0 ph3 ph7 dummy3 div_buf
cdiv div 0 3f
cdummy1 dummy1 0 3f
cdummy2 dummy2 0 3f
cdummy3 dummy3 0 3f

* wires
cw1 ph0 0 {0.15f*wscale}
cw2 ph1 0 {0.15f*wscale}
cw3 ph2 0 {0.15f*wscale}
cw4 ph3 0 {0.15f*wscale}
cw5 ph4 0 {0.15f*wscale}
cw6 ph5 0 {0.15f*wscale}
cw7 ph6 0 {0.15f*wscale}
cw8 ph7 0 {0.15f*wscale}
cw9 vctl 0 {0.15f*wscale}
cw10 mirror 0 {0.15f*wscale}
cw11 div 0 {0.15f*wscale}
cw12 dummy1 0 {0.15f*wscale}
cw13 dummy2 0 {0.15f*wscale}
cw14 dummy3 0 {0.15f*wscale}

.option method=trap
.tran 1p {tstop} 0 1p
.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(vctl)
.save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(div)
.save i(vring) i(vbuf) i(vdiv)
.control
run
write phases_ring_tt.raw
.endc
.end
