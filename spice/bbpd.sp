* sampling bang-bang detector, strong-arm latch clocked by fb
.subckt bbpd vdd vss ref fb bb

* input inverters, equal to the pfd's
nprefin refb ref vdd vdd pmos_lvt nfin=2 $ same load on ref, fb and the pfd inputs
nnrefin refb ref vss vss nmos_lvt nfin=2 $ same load on ref, fb and the pfd inputs
npfbin fbb fb vdd vdd pmos_lvt nfin=2 $ same load on ref, fb and the pfd inputs
nnfbin fbb fb vss vss nmos_lvt nfin=2 $ same load on ref, fb and the pfd inputs
npdata data refb vdd vdd pmos_lvt nfin=4 $ as the clock driver
nndata data refb vss vss nmos_lvt nfin=4 $ as the clock driver
npclock clock fbb vdd vdd pmos_lvt nfin=4 $ drives tail and precharge, 14 fins
nnclock clock fbb vss vss nmos_lvt nfin=4 $ drives tail and precharge, 14 fins
cw1 refb vss {0.15f*wscale}
cw2 fbb vss {0.15f*wscale}
cw3 data vss {0.15f*wscale}
cw4 clock vss {0.15f*wscale}

* dummy gates give data the clock's load, and delay it by the latch's aperture
* They are wired as inverters, because a device with drain and source on one rail leaves its
* internal drain node undefined and the operating point of a large deck fails at ss.
nndummydelay delaydummy refb vss vss nmos_lvt nfin=7 $ sets the decision offset near zero
npdummydelay delaydummy refb vdd vdd pmos_lvt nfin=7 $ sets the decision offset near zero
nndummytail datadummy data vss vss nmos_slvt nfin=4 $ with the pair, the tail's 8 fins
npdummyprecharge datadummy data vdd vdd pmos_lvt nfin=6 $ the four precharge gates
cw18 delaydummy vss {0.15f*wscale}
cw19 datadummy vss {0.15f*wscale}

* threshold at mid-supply
rtop vdd threshold {40k*rscale} $ 9 ua, equal pair sets vdd/2
rbottom threshold vss {40k*rscale} $ 9 ua, equal pair sets vdd/2
cthreshold threshold vss {20f*cscale} $ absorbs the latch's kickback
cw5 threshold vss {0.15f*wscale}

* strong-arm latch, precharged high while fb is low
nntail tail clock vss vss nmos_slvt nfin=8 $ fast tail, twice the pair
nninp left data tail vss nmos_slvt nfin=4 $ pair, low vth for a 0.35 v reference
nninn right threshold tail vss nmos_slvt nfin=4 $ pair, low vth for a 0.35 v reference
nnlatp outn outp left vss nmos_slvt nfin=4 $ regeneration, as the pair
nnlatn outp outn right vss nmos_slvt nfin=4 $ regeneration, as the pair
nplatp outn outp vdd vdd pmos_lvt nfin=2 $ regeneration, half the nmos
nplatn outp outn vdd vdd pmos_lvt nfin=2 $ regeneration, half the nmos
npprep outn clock vdd vdd pmos_lvt nfin=2 $ precharge in 2 ns
nppren outp clock vdd vdd pmos_lvt nfin=2 $ precharge in 2 ns
npprel left clock vdd vdd pmos_lvt nfin=1 $ clears the pair's drain
nppreri right clock vdd vdd pmos_lvt nfin=1 $ clears the pair's drain
cw6 tail vss {0.15f*wscale}
* the kit's cards carry no junction capacitance, so the tail held only its wire and fell 0.4 v
* within one time step as the clock rose, which stopped some seeds at ff
ctail tail vss {0.5f*cscale} $ diffusion of the tail and the pair's sources, 16 fins
cw7 left vss {0.15f*wscale}
cw8 right vss {0.15f*wscale}
cw9 outn vss {0.15f*wscale}
cw10 outp vss {0.15f*wscale}

* inverters keep the latch's state off the strong-arm outputs, which would otherwise move
* the decision point by about 1 ps towards the last decision
npsetin setin outn vdd vdd pmos_lvt nfin=2 $ isolates the latch, 2 fins
nnsetin setin outn vss vss nmos_lvt nfin=2 $ isolates the latch, 2 fins
npclrin clearin outp vdd vdd pmos_lvt nfin=2 $ isolates the latch, 2 fins
nnclrin clearin outp vss vss nmos_lvt nfin=2 $ isolates the latch, 2 fins
cw11 setin vss {0.15f*wscale}
cw12 clearin vss {0.15f*wscale}

* nor latch holds the decision through the precharge
npqa qs clearin vdd vdd pmos_lvt nfin=4 $ two-high pmos stack, 4 fins
npqb q qb qs vdd pmos_lvt nfin=4 $ two-high pmos stack, 4 fins
nnqa q clearin vss vss nmos_lvt nfin=2 $ logic, 2 fins
nnqb q qb vss vss nmos_lvt nfin=2 $ logic, 2 fins
npqba qbs setin vdd vdd pmos_lvt nfin=4 $ two-high pmos stack, 4 fins
npqbb qb q qbs vdd pmos_lvt nfin=4 $ two-high pmos stack, 4 fins
nnqba qb setin vss vss nmos_lvt nfin=2 $ logic, 2 fins
nnqbb qb q vss vss nmos_lvt nfin=2 $ logic, 2 fins
cw13 q vss {0.15f*wscale}
cw14 qs vss {0.15f*wscale}
cw15 qb vss {0.15f*wscale}
cw16 qbs vss {0.15f*wscale}

* output, with a dummy so both latch nodes see one load
npbb bb qb vdd vdd pmos_lvt nfin=2 $ drives the logic's input bridge
nnbb bb qb vss vss nmos_lvt nfin=2 $ drives the logic's input bridge
npdummy dummy q vdd vdd pmos_lvt nfin=2 $ matches the output's load
nndummy dummy q vss vss nmos_lvt nfin=2 $ matches the output's load
cw17 dummy vss {0.15f*wscale}
.ends bbpd
