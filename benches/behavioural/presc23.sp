* behavioural prescaler for loop bring-up: divides by two and ignores mc, so with the
* behavioural swallow counter it gives N = 16 only
.subckt presc23 vdd vss clk mc out
ain [clk] [clkd] prescin
.model prescin adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1e-12 fall_delay=1e-12)
adivide clkd outd prescdiv
.model prescdiv d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=10e-12 fall_delay=10e-12)
aout [outd] [out] prescout
.model prescout dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.ends presc23
