* proportional charge pump into the ring's control node
.subckt cpump vdd vss up dn pen irep vctl pcode0 pcode1 pcode2

* replica bias
npdiode irep irep vdd vdd pmos_slvt nfin=48 $ takes ictl/8 at 3.9 ua a fin, low vdsat
npreplicasource replicatop irep vdd vdd pmos_slvt nfin=16 $ base source scaled by 16/112
npreplicadn replica vss replicatop vdd pmos_slvt nfin=14 $ dn switch scaled by 16/112
nnreplicaup replica vdd replicabottom vss nmos_slvt nfin=14 $ up switch scaled by 16/112
nnreplicasink replicabottom nbias vss vss nmos_slvt nfin=16 $ base sink scaled by 16/112
cw1 replicatop vss {0.15f*wscale}
cw2 replica vss {0.15f*wscale}
cw3 replicabottom vss {0.15f*wscale}

* amplifier holding the replica output at vctl
nptail tail irep vdd vdd pmos_slvt nfin=4 $ 15.6 ua from the replica bias
npinvctl nbias vctl tail vdd pmos_slvt nfin=4 $ pmos pair for inputs near 0.3 v
npinreplica mirror replica tail vdd pmos_slvt nfin=4 $ pmos pair for inputs near 0.3 v
nnmirror mirror mirror vss vss nmos_slvt nfin=2 $ 7.8 ua a side, output near the sinks' gate voltage
nnmirrorout nbias mirror vss vss nmos_slvt nfin=2 $ matched to the diode side
ccomp nbias vss {300f*cscale} $ dominant pole, and holds nbias through the pulses
cw4 tail vss {0.15f*wscale}
cw5 mirror vss {0.15f*wscale}
cw6 nbias vss {0.15f*wscale}

* code select
nnpinv0 pcodeb0 pcode0 vss vss nmos_lvt nfin=1 $ static, minimum
nppinv0 pcodeb0 pcode0 vdd vdd pmos_lvt nfin=1 $ static, minimum
nnpinv1 pcodeb1 pcode1 vss vss nmos_lvt nfin=1 $ static, minimum
nppinv1 pcodeb1 pcode1 vdd vdd pmos_lvt nfin=1 $ static, minimum
nnpinv2 pcodeb2 pcode2 vss vss nmos_lvt nfin=1 $ static, minimum
nppinv2 pcodeb2 pcode2 vdd vdd pmos_lvt nfin=1 $ static, minimum
nnsourceon0 sourcegate0 pcode0 irep vss nmos_lvt nfin=1 $ passes a static bias
npsourceoff0 sourcegate0 pcode0 vdd vdd pmos_lvt nfin=1 $ parks the gate at vdd
nnsourceon1 sourcegate1 pcode1 irep vss nmos_lvt nfin=1 $ passes a static bias
npsourceoff1 sourcegate1 pcode1 vdd vdd pmos_lvt nfin=1 $ parks the gate at vdd
nnsourceon2 sourcegate2 pcode2 irep vss nmos_lvt nfin=1 $ passes a static bias
npsourceoff2 sourcegate2 pcode2 vdd vdd pmos_lvt nfin=1 $ parks the gate at vdd
nnsinkon0 sinkgate0 pcode0 nbias vss nmos_lvt nfin=1 $ passes a static bias
nnsinkoff0 sinkgate0 pcodeb0 vss vss nmos_lvt nfin=1 $ parks the gate at vss
nnsinkon1 sinkgate1 pcode1 nbias vss nmos_lvt nfin=1 $ passes a static bias
nnsinkoff1 sinkgate1 pcodeb1 vss vss nmos_lvt nfin=1 $ parks the gate at vss
nnsinkon2 sinkgate2 pcode2 nbias vss nmos_lvt nfin=1 $ passes a static bias
nnsinkoff2 sinkgate2 pcodeb2 vss vss nmos_lvt nfin=1 $ parks the gate at vss
cw7 pcodeb0 vss {0.15f*wscale}
cw8 pcodeb1 vss {0.15f*wscale}
cw9 pcodeb2 vss {0.15f*wscale}
cw10 sourcegate0 vss {0.15f*wscale}
cw11 sourcegate1 vss {0.15f*wscale}
cw12 sourcegate2 vss {0.15f*wscale}
cw13 sinkgate0 vss {0.15f*wscale}
cw14 sinkgate1 vss {0.15f*wscale}
cw15 sinkgate2 vss {0.15f*wscale}

