* pump current with up or dn held, every pump code
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wscale=1
.param pcode=0 up=0 dn=0
.include blocks.spice

vpump vddpump 0 {vdd}
vdac vdddac 0 {vdd}
vring vddring 0 {vdd}

* logic outputs behind 200 ohm
vsup upsource 0 {vdd*up}
vsdn dnsource 0 {vdd*dn}
vspen pensource 0 {vdd}
vspcode0 pcodesource0 0 {vdd*(pcode-2*floor(pcode/2))}
vspcode1 pcodesource1 0 {vdd*(floor(pcode/2)-2*floor(pcode/4))}
vspcode2 pcodesource2 0 {vdd*floor(pcode/4)}
rup upsource up {200*rscale}
rdn dnsource dn {200*rscale}
rpen pensource pen {200*rscale}
rpcode0 pcodesource0 pcode0 {200*rscale}
rpcode1 pcodesource1 pcode1 {200*rscale}
rpcode2 pcodesource2 pcode2 {200*rscale}

xpump vddpump 0 up dn pen irep pumpout pcode0 pcode1 pcode2 cpump
vmeas pumpout vctl 0
xdac vdddac 0 ictl irep dac_side
vsense vctl ictl 0
xring vddring 0 vctl ring_vctl

cw1 up 0 {0.15f*wscale}
cw2 dn 0 {0.15f*wscale}
cw3 pen 0 {0.15f*wscale}
cw4 pcode0 0 {0.15f*wscale}
cw5 pcode1 0 {0.15f*wscale}
cw6 pcode2 0 {0.15f*wscale}
cw7 pumpout 0 {0.15f*wscale}
cw8 vctl 0 {0.15f*wscale}
cw9 ictl 0 {0.15f*wscale}
cw10 irep 0 {0.15f*wscale}

* source stepping finds the operating point in a fifth of the iterations of gmin stepping
.option noopiter gminsteps=0

.control
foreach code 0 1 2 3 4 5 6 7
  foreach state 1 2
    alterparam pcode = $code
    if $state = 1
      alterparam up = 1
      alterparam dn = 0
    else
      alterparam up = 0
      alterparam dn = 1
    end
    reset
    op
    let pump = i(vmeas)
    let control = i(vsense)
    let level = v(vctl)
    echo held $code $state $&pump $&control $&level
    destroy all
  end
end
alterparam pcode = 0
alterparam up = 0
alterparam dn = 0
reset
op
let pump = i(vmeas)
let control = i(vsense)
let level = v(vctl)
echo held 0 0 $&pump $&control $&level
.endc
.end
