* reference receiver, one stage for the detectors and one for the logic
.subckt ref_rx vdd vss ref_in clk_ref clk_log
npin inverted ref_in vdd vdd pmos_lvt nfin=4 $ fast edge from the 25 ps input ramp
nnin inverted ref_in vss vss nmos_lvt nfin=4 $ fast edge from the 25 ps input ramp
npref clk_ref inverted vdd vdd pmos_lvt nfin=4 $ two detector input inverters and wire
nnref clk_ref inverted vss vss nmos_lvt nfin=4 $ two detector input inverters and wire
nplog clk_log inverted vdd vdd pmos_lvt nfin=4 $ 10 ff of logic input
nnlog clk_log inverted vss vss nmos_lvt nfin=4 $ 10 ff of logic input
cw1 inverted vss {0.15f*wscale}
.ends ref_rx