* source and sink, 112 fins give beta 0.283 at tt and 5, 10, 21 fins step it by about 4.3% a code
npsource source irep vdd vdd pmos_slvt nfin=112 $ 112/48 of irep, set from the held and pulsed charge
npsource0 source sourcegate0 vdd vdd pmos_slvt nfin=5 $ code bit 0
npsource1 source sourcegate1 vdd vdd pmos_slvt nfin=10 $ code bit 1
npsource2 source sourcegate2 vdd vdd pmos_slvt nfin=21 $ code bit 2
nnsink sink nbias vss vss nmos_slvt nfin=112 $ 112/16 of the replica sink
nnsink0 sink sinkgate0 vss vss nmos_slvt nfin=5 $ code bit 0
nnsink1 sink sinkgate1 vss vss nmos_slvt nfin=10 $ code bit 1
nnsink2 sink sinkgate2 vss vss nmos_slvt nfin=21 $ code bit 2
cw16 source vss {0.15f*wscale}
cw17 sink vss {0.15f*wscale}

* output switches
* the sources are cut while idle instead of being kept alive, which keeps the pump within its
* power budget. the pfd's 36 ps minimum pulse covers their turn-on, so only settled current
* carries the phase difference.
nnswup vctl upon sink vss nmos_slvt nfin=96 $ keeps the sink saturated down to vctl 0.2 v
* a pmos dn switch sees the source node's 0.47 v of gate drive, where an nmos one saw only vdd-vctl
* (0.25 v at ss) and starved the source at the upper codes
npswdn vctl dngate source vdd pmos_slvt nfin=96 $ 56 mv across it with code 7 held at ss

* switch drive, pen gated
npupnand upoff up vdd vdd pmos_lvt nfin=3 $ drives the 12-fin driver
npupnandpen upoff pen vdd vdd pmos_lvt nfin=3 $ matched to the up input
nnupnand upoff up upstack vss nmos_lvt nfin=3 $ matched to the dn side
nnupnandpen upstack pen vss vss nmos_lvt nfin=3 $ matched to the dn side
npupdrive upon upoff vdd vdd pmos_lvt nfin=3 $ late rise, shortens the up pulse
nnupdrive upon upoff vss vss nmos_lvt nfin=7 $ early fall, shortens the up pulse
npdnnand dnoff dn vdd vdd pmos_lvt nfin=3 $ drives the 6-fin driver
npdnnandpen dnoff pen vdd vdd pmos_lvt nfin=3 $ matched to the dn input
nndnnand dnoff dn dnstack vss nmos_lvt nfin=3 $ matched to the up side
nndnnandpen dnstack pen vss vss nmos_lvt nfin=3 $ matched to the up side
npdndrive dnon dnoff vdd vdd pmos_lvt nfin=3 $ drives the 15-fin gate driver
nndndrive dnon dnoff vss vss nmos_lvt nfin=3 $ drives the 15-fin gate driver
npdngate dngate dnon vdd vdd pmos_lvt nfin=12 $ early rise, shortens the dn pulse
nndngate dngate dnon vss vss nmos_lvt nfin=3 $ late fall, sets the charge at zero skew
cw18 upoff vss {0.15f*wscale}
cw19 upstack vss {0.15f*wscale}
cw20 upon vss {0.15f*wscale}
cw21 dnoff vss {0.15f*wscale}
cw22 dnstack vss {0.15f*wscale}
cw23 dnon vss {0.15f*wscale}
cw24 dngate vss {0.15f*wscale}
.ends cpump
