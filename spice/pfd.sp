* nine-nand phase-frequency detector with a delayed reset
.subckt pfd vdd vss ref fb prst up dn

* input inverters, equal to the bang-bang detector's
nprefin refb ref vdd vdd pmos_lvt nfin=2 $ same load on ref, fb and the bbpd inputs
nnrefin refb ref vss vss nmos_lvt nfin=2 $ same load on ref, fb and the bbpd inputs
npfbin fbb fb vdd vdd pmos_lvt nfin=2 $ same load on ref, fb and the bbpd inputs
nnfbin fbb fb vss vss nmos_lvt nfin=2 $ same load on ref, fb and the bbpd inputs
cw1 refb vss {0.15f*wscale}
cw2 fbb vss {0.15f*wscale}

* ref side, falling refb sets ub low
npn1a n1 refb vdd vdd pmos_lvt nfin=2 $ logic, 2 fins
npn1b n1 ub vdd vdd pmos_lvt nfin=2 $ logic, 2 fins
nnn1a n1 refb n1s vss nmos_lvt nfin=2 $ logic, 2 fins
nnn1b n1s ub vss vss nmos_lvt nfin=2 $ logic, 2 fins
npn2a n2 n1 vdd vdd pmos_lvt nfin=2 $ latch, 2 fins
npn2b n2 n3 vdd vdd pmos_lvt nfin=2 $ latch, 2 fins
nnn2a n2 n1 n2s vss nmos_lvt nfin=2 $ latch, 2 fins
nnn2b n2s n3 vss vss nmos_lvt nfin=2 $ latch, 2 fins
npn3a n3 n2 vdd vdd pmos_lvt nfin=2 $ latch, 2 fins
npn3b n3 rstd vdd vdd pmos_lvt nfin=2 $ latch, 2 fins
nnn3a n3 n2 n3s vss nmos_lvt nfin=2 $ latch, 2 fins
nnn3b n3s rstd vss vss nmos_lvt nfin=2 $ latch, 2 fins
npuba ub n1 vdd vdd pmos_lvt nfin=2 $ logic, 2 fins
npubb ub n2 vdd vdd pmos_lvt nfin=2 $ logic, 2 fins
npubc ub rstd vdd vdd pmos_lvt nfin=2 $ logic, 2 fins
nnuba ub n1 ubs1 vss nmos_lvt nfin=3 $ three-high stack, 3 fins
nnubb ubs1 n2 ubs2 vss nmos_lvt nfin=3 $ three-high stack, 3 fins
nnubc ubs2 rstd vss vss nmos_lvt nfin=3 $ three-high stack, 3 fins
cw3 n1 vss {0.15f*wscale}
cw4 n1s vss {0.15f*wscale}
cw5 n2 vss {0.15f*wscale}
cw6 n2s vss {0.15f*wscale}
cw7 n3 vss {0.15f*wscale}
cw8 n3s vss {0.15f*wscale}
cw9 ub vss {0.15f*wscale}
cw10 ubs1 vss {0.15f*wscale}
cw11 ubs2 vss {0.15f*wscale}

* fb side, falling fbb sets db low
npm1a m1 fbb vdd vdd pmos_lvt nfin=2 $ logic, 2 fins
npm1b m1 db vdd vdd pmos_lvt nfin=2 $ logic, 2 fins
nnm1a m1 fbb m1s vss nmos_lvt nfin=2 $ logic, 2 fins
nnm1b m1s db vss vss nmos_lvt nfin=2 $ logic, 2 fins
npm2a m2 m1 vdd vdd pmos_lvt nfin=2 $ latch, 2 fins
npm2b m2 m3 vdd vdd pmos_lvt nfin=2 $ latch, 2 fins
nnm2a m2 m1 m2s vss nmos_lvt nfin=2 $ latch, 2 fins
nnm2b m2s m3 vss vss nmos_lvt nfin=2 $ latch, 2 fins
npm3a m3 m2 vdd vdd pmos_lvt nfin=2 $ latch, 2 fins
npm3b m3 rstd vdd vdd pmos_lvt nfin=2 $ latch, 2 fins
nnm3a m3 m2 m3s vss nmos_lvt nfin=2 $ latch, 2 fins
nnm3b m3s rstd vss vss nmos_lvt nfin=2 $ latch, 2 fins
npdba db m1 vdd vdd pmos_lvt nfin=2 $ logic, 2 fins
npdbb db m2 vdd vdd pmos_lvt nfin=2 $ logic, 2 fins
npdbc db rstd vdd vdd pmos_lvt nfin=2 $ logic, 2 fins
nndba db m1 dbs1 vss nmos_lvt nfin=3 $ three-high stack, 3 fins
nndbb dbs1 m2 dbs2 vss nmos_lvt nfin=3 $ three-high stack, 3 fins
nndbc dbs2 rstd vss vss nmos_lvt nfin=3 $ three-high stack, 3 fins
cw12 m1 vss {0.15f*wscale}
cw13 m1s vss {0.15f*wscale}
cw14 m2 vss {0.15f*wscale}
cw15 m2s vss {0.15f*wscale}
cw16 m3 vss {0.15f*wscale}
cw17 m3s vss {0.15f*wscale}
cw18 db vss {0.15f*wscale}
cw19 dbs1 vss {0.15f*wscale}
cw20 dbs2 vss {0.15f*wscale}

