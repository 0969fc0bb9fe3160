* detector bench, typical corner
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wscale=1
.param skew=0 pcode=0 pen=1 hold=0 prior=0 ringfins=160 tstop=8.3n
.include ../spice/ref_rx.sp
.include ../spice/pfd.sp
.include ../spice/cpump.sp
.include ../spice/bbpd.sp

* one supply a block
vrx vddrx 0 {vdd}
vpfd vddpfd 0 {vdd}
vpump vddpump 0 {vdd}
vbb vddbb 0 {vdd}
vbench vddbench 0 {vdd}

* reference and feedback behind 200 ohm, fb lagging by skew
vsref refsource 0 pulse(0 {vdd} 0.5n 25p 25p 1.975n 4n)
rref refsource ref_in 200
vsfb fbsource 0 pulse(0 {vdd} {0.5n+skew} 25p 25p 1.975n 4n)
rfb fbsource fb_in 200

* divider output stand-in, the receiver's own two stages
nfbp1 fbmid fb_in vddbench vddbench pmos_lvt nfin=4
nfbn1 fbmid fb_in 0 0 nmos_lvt nfin=4
nfbp2 fb fbmid vddbench vddbench pmos_lvt nfin=4
nfbn2 fb fbmid 0 0 nmos_lvt nfin=4

* logic outputs
vprst prst 0 pwl(0 {vdd} 0.2n {vdd} 0.225n {vdd*hold})
vpen pen 0 {vdd*pen}
vpcode0 pcode0 0 {vdd*(pcode-2*floor(pcode/2))}
vpcode1 pcode1 0 {vdd*(floor(pcode/2)-2*floor(pcode/4))}
vpcode2 pcode2 0 {vdd*floor(pcode/4)}

* blocks
xrx vddrx 0 ref_in clk_ref clk_log ref_rx
xpfd vddpfd 0 clk_ref fb prst up dn pfd
xbb vddbb 0 clk_ref fb bb bbpd
xpump vddpump 0 up dn pen irep pumpout pcode0 pcode1 pcode2 cpump
vmeas pumpout vctl 0

* ring diode with its header's gates, and the dac with its replica
nring vctl vctl vddbench vddbench pmos_lvt nfin={ringfins}
cheader vctl vddbench 30f
ictl vctl 0 1.5m
irep irep 0 0.1875m

* bang-bang decision held from before the first fb edge
.ic v(xbb.q)={vdd*prior} v(xbb.qb)={vdd*(1-prior)}

* loads and wires
clog clk_log 0 10f
cw1 ref_in 0 {0.15f*wscale}
cw2 clk_ref 0 {0.15f*wscale}
cw3 clk_log 0 {0.15f*wscale}
cw4 fb 0 {0.15f*wscale}
cw5 fbmid 0 {0.15f*wscale}
cw6 up 0 {0.15f*wscale}
cw7 dn 0 {0.15f*wscale}
cw8 bb 0 {0.15f*wscale}
cw9 vctl 0 {0.15f*wscale}
cw10 irep 0 {0.15f*wscale}
cw11 fb_in 0 {0.15f*wscale}

.option method=trap
* steps of 0.999 ps: on an exact 1 ps grid a step can end a rounding error short of a
* source corner, and the run then aborts on a 1e-24 s step
.tran 0.999p {tstop} 0 0.999p
.save v(ref_in) v(clk_ref) v(fb) v(up) v(dn) v(bb) v(vctl) v(clk_log)
.save i(vmeas) i(vrx) i(vpfd) i(vpump) i(vbb)
.save v(xpfd.refb) v(xpfd.fbb) v(xbb.refb) v(xbb.fbb)
.control
run
write detector_tt.raw
.endc
.end
