* behavioural bang-bang detector for loop bring-up
.subckt bbpd vdd vss ref fb bb
ain [ref fb] [refd fbd] bbin
.model bbin adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1e-12 fall_delay=1e-12)
azero zero bblow
.model bblow d_pulldown
asample refd fbd zero zero bbd bbbar bbflop
.model bbflop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=20e-12 fall_delay=20e-12)
aout [bbd] [bb] bbout
.model bbout dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.ends bbpd