* reset when both are set, two stacks in opposite order so ref and fb see one delay
nprsta rst n1 vdd vdd pmos_lvt nfin=1 $ four parallel, 1 fin each
nprstb rst n2 vdd vdd pmos_lvt nfin=1 $ four parallel, 1 fin each
nprstc rst m1 vdd vdd pmos_lvt nfin=1 $ four parallel, 1 fin each
nprstd rst m2 vdd vdd pmos_lvt nfin=1 $ four parallel, 1 fin each
nnrsta rst n1 rsta1 vss nmos_lvt nfin=2 $ four-high stack, half of 4 fins
nnrstb rsta1 m1 rsta2 vss nmos_lvt nfin=2 $ four-high stack, half of 4 fins
nnrstc rsta2 n2 rsta3 vss nmos_lvt nfin=2 $ four-high stack, half of 4 fins
nnrstd rsta3 m2 vss vss nmos_lvt nfin=2 $ four-high stack, half of 4 fins
nnrste rst m1 rstb1 vss nmos_lvt nfin=2 $ mirror stack, half of 4 fins
nnrstf rstb1 n1 rstb2 vss nmos_lvt nfin=2 $ mirror stack, half of 4 fins
nnrstg rstb2 m2 rstb3 vss nmos_lvt nfin=2 $ mirror stack, half of 4 fins
nnrsth rstb3 n2 vss vss nmos_lvt nfin=2 $ mirror stack, half of 4 fins
cw21 rst vss {0.15f*wscale}
cw22 rsta1 vss {0.15f*wscale}
cw23 rsta2 vss {0.15f*wscale}
cw24 rsta3 vss {0.15f*wscale}
cw25 rstb1 vss {0.15f*wscale}
cw26 rstb2 vss {0.15f*wscale}
cw27 rstb3 vss {0.15f*wscale}

* reset delay for the minimum pulse, and the prst hold
npdelay1 delay1 rst vdd vdd pmos_lvt nfin=1 $ delay stage, minimum
nndelay1 delay1 rst vss vss nmos_lvt nfin=1 $ delay stage, minimum
npdelay2 delay2 delay1 vdd vdd pmos_lvt nfin=1 $ delay stage, minimum
nndelay2 delay2 delay1 vss vss nmos_lvt nfin=1 $ delay stage, minimum
npdelay3 delay3 delay2 vdd vdd pmos_lvt nfin=2 $ drives the 6-fin nor
nndelay3 delay3 delay2 vss vss nmos_lvt nfin=2 $ drives the 6-fin nor
nprstda rstds delay3 vdd vdd pmos_lvt nfin=4 $ two-high stack drives six gates
nprstdb rstd prst rstds vdd pmos_lvt nfin=4 $ two-high stack drives six gates
nnrstda rstd delay3 vss vss nmos_lvt nfin=2 $ drives six gates
nnrstdb rstd prst vss vss nmos_lvt nfin=2 $ drives six gates
cw28 delay1 vss {0.15f*wscale}
cw29 delay2 vss {0.15f*wscale}
cw30 delay3 vss {0.15f*wscale}
cw31 rstds vss {0.15f*wscale}
cw32 rstd vss {0.15f*wscale}

* outputs
npup up ub vdd vdd pmos_lvt nfin=4 $ drives the pump's nand and wire
nnup up ub vss vss nmos_lvt nfin=4 $ drives the pump's nand and wire
npdn dn db vdd vdd pmos_lvt nfin=4 $ drives the pump's nand and wire
nndn dn db vss vss nmos_lvt nfin=4 $ drives the pump's nand and wire
.ends pfd
