* pump current with up or dn held, typical corner
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wscale=1
.param pcode=0 up=0 dn=0 ictl=1.5m ringfins=160
.include ../spice/cpump.sp

vpump vddpump 0 {vdd}
vbench vddbench 0 {vdd}

* ring diode and dac stand-ins
nring vctl vctl vddbench vddbench pmos_lvt nfin={ringfins}
ictl vctl 0 {ictl}
irep irep 0 {ictl/8}

vup up 0 {vdd*up}
vdn dn 0 {vdd*dn}
vpen pen 0 {vdd}
vpcode0 pcode0 0 {vdd*(pcode-2*floor(pcode/2))}
vpcode1 pcode1 0 {vdd*(floor(pcode/2)-2*floor(pcode/4))}
vpcode2 pcode2 0 {vdd*floor(pcode/4)}

xpump vddpump 0 up dn pen irep pumpout pcode0 pcode1 pcode2 cpump
vmeas pumpout vctl 0

.control
op
let pump_current = i(vmeas)
let control_voltage = v(vctl)
let replica_voltage = v(irep)
let pump_supply = -i(vpump)
print pump_current control_voltage replica_voltage pump_supply
.endc
.end
