* parts of the closed-loop bench that are not blocks of the IP

* logic output driver, an inverter as the logic's own output cell would end
.subckt loop_driver a y vdd vss
npa y a vdd vdd pmos_lvt nfin=4 $ drives a dac switch gate and its wire in under 10 ps
nna y a vss vss nmos_lvt nfin=4 $ matched to the pmos for a centred threshold
.ends loop_driver
