* phase buffer, level shifter on a complementary ring pair into the phy load
.subckt phase_buf vdd vss inp inn out

* input stage
* The stage is symmetric in inp and inn, and the two halves of a ring pair are one waveform half a period
* apart, so latchp and latchn cross exactly half a period apart whatever the ring's edge shapes and common mode.
nninp shiftn inp vss vss nmos_slvt nfin=40 $ 2.4 mv sigma, 1.1 ma at 0.5 v
nninn shiftp inn vss vss nmos_slvt nfin=40 $ 2.4 mv sigma, 1.1 ma at 0.5 v
npinp shiftn inp vdd vdd pmos_lvt nfin=16 l=42n $ lifts shiftn as inp falls, weak at 0.5 v
npinn shiftp inn vdd vdd pmos_lvt nfin=16 l=42n $ lifts shiftp as inn falls, weak at 0.5 v
npcrossn shiftn shiftp vdd vdd pmos_lvt nfin=16 l=42n $ long channel, loses to the input nmos
npcrossp shiftp shiftn vdd vdd pmos_lvt nfin=16 l=42n $ long channel, loses to the input nmos
cw1 shiftn vss {0.15f*wscale}
cw2 shiftp vss {0.15f*wscale}

* restoring latch
nplatchp latchp shiftn vdd vdd pmos_lvt nfin=8 $ 8:6 for a mid-supply threshold
nnlatchp latchp shiftn vss vss nmos_lvt nfin=6 $ 8:6 for a mid-supply threshold
nplatchn latchn shiftp vdd vdd pmos_lvt nfin=8 $ as nplatchp
nnlatchn latchn shiftp vss vss nmos_lvt nfin=6 $ as nnlatchp
npholdp latchp latchn vdd vdd pmos_lvt nfin=6 $ pulls the latch crossing to mid-supply
nnholdp latchp latchn vss vss nmos_lvt nfin=6 $ pulls the latch crossing to mid-supply
npholdn latchn latchp vdd vdd pmos_lvt nfin=6 $ as npholdp
nnholdn latchn latchp vss vss nmos_lvt nfin=6 $ as nnholdp
cw3 latchp vss {0.15f*wscale}
cw4 latchn vss {0.15f*wscale}

* output driver
npdrive drive latchp vdd vdd pmos_lvt nfin=14 $ fanout of 2.5 into the output stage
nndrive drive latchp vss vss nmos_lvt nfin=10 $ fanout of 2.5 into the output stage
* The dummy's output carries the output stage's gate charge, so latchn sees the Miller load of latchp.
* Left on a bare wire, the node switched in about 2 ps and stopped ff runs at -20 C with a timestep too small.
npdummy dummy latchn vdd vdd pmos_lvt nfin=14 $ gives latchn the load of latchp
nndummy dummy latchn vss vss nmos_lvt nfin=10 $ gives latchn the load of latchp
npout out drive vdd vdd pmos_lvt nfin=34 $ 30 ff in 14 ps, 34:26 centres the duty
nnout out drive vss vss nmos_lvt nfin=26 $ 30 ff in 15 ps, 34:26 centres the duty
cdummy dummy vss {3.6f*cscale} $ gate charge of the output stage into 30 ff, 2.5 fc at tt
cw5 drive vss {0.15f*wscale}
cw6 dummy vss {0.15f*wscale}
.ends phase_buf
