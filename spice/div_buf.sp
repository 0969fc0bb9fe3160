* divider buffer, the phase buffer's input stage and latch into the prescaler clock
* The pairs (ph1, ph5), (ph2, ph6) and (ph3, ph7) each drive a div_buf of their own with out on 3 fF,
* so every ring node carries one phase_buf inp, one phase_buf inn and one div_buf input.
.subckt div_buf vdd vss inp inn out

* input stage
nninp shiftn inp vss vss nmos_slvt nfin=40 $ as phase_buf, equal load on the ring
nninn shiftp inn vss vss nmos_slvt nfin=40 $ as phase_buf, equal load on the ring
npinp shiftn inp vdd vdd pmos_lvt nfin=16 l=42n $ as phase_buf, equal load on the ring
npinn shiftp inn vdd vdd pmos_lvt nfin=16 l=42n $ as phase_buf, equal load on the ring
npcrossn shiftn shiftp vdd vdd pmos_lvt nfin=16 l=42n $ as phase_buf
npcrossp shiftp shiftn vdd vdd pmos_lvt nfin=16 l=42n $ as phase_buf
cw1 shiftn vss {0.15f*wscale}
cw2 shiftp vss {0.15f*wscale}

* restoring latch
nplatchp latchp shiftn vdd vdd pmos_lvt nfin=8 $ as phase_buf
nnlatchp latchp shiftn vss vss nmos_lvt nfin=6 $ as phase_buf
nplatchn latchn shiftp vdd vdd pmos_lvt nfin=8 $ as phase_buf
nnlatchn latchn shiftp vss vss nmos_lvt nfin=6 $ as phase_buf
npholdp latchp latchn vdd vdd pmos_lvt nfin=6 $ as phase_buf
nnholdp latchp latchn vss vss nmos_lvt nfin=6 $ as phase_buf
npholdn latchn latchp vdd vdd pmos_lvt nfin=6 $ as phase_buf
nnholdn latchn latchp vss vss nmos_lvt nfin=6 $ as phase_buf
cw3 latchp vss {0.15f*wscale}
cw4 latchn vss {0.15f*wscale}

* clock driver
npdrive drive latchp vdd vdd pmos_lvt nfin=4 $ fanout of 2.6 into the output stage
nndrive drive latchp vss vss nmos_lvt nfin=3 $ fanout of 2.6 into the output stage
npdummy dummy latchn vdd vdd pmos_lvt nfin=4 $ gives latchn the load of latchp
nndummy dummy latchn vss vss nmos_lvt nfin=3 $ gives latchn the load of latchp
npout out drive vdd vdd pmos_lvt nfin=10 $ 3 ff clock gate and wire in 6 ps
nnout out drive vss vss nmos_lvt nfin=8 $ 3 ff clock gate and wire in 6 ps
cdummy dummy vss {1.1f*cscale} $ gate charge of the clock driver into 3 ff, 0.75 fc at tt
cw5 drive vss {0.15f*wscale}
cw6 dummy vss {0.15f*wscale}
.ends div_buf
