* behavioural reference receiver for loop bring-up
.subckt ref_rx vdd vss ref_in clk_ref clk_log
bdetector drive vss v = 0.35*(1 + tanh((v(ref_in) - 0.35)/0.01))
rref drive clk_ref 100
rlog drive clk_log 100
.ends ref_rx
