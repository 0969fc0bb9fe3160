* behavioural ring for loop bring-up: one band, frequency from the diode current
.subckt ring vdd vss vctl band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ fzero=4e9 izero=1.5e-3 gamma=0.7 fins=160 swing=0.5
vsense vdd diode 0
ndiode vctl vctl diode diode pmos_lvt nfin={fins} l=42n

* control in mA, oscillator at eight times the ring
bcontrol control vss v = 1000*i(vsense)
acontrol control clock8 ringosc
.model ringosc d_osc(cntl_array=[0.5 0.75 1.0 1.25 1.5 1.75 2.0 2.5 3.0]
+ freq_array=[{8*fzero*(0.5/(izero*1000))**gamma} {8*fzero*(0.75/(izero*1000))**gamma} {8*fzero*(1.0/(izero*1000))**gamma}
+ {8*fzero*(1.25/(izero*1000))**gamma} {8*fzero*(1.5/(izero*1000))**gamma} {8*fzero*(1.75/(izero*1000))**gamma}
+ {8*fzero*(2.0/(izero*1000))**gamma} {8*fzero*(2.5/(izero*1000))**gamma} {8*fzero*(3.0/(izero*1000))**gamma}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)

* johnson counter gives eight phases
ajohnson0 q3bar clock8 zero zero q0 q0bar ringflop
ajohnson1 q0 clock8 zero zero q1 q1bar ringflop
ajohnson2 q1 clock8 zero zero q2 q2bar ringflop
ajohnson3 q2 clock8 zero zero q3 q3bar ringflop
azero zero ringlow
.model ringlow d_pulldown
.model ringflop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
aout [q0 q1 q2 q3 q0bar q1bar q2bar q3bar] [o0 o1 o2 o3 o4 o5 o6 o7] ringout
.model ringout dac_bridge(out_low=0 out_high={swing} t_rise=40e-12 t_fall=40e-12)
r0 o0 ph0 200
r1 o1 ph1 200
r2 o2 ph2 200
r3 o3 ph3 200
r4 o4 ph4 200
r5 o5 ph5 200
r6 o6 ph6 200
r7 o7 ph7 200
.ends ring
