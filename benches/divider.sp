* divider bench, div_buf clocked at the ring's levels and edges
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wscale=1
.param ratio=16 tstop=20n
.include blocks.spice

vdiv vdddiv 0 {vdd}

* the ring pair (ph0, ph4), one measured period repeated, behind 200 ohm
.include ring_pair.spice
rp ringp inp {200*rscale}
rn ringn inn {200*rscale}

* swallow count from the logic behind 200 ohm
vs0 ssource0 0 {vdd*(ratio-12-2*floor((ratio-12)/2))}
vs1 ssource1 0 {vdd*(floor((ratio-12)/2)-2*floor((ratio-12)/4))}
vs2 ssource2 0 {vdd*floor((ratio-12)/4)}
rs0 ssource0 s0 {200*rscale}
rs1 ssource1 s1 {200*rscale}
rs2 ssource2 s2 {200*rscale}

* divider, and the detectors' fb inputs
xdb vdddiv 0 inp inn dclk div_buf
xpre vdddiv 0 dclk mc pout presc23
xsw vdddiv 0 pout s0 s1 s2 fb mc swallow
xload vdddiv 0 fb fb_load

cw1 ringp 0 {0.15f*wscale}
cw2 ringn 0 {0.15f*wscale}
cw3 inp 0 {0.15f*wscale}
cw4 inn 0 {0.15f*wscale}
cw5 ssource0 0 {0.15f*wscale}
cw6 ssource1 0 {0.15f*wscale}
cw7 ssource2 0 {0.15f*wscale}
cw8 s0 0 {0.15f*wscale}
cw9 s1 0 {0.15f*wscale}
cw10 s2 0 {0.15f*wscale}
cw11 dclk 0 {0.15f*wscale}
cw12 mc 0 {0.15f*wscale}
cw13 pout 0 {0.15f*wscale}
cw14 fb 0 {0.15f*wscale}

* counter in its first state with s taken in, and the prescaler's output low so that the counter holds
* that state until the first clock; the first fb edge then comes with the first prescaler edge
.ic v(xsw.q0)={vdd} v(xsw.q1)=0 v(xsw.q2)=0 v(xpre.a)={vdd} v(xpre.b)=0
.ic v(xsw.l0)={vdd*(ratio-12-2*floor((ratio-12)/2))} v(xsw.l1)={vdd*(floor((ratio-12)/2)-2*floor((ratio-12)/4))}
.ic v(xsw.l2)={vdd*floor((ratio-12)/4)}

* the tspc outputs float at dc, and without a 1 gohm path to ground the operating
* point does not converge
.option method=trap klu rshunt=1e9
.tran 1.999p {tstop} 0 1.999p
.save v(dclk) v(fb) i(vdiv)
.control
run
write divider.raw
.endc
.end
