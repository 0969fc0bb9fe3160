* detector bench, one reference edge from the operating point
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wscale=1
.param skew=0 pcode=0 enabled=1 prior=0 start=60p tstop=0.3n step=1.999p
.include blocks.spice

* one supply a block
vrx vddrx 0 {vdd}
vpfd vddpfd 0 {vdd}
vpump vddpump 0 {vdd}
vbb vddbb 0 {vdd}
vdac vdddac 0 {vdd}
vring vddring 0 {vdd}
vbench vddbench 0 {vdd}

* reference behind 200 ohm with 25 ps edges
vsref refsource 0 pulse(0 {vdd} {start} 25p 25p 1.975n 4n)
rref refsource ref_in {200*rscale}

* fb lagging by skew, through a copy of the swallow counter's output stage
vsfb fbsource 0 pulse(0 {vdd} {start+skew} 25p 25p 1.975n 4n)
rfb fbsource fb_in {200*rscale}
nfbp1 fbmid fb_in vddbench vddbench pmos_lvt nfin=4
nfbn1 fbmid fb_in 0 0 nmos_lvt nfin=4
nfbp2 fb fbmid vddbench vddbench pmos_lvt nfin=4
nfbn2 fb fbmid 0 0 nmos_lvt nfin=4

* logic outputs, the pfd released from reset just before the edges
vsprst prstsource 0 pwl(0 {vdd} {start/6} {vdd} {start/6+25p} 0)
rprst prstsource prst {200*rscale}
vspen pensource 0 {vdd*enabled}
rpen pensource pen {200*rscale}
vspcode0 pcodesource0 0 {vdd*(pcode-2*floor(pcode/2))}
vspcode1 pcodesource1 0 {vdd*(floor(pcode/2)-2*floor(pcode/4))}
vspcode2 pcodesource2 0 {vdd*floor(pcode/4)}
rpcode0 pcodesource0 pcode0 {200*rscale}
rpcode1 pcodesource1 pcode1 {200*rscale}
rpcode2 pcodesource2 pcode2 {200*rscale}

* blocks
xrx vddrx 0 ref_in clk_ref clk_log ref_rx
xpfd vddpfd 0 clk_ref fb prst up dn pfd
xbb vddbb 0 clk_ref fb bb bbpd
xpump vddpump 0 up dn pen irep pumpout pcode0 pcode1 pcode2 cpump
vmeas pumpout vctl 0
xdac vdddac 0 vctl irep dac_side
xring vddring 0 vctl ring_vctl

* logic inputs, a clock buffer on clk_log and a flip-flop's data input on bb
nclockp clockbuffer clk_log vddbench vddbench pmos_lvt nfin=4
nclockn clockbuffer clk_log 0 0 nmos_lvt nfin=4
nflopp flopdata bb vddbench vddbench pmos_lvt nfin=2
nflopn flopdata bb 0 0 nmos_lvt nfin=2
cclock clockbuffer 0 {5f*cscale}

* wires
cw1 refsource 0 {0.15f*wscale}
cw2 ref_in 0 {0.15f*wscale}
cw3 clk_ref 0 {0.15f*wscale}
cw4 clk_log 0 {0.15f*wscale}
cw5 fbsource 0 {0.15f*wscale}
cw6 fb_in 0 {0.15f*wscale}
cw7 fbmid 0 {0.15f*wscale}
cw8 fb 0 {0.15f*wscale}
cw9 prstsource 0 {0.15f*wscale}
cw10 prst 0 {0.15f*wscale}
cw11 pensource 0 {0.15f*wscale}
cw12 pen 0 {0.15f*wscale}
cw13 pcodesource0 0 {0.15f*wscale}
cw14 pcodesource1 0 {0.15f*wscale}
cw15 pcodesource2 0 {0.15f*wscale}
cw16 pcode0 0 {0.15f*wscale}
cw17 pcode1 0 {0.15f*wscale}
cw18 pcode2 0 {0.15f*wscale}
cw19 up 0 {0.15f*wscale}
cw20 dn 0 {0.15f*wscale}
cw21 bb 0 {0.15f*wscale}
cw22 pumpout 0 {0.15f*wscale}
cw23 vctl 0 {0.15f*wscale}
cw24 irep 0 {0.15f*wscale}
cw25 clockbuffer 0 {0.15f*wscale}
cw26 flopdata 0 {0.15f*wscale}

* bang-bang decision held from before the edge
.ic v(xbb.q)={vdd*prior} v(xbb.qb)={vdd*(1-prior)}

.option method=trap klu
.tran {step} {tstop} 0 {step}
.save v(clk_ref) v(fb) v(bb) v(xbb.outp) v(xbb.outn) v(up) v(dn) v(vctl) i(vmeas)
.control
run
write detector.raw
.endc
.end
