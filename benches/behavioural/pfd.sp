* behavioural phase-frequency detector for loop bring-up
.subckt pfd vdd vss ref fb prst up dn delay=35e-12
ain [ref fb prst] [refd fbd prstd] pfdin
.model pfdin adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1e-12 fall_delay=1e-12)
aone one pfdhigh
.model pfdhigh d_pullup
azero zero pfdlow
.model pfdlow d_pulldown
aup one refd zero clear upd upbar pfdflop
adn one fbd zero clear dnd dnbar pfdflop
.model pfdflop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
aboth [upd dnd] both pfdand
.model pfdand d_and(rise_delay={delay} fall_delay=1e-12)
aclear [both prstd] clear pfdor
.model pfdor d_or(rise_delay=1e-12 fall_delay=1e-12)
aout [upd dnd] [up dn] pfdout
.model pfdout dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.ends pfd
