* proportional charge pump into the ring's control node
.subckt cpump vdd vss up dn pen irep vctl pcode0 pcode1 pcode2

* replica bias
* UP and DN differ by the mismatch of the replica source against the source and of the replica sink
* against the sink. The pmos mirror takes four times the fins at four times the length of the first
* cut, which keeps its current density and gm/id and halves its threshold mismatch. The sinks run at
* eight times the length, which brings their gm/id from 16 to about 9 within the headroom that vctl
* leaves at ss. At 16 times the length the charge their channels take from vctl as UP turns on moved
* the pump's balance point by 3.7 ps between the corners. The replica carries half the source's
* current, where a seventh left 4.7% and 6.1% sigma.
npdiode irep irep vdd vdd pmos_slvt nfin=197 l=84n $ takes ictl/8 at 0.9 ua a fin, 197 fins set beta at code 0
npreplicasource replicatop irep vdd vdd pmos_slvt nfin=224 l=84n $ base source scaled by 1/2, for matching
npreplicadn replica vss replicatop vdd pmos_slvt nfin=48 $ dn switch scaled by 1/2
nnreplicaup replica vdd replicabottom vss nmos_slvt nfin=48 $ up switch scaled by 1/2
nnreplicasink replicabottom nbias vss vss nmos_slvt nfin=55 l=168n $ a fin under half the sink, which centres the pulsed up and dn charge
cirep irep vss {2p*cscale} $ holds irep against the sources' gate charge in a pulse
cw1 replicatop vss {0.15f*wscale}
cw2 replica vss {0.15f*wscale}
cw3 replicabottom vss {0.15f*wscale}

* amplifier holding the replica output at vctl
nptail tail irep vdd vdd pmos_slvt nfin=16 l=84n $ 15 ua from the replica bias
npinvctl nbias vctl tail vdd pmos_slvt nfin=16 $ pmos pair for inputs near 0.4 v, 16 fins for its offset
npinreplica mirror replica tail vdd pmos_slvt nfin=16 $ pmos pair for inputs near 0.4 v, 16 fins for its offset
nnmirror mirror mirror vss vss nmos_slvt nfin=8 $ 7.4 ua a side, 8 fins for the offset
nnmirrorout nbias mirror vss vss nmos_slvt nfin=8 $ matched to the diode side
ccomp nbias vss {4p*cscale} $ dominant pole, and holds nbias against the sinks' gate charge in a pulse
cw4 tail vss {0.15f*wscale}
cw5 mirror vss {0.15f*wscale}
cw6 nbias vss {0.15f*wscale}

* code select
* the code bits switch at their drains, so their gates stay on irep and nbias, whose capacitors
* hold them against the gate charge that every pulse moves
nnpinv0 pcodeb0 pcode0 vss vss nmos_lvt nfin=1 $ static, minimum
nppinv0 pcodeb0 pcode0 vdd vdd pmos_lvt nfin=1 $ static, minimum
nnpinv1 pcodeb1 pcode1 vss vss nmos_lvt nfin=1 $ static, minimum
nppinv1 pcodeb1 pcode1 vdd vdd pmos_lvt nfin=1 $ static, minimum
nnpinv2 pcodeb2 pcode2 vss vss nmos_lvt nfin=1 $ static, minimum
nppinv2 pcodeb2 pcode2 vdd vdd pmos_lvt nfin=1 $ static, minimum
npsourceswitch0 source pcodeb0 sourcebit0 vdd pmos_slvt nfin=8 $ about 10 mv at the bit's current
npsourceswitch1 source pcodeb1 sourcebit1 vdd pmos_slvt nfin=16 $ about 10 mv at the bit's current
npsourceswitch2 source pcodeb2 sourcebit2 vdd pmos_slvt nfin=32 $ about 10 mv at the bit's current
nnsinkswitch0 sink pcode0 sinkbit0 vss nmos_slvt nfin=4 $ about 10 mv at the bit's current
nnsinkswitch1 sink pcode1 sinkbit1 vss nmos_slvt nfin=8 $ about 10 mv at the bit's current
nnsinkswitch2 sink pcode2 sinkbit2 vss nmos_slvt nfin=16 $ about 10 mv at the bit's current
cw7 pcodeb0 vss {0.15f*wscale}
cw8 pcodeb1 vss {0.15f*wscale}
cw9 pcodeb2 vss {0.15f*wscale}
cw10 sourcebit0 vss {0.15f*wscale}
cw11 sourcebit1 vss {0.15f*wscale}
cw12 sourcebit2 vss {0.15f*wscale}
cw13 sinkbit0 vss {0.15f*wscale}
cw14 sinkbit1 vss {0.15f*wscale}
cw15 sinkbit2 vss {0.15f*wscale}

* source and sink, 448 and 112 fins give beta 0.29 at tt and the code bits step it by about 4.3% a code
npsource source irep vdd vdd pmos_slvt nfin=448 l=84n $ 448/197 of irep, set from the held and pulsed charge
npsource0 sourcebit0 irep vdd vdd pmos_slvt nfin=20 l=84n $ code bit 0
npsource1 sourcebit1 irep vdd vdd pmos_slvt nfin=40 l=84n $ code bit 1
npsource2 sourcebit2 irep vdd vdd pmos_slvt nfin=84 l=84n $ code bit 2
nnsink sink nbias vss vss nmos_slvt nfin=112 l=168n $ 112/55 of the replica sink
nnsink0 sinkbit0 nbias vss vss nmos_slvt nfin=5 l=168n $ code bit 0
nnsink1 sinkbit1 nbias vss vss nmos_slvt nfin=10 l=168n $ code bit 1
nnsink2 sinkbit2 nbias vss vss nmos_slvt nfin=21 l=168n $ code bit 2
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
