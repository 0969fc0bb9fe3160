* behavioural ring and divider for the settle run, fitted at each corner by model/fit.py
* The ring's own diode and header stand at the top of the deck, with the diode's source on
* port source, so vctl sees the transistor ring's load and this model only senses the current.
.subckt ring_fitted supply source vss out current=1.5m law_a=22 law_b=0.6 law_c=0 ratio=16 start=0
+ sharpness=100 swing=0.7
vsense supply source 0

* fb phase in cycles, integrated from zero once the transient starts
* The current is clipped from below because Newton passes through negative values at the operating point.
bsensed sensed vss v=ln(max(i(vsense),1e-3*current)/current)
bphase vss phase i=1e-12/ratio*exp(law_a+law_b*v(sensed)+law_c*v(sensed)*v(sensed))*(time>0)
cphase phase vss 1p
rphase phase vss 1e15

* complement of fb, falling as the phase passes each whole cycle
bout drive vss v=swing/2*(1-tanh(sharpness*sin(2*pi*(v(phase)+start))))
rout drive out 200
.ends ring_fitted
