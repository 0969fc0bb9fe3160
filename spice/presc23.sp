* tspc dual-modulus 2/3 prescaler, divides by 3 while mc is high
.subckt presc23 vdd vss clk mc out

* flop a, next a = nor(a, b)
* the output stack puts its clock device next to the output, so its inner node shares charge
* with the output only at the rising edge and never while the next stage samples
npa1 pa1 a vdd vdd pmos_lvt nfin=3 $ three-high stack, 3 fins
npa2 pa2 b pa1 vdd pmos_lvt nfin=3 $ three-high stack, 3 fins
npa3 xa clk pa2 vdd pmos_lvt nfin=3 $ three-high stack, 3 fins
nna1 xa a vss vss nmos_lvt nfin=2 $ nor pull-down, 2 fins
nna2 xa b vss vss nmos_lvt nfin=2 $ nor pull-down, 2 fins
npa4 ya clk vdd vdd pmos_lvt nfin=2 $ precharge within half a 5.8 ghz cycle
nna3 ya xa na2 vss nmos_lvt nfin=3 $ fast evaluate, beats the a and b edges
nna4 na2 clk vss vss nmos_lvt nfin=3 $ fast evaluate, beats the a and b edges
npa5 a ya vdd vdd pmos_lvt nfin=2 $ drives nor, out inverter and flop b
nna5 a clk na3 vss nmos_lvt nfin=2 $ drives nor, out inverter and flop b
nna6 na3 ya vss vss nmos_lvt nfin=2 $ drives nor, out inverter and flop b
cw1 pa1 vss {0.15f*wscale}
cw2 pa2 vss {0.15f*wscale}
cw3 xa vss {0.15f*wscale}
cw4 ya vss {0.15f*wscale}
cw5 na2 vss {0.15f*wscale}
cw6 a vss {0.15f*wscale}
cw7 na3 vss {0.15f*wscale}

* flop b, next b = a and mc
npb1 pb1 out vdd vdd pmos_lvt nfin=3 $ three-high stack, 3 fins
npb2 pb2 mcb pb1 vdd pmos_lvt nfin=3 $ three-high stack, 3 fins
npb3 xb clk pb2 vdd pmos_lvt nfin=3 $ three-high stack, 3 fins
nnb1 xb out vss vss nmos_lvt nfin=2 $ nor pull-down, 2 fins
nnb2 xb mcb vss vss nmos_lvt nfin=2 $ nor pull-down, 2 fins
npb4 yb clk vdd vdd pmos_lvt nfin=2 $ precharge within half a 5.8 ghz cycle
nnb3 yb xb nb2 vss nmos_lvt nfin=3 $ fast evaluate, beats the falling edge of a
nnb4 nb2 clk vss vss nmos_lvt nfin=3 $ fast evaluate, beats the falling edge of a
npb5 b yb vdd vdd pmos_lvt nfin=2 $ drives the nor of flop a
nnb5 b clk nb3 vss nmos_lvt nfin=2 $ drives the nor of flop a
nnb6 nb3 yb vss vss nmos_lvt nfin=2 $ drives the nor of flop a
cw8 pb1 vss {0.15f*wscale}
cw9 pb2 vss {0.15f*wscale}
cw10 xb vss {0.15f*wscale}
cw11 yb vss {0.15f*wscale}
cw12 nb2 vss {0.15f*wscale}
cw13 b vss {0.15f*wscale}
cw14 nb3 vss {0.15f*wscale}

* mc is sampled at the clk edge that ends the high cycle of a, just as out rises
npmc mcb mc vdd vdd pmos_lvt nfin=1 $ one gate pair, minimum
nnmc mcb mc vss vss nmos_lvt nfin=1 $ one gate pair, minimum
cw15 mcb vss {0.15f*wscale}

* output, rises when a falls
npout out a vdd vdd pmos_lvt nfin=4 $ twelve counter clock gates and wire
nnout out a vss vss nmos_lvt nfin=4 $ twelve counter clock gates and wire
.ends presc23
