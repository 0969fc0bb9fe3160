* dac and pump currents into the ring's diode at dc, the pump or its mirror diode on irep
.include header.spice
.include cells.spice

vsupply vdd 0 {vdd}
venable enable_source 0 {vdd}
renable enable_source en 200
vfast fast_source 0 0
rfast fast_source fast 200

xbias vdd 0 en fast nbias bias
xdac vdd 0 nbias dac irep code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 idac
vdac vctl dac 0
* at dc the ring's header gate draws nothing, so the ring's own diode, copied here by the bench, sets vctl
* DIODE
vrep irep pump_irep 0
* PUMP

vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
vcode6 code6 0 0
vcode7 code7 0 0
vcode8 code8 0 0
vcode9 code9 0 0
vpen pen 0 0
vup up 0 0
vdn dn 0 0
vpcode0 pcode0 0 0
vpcode1 pcode1 0 0
vpcode2 pcode2 0 0


* Each line gives a code and the currents of the dac, irep and the ring's diode in A.
* An lsb is 5e-4 of the current, so the operating points are solved below the default tolerance. At 1e-5
* some codes failed to converge.
.option reltol=1e-4 abstol=1e-12 vntol=1e-7
.control
set numdgt=10
STEPS
.endc

.end
