* divider bench, typical corner
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wscale=1
.param period=250p sfirst=4 ssecond=4 tswap=1 tstop=40n
.include ../spice/presc23.sp
.include ../spice/swallow.sp

* one supply for the divider, one for the bench
vdiv vdddiv 0 {vdd}
vbench vddbench 0 {vdd}

* ring clock behind 200 ohm with 25 ps edges
vclock clocksource 0 pulse(0 {vdd} 50p 25p 25p {period/2-25p} {period})
rclock clocksource clock_in 200

* div_buf output stage stand-in
npbuf1 clockmid clock_in vddbench vddbench pmos_lvt nfin=2
nnbuf1 clockmid clock_in 0 0 nmos_lvt nfin=2
npbuf2 dclk clockmid vddbench vddbench pmos_lvt nfin=6
nnbuf2 dclk clockmid 0 0 nmos_lvt nfin=6

* swallow count from the logic, sfirst until tswap, then ssecond, each bit behind 200 ohm
.param b0first={sfirst-2*floor(sfirst/2)} b1first={floor(sfirst/2)-2*floor(sfirst/4)} b2first={floor(sfirst/4)}
.param b0second={ssecond-2*floor(ssecond/2)} b1second={floor(ssecond/2)-2*floor(ssecond/4)} b2second={floor(ssecond/4)}
vs0 s0source 0 pwl(0 {b0first*vdd} {tswap} {b0first*vdd} {tswap+25p} {b0second*vdd})
vs1 s1source 0 pwl(0 {b1first*vdd} {tswap} {b1first*vdd} {tswap+25p} {b1second*vdd})
vs2 s2source 0 pwl(0 {b2first*vdd} {tswap} {b2first*vdd} {tswap+25p} {b2second*vdd})
rs0 s0source s0 200
rs1 s1source s1 200
rs2 s2source s2 200

* divider
xpre vdddiv 0 dclk mc pout presc23
xsw vdddiv 0 pout s0 s1 s2 fb mc swallow

* detector inputs on fb, and wires
cfb fb 0 5f
cw1 clock_in 0 {0.15f*wscale}
cw2 clockmid 0 {0.15f*wscale}
cw3 dclk 0 {0.15f*wscale}
cw4 pout 0 {0.15f*wscale}
cw5 mc 0 {0.15f*wscale}
cw6 fb 0 {0.15f*wscale}
cw7 s0 0 {0.15f*wscale}
cw8 s1 0 {0.15f*wscale}
cw9 s2 0 {0.15f*wscale}

* the tspc outputs float at dc, and without a 1 gohm path to ground the operating
* point does not converge
.option method=trap rshunt=1e9
.tran 1p {tstop} 0 1p
.save v(dclk) v(pout) v(fb) v(mc) v(xsw.en) i(vdiv)
.control
run
rusage all
write divider_tt.raw
.endc
.end
