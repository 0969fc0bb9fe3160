.subckt bias vdd vss en fast nbias

* control inverters
nenableup enable_n en vdd vdd pmos_lvt nfin=2 $ drives four small gates
nenabledown enable_n en vss vss nmos_lvt nfin=2 $ drives four small gates
nfastup fast_n fast vdd vdd pmos_lvt nfin=2 $ drives one bypass gate
nfastdown fast_n fast vss vss nmos_lvt nfin=2 $ drives one bypass gate
cwenable enable_n vss {0.15f*wscale}
cwfast fast_n vss {0.15f*wscale}

* core
nloadp gate_p gate_p vdd vdd pmos_lvt nfin=8 l=84n $ 11 ua at gm/id 13, long for a steady mirror ratio
nloadn gate_n gate_p vdd vdd pmos_lvt nfin=8 l=84n $ equal branch currents
nwide gate_p gate_n degen vss nmos_lvt nfin=32 l=42n $ eight times the narrow device
nnarrow gate_n gate_n vss vss nmos_lvt nfin=4 l=42n $ moderate inversion at 11 ua
rdegen degen vss {8k*rscale}
cwgatep gate_p vss {0.15f*wscale}
cwgaten gate_n vss {0.15f*wscale}
cwdegen degen vss {0.15f*wscale}

* reference diode, nmos_lvt l=42n at about 11 ua a fin, the density the dac copies
nmirrorout ref gate_p vdd vdd pmos_lvt nfin=34 l=84n $ about four core branches, sets 1.5 ma at mid-code
nref ref ref vss vss nmos_lvt nfin=4 l=42n $ 44 ua at gm/id 7
cwref ref vss {0.15f*wscale}

* filter and its bypass
* The gate leakage of the dac mirrors flows through rfilter, so it is kept at 100 kohm; at 1 megohm
* the drop was 2 mv and moved the ring by 0.9% when the bypass opened.
rfilter ref nbias {100k*rscale}
cfilter nbias vss {3p*cscale}
nbypassn ref fast nbias vss nmos_lvt nfin=4 $ a few kilohms against 1 megohm
nbypassp ref fast_n nbias vdd pmos_lvt nfin=4 $ passes the upper half of the range

* off state
noffp gate_p en vdd vdd pmos_lvt nfin=2 $ only holds a gate
noffn gate_n enable_n vss vss nmos_lvt nfin=2 $ only holds a gate
noffref ref enable_n vss vss nmos_lvt nfin=2 $ sinks what the mirror leaks
noffbias nbias enable_n vss vss nmos_lvt nfin=2 $ empties the filter capacitor

* start-up
* The sense inverter trips near 0.49 v, well above gate_p in operation (0.35 v), so the kick is off once the
* core conducts and only a zero-current core with gate_p near vdd turns it on.
nsenseup sense gate_p vdd vdd pmos_lvt nfin=2 $ strong side, high trip point
nsensedown sense gate_p vss vss nmos_lvt nfin=1 l=2u $ weak side, long
nkick kick sense vdd vdd pmos_lvt nfin=1 $ a few ua into gate_n
nkickgate gate_n enable_n kick vdd pmos_lvt nfin=1 $ no kick while disabled
cwsense sense vss {0.15f*wscale}
cwkick kick vss {0.15f*wscale}

.ends bias
