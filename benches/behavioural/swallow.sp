* behavioural swallow counter for loop bring-up: a fixed divide by eight (N = 16 with the
* behavioural prescaler), mc held low
.subckt swallow vdd vss clk s0 s1 s2 fb mc
ain [clk] [clkd] swallowin
.model swallowin adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1e-12 fall_delay=1e-12)
adivide clkd fbd swallowdiv
.model swallowdiv d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=10e-12 fall_delay=10e-12)
aout [fbd] [fb] swallowout
.model swallowout dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
rmc mc vss 1k
.ends swallow
