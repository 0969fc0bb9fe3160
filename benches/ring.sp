* ring with idac and bias, typical corner
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wscale=1
.param band=8 code=512
.include ../spice/bias.sp
.include ../spice/idac.sp
.include ../spice/ring.sp

* supplies, one for the ring and one for bias and dac
vring vddring 0 {vdd}
vdac vdddac 0 {vdd}

* bias held enabled, filter not bypassed
* The transient starts from the operating point, where the filter capacitor already holds its final voltage.
ven en 0 {vdd}
vfast fast 0 0

* band and dac codes at static cmos levels
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband3 band3 0 {vdd*floor(band/8)}
vcode0 code0 0 {vdd*(code-2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vcode5 code5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vcode6 code6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vcode7 code7 0 {vdd*(floor(code/128)-2*floor(code/256))}
vcode8 code8 0 {vdd*(floor(code/256)-2*floor(code/512))}
vcode9 code9 0 {vdd*floor(code/512)}

xbias vdddac 0 en fast nbias bias
xdac vdddac 0 nbias ictl irep code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 idac
vsense vctl ictl 0
xring vddring 0 vctl band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring

* the pump's mirror diode on irep
vpump vddpump 0 {vdd}
npumpdiode irep irep vddpump vddpump pmos_slvt nfin=24

* phase buffer inputs, 3 fF each
cload0 ph0 0 3f
cload1 ph1 0 3f
cload2 ph2 0 3f
cload3 ph3 0 3f
cload4 ph4 0 3f
cload5 ph5 0 3f
cload6 ph6 0 3f
cload7 ph7 0 3f

* wires between the blocks
cwph0 ph0 0 {0.15f*wscale}
cwph1 ph1 0 {0.15f*wscale}
cwph2 ph2 0 {0.15f*wscale}
cwph3 ph3 0 {0.15f*wscale}
cwph4 ph4 0 {0.15f*wscale}
cwph5 ph5 0 {0.15f*wscale}
cwph6 ph6 0 {0.15f*wscale}
cwph7 ph7 0 {0.15f*wscale}
cwvctl vctl 0 {0.15f*wscale}
cwictl ictl 0 {0.15f*wscale}
cwnbias nbias 0 {0.15f*wscale}
cwirep irep 0 {0.15f*wscale}

.option method=trap

* a running state to start from, ph k lagging ph0 by k times 45 degrees
* The ring also starts without it, from the bias enable or any other state, but later and at a varying time.
.ic v(ph0)=0.415 v(ph1)=0.356 v(ph2)=0.215 v(ph3)=0.074 v(ph4)=0.015 v(ph5)=0.074 v(ph6)=0.215 v(ph7)=0.356

* eight periods at the crossings of ph0 and ph4, after the start-up, and averages over whole periods
.control
tran 1p 9n 0 1p
meas tran first when v(ph0)=v(ph4) rise=1 td=4n
meas tran last when v(ph0)=v(ph4) rise=9 td=4n
let period = (first - last) / -8
print period
meas tran ictl avg i(vsense) from=$&first to=$&last
meas tran iring avg i(vring) from=$&first to=$&last
meas tran idac avg i(vdac) from=$&first to=$&last
meas tran irep avg i(vpump) from=$&first to=$&last
meas tran vctl avg v(vctl) from=$&first to=$&last
meas tran vrail avg v(xring.rail) from=$&first to=$&last
meas tran phhigh max v(ph0) from=$&first to=$&last
meas tran phlow min v(ph0) from=$&first to=$&last
meas tran phmean avg v(ph0) from=$&first to=$&last
meas tran phcross find v(ph0) when v(ph0)=v(ph4) rise=1 td=4n
meas tran ph1rise when v(ph1)=v(ph5) rise=1 td=$&first
rusage time
.endc

.end
