* behavioural divider buffer for loop bring-up: switches at the crossing of its inputs
.subckt div_buf vdd vss inp inn out
bcompare drive vss v = 0.35*(1 + tanh((v(inp) - v(inn))/0.01))
rout drive out 100
.ends div_buf
