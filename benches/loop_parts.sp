* parts of the closed-loop bench that are not blocks of the IP

* logic output driver, as the logic's own output cell would be
.subckt loop_driver a y vdd vss
npa mid a vdd vdd pmos_lvt nfin=2 $ small first stage, light load on the bridge
nna mid a vss vss nmos_lvt nfin=2 $ matched to the pmos for a centred threshold
npb y mid vdd vdd pmos_lvt nfin=4 $ drives a dac switch gate and its wire
nnb y mid vss vss nmos_lvt nfin=4 $ matched to the pmos
cw1 mid vss {0.15f*wscale}
.ends loop_driver
