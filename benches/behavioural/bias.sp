* behavioural bias for loop bring-up
.subckt bias vdd vss en fast nbias level=0.4
bnbias nbias vss v = {level}*u(v(en)-0.35)
.ends bias
