.subckt bias vdd vss en fast nbias

* control inverters
nenableup enable_n en vdd vdd pmos_lvt nfin=2 $ drives four small gates
nenabledown enable_n en vss vss nmos_lvt nfin=2 $ drives four small gates
* The start-up's kick gates have an inverter of their own. On one node with the off devices'
* gates, the operating point from rest failed at ff and -20 C with the pump on vctl, and at tt at
* dac code 0, ngspice naming enable_n each time.
nkickenableup kick_enable_n en vdd vdd pmos_lvt nfin=2 $ drives two small gates
nkickenabledown kick_enable_n en vss vss nmos_lvt nfin=2 $ drives two small gates
nfastup fast_n fast vdd vdd pmos_lvt nfin=2 $ drives one bypass gate
nfastdown fast_n fast vss vss nmos_lvt nfin=2 $ drives one bypass gate
cwenable enable_n vss {0.15f*wscale}
cwkickenable kick_enable_n vss {0.15f*wscale}
cwfast fast_n vss {0.15f*wscale}

* rising share, beta multiplier
* Its current rises about 37% from -20 to 105 C and the falling share drops about 17%. The output
* mirrors take them about 3:5, which leaves the sum 3 to 4% higher when hot, close to what the ring
* loses at a fixed current.
nloadp gate_p gate_p vdd vdd pmos_lvt nfin=192 l=500n $ 52 ua at gm/id 13.5, long for output resistance
nloadn gate_n gate_p vdd vdd pmos_lvt nfin=192 l=500n $ equal branch currents
nwide gate_p gate_n degen vss nmos_lvt nfin=256 l=168n $ eight times the narrow device
nnarrow gate_n gate_n vss vss nmos_lvt nfin=32 l=168n $ gm/id 14 at 52 ua, sized for matching
rdegen degen vss {2k*rscale}
cwgatep gate_p vss {0.15f*wscale}
cwgaten gate_n vss {0.15f*wscale}
cwdegen degen vss {0.15f*wscale}

* falling share, threshold referenced
* The loop holds the gate voltage of nthreshold across rthreshold, so the current follows its
* threshold and falls as the die heats.
nctatdiode ctat_d ctat_d vdd vdd pmos_lvt nfin=192 l=500n $ as nloadp, leaves nfollower in saturation
nctatmirror ctat_y ctat_d vdd vdd pmos_lvt nfin=192 l=500n $ feeds nthreshold its copy
nthreshold ctat_y ctat_x vss vss nmos_lvt nfin=64 l=42n $ gm/id 28 at 41 ua, 0.26 v on the resistor
nfollower ctat_d ctat_y ctat_x vss nmos_slvt nfin=64 l=42n $ low threshold keeps ctat_y under 0.5 v at 0.665 v
rthreshold ctat_x vss {6.25k*rscale}
ccompctat ctat_y vss {400f*cscale}
cwctatd ctat_d vss {0.15f*wscale}
cwctaty ctat_y vss {0.15f*wscale}
cwctatx ctat_x vss {0.15f*wscale}

* sum into the reference diode, nmos_lvt l=42n at 11 ua a fin, the density the dac copies
nrisingout ref gate_p vdd vdd pmos_lvt nfin=512 l=500n $ 8/3 of the rising share, 134 ua
nfallingout ref ctat_d vdd vdd pmos_lvt nfin=1024 l=500n $ 16/3 of the falling share, 218 ua
nref ref ref vss vss nmos_lvt nfin=32 l=42n $ 352 ua at gm/id 7.7, sized for the dac's matching
cwref ref vss {0.15f*wscale}

* filter and its bypass
* The gate leakage of the dac mirrors flows through rfilter, so it is kept at 100 kohm; at 1 megohm
* the drop was 2 mv and moved the ring by 0.9% when the bypass opened. The corner is set by cfilter
* instead: at 80 khz the bias adds 0.7 to 1.1 ps of jitter over the corners, and rfilter*cfilter
* (2 us at tt) is how slowly nbias follows ref once the bypass opens.
rfilter ref nbias {100k*rscale}
cfilter nbias vss {20p*cscale}
nbypassn ref fast nbias vss nmos_lvt nfin=32 $ helps the pmos near the bottom of the ramp
nbypassp ref fast_n nbias vdd pmos_lvt nfin=64 $ passes the upper half of the range, charges cfilter in the wait

* off state
noffp gate_p en vdd vdd pmos_lvt nfin=2 $ only holds a gate
noffn gate_n enable_n vss vss nmos_lvt nfin=2 $ only holds a gate
noffctatd ctat_d en vdd vdd pmos_lvt nfin=2 $ only holds a gate
noffctaty ctat_y enable_n vss vss nmos_lvt nfin=2 $ only holds a gate
noffref ref enable_n vss vss nmos_lvt nfin=2 $ sinks what the mirrors leak
noffbias nbias enable_n vss vss nmos_lvt nfin=2 $ empties the filter capacitor

* start-up of the rising share
* The sense inverter trips near 0.49 v, well above gate_p in operation, so the kick is off once the
* core conducts and only a zero-current core with gate_p near vdd turns it on.
nsenseup sense gate_p vdd vdd pmos_lvt nfin=2 $ strong side, high trip point
nsensedown sense gate_p vss vss nmos_lvt nfin=1 l=2u $ weak side, long
nkick kick sense vdd vdd pmos_lvt nfin=1 $ a few ua into gate_n
nkickgate gate_n kick_enable_n kick vdd pmos_lvt nfin=1 $ no kick while disabled
cwsense sense vss {0.15f*wscale}
cwkick kick vss {0.15f*wscale}

* start-up of the falling share, the same circuit on ctat_d
nsenseupfall sensefall ctat_d vdd vdd pmos_lvt nfin=2 $ strong side, high trip point
nsensedownfall sensefall ctat_d vss vss nmos_lvt nfin=1 l=2u $ weak side, long
nkickfall kickfall sensefall vdd vdd pmos_lvt nfin=1 $ a few ua into ctat_y
nkickgatefall ctat_y kick_enable_n kickfall vdd pmos_lvt nfin=1 $ no kick while disabled
cwsensefall sensefall vss {0.15f*wscale}
cwkickfall kickfall vss {0.15f*wscale}

.ends bias
