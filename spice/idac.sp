.subckt idac vdd vss nbias vctl irep code0 code1 code2 code3 code4 code5 code6 code7 code8 code9

* unit device nmos_lvt l=42n at about 11 ua a fin (gm/id 7), the density of the reference diode in bias
* One lsb is 1/32 of two units, so the span from code 0 to 1023 is 47% of the current at code 512.

* base
nbase base nbias vss vss nmos_lvt nfin=104 l=42n $ 104 units, 1.15 ma, code 0 at 0.77 of code 512
nbaseswitch vctl vdd base vss nmos_slvt nfin=416 $ always on, four fins a unit like the bit switches
cwbase base vss {0.15f*wscale}

* upper bits, two units are 32 lsb
nbit5 drain5 nbias vss vss nmos_lvt nfin=2 l=42n $ 2 units
nswitch5 vctl code5 drain5 vss nmos_slvt nfin=8 $ 26 mv drop at the unit current
cwdrain5 drain5 vss {0.15f*wscale}
nbit6 drain6 nbias vss vss nmos_lvt nfin=4 l=42n $ 4 units
nswitch6 vctl code6 drain6 vss nmos_slvt nfin=16 $ 26 mv drop at the unit current
cwdrain6 drain6 vss {0.15f*wscale}
nbit7 drain7 nbias vss vss nmos_lvt nfin=8 l=42n $ 8 units
nswitch7 vctl code7 drain7 vss nmos_slvt nfin=32 $ 26 mv drop at the unit current
cwdrain7 drain7 vss {0.15f*wscale}
nbit8 drain8 nbias vss vss nmos_lvt nfin=16 l=42n $ 16 units
nswitch8 vctl code8 drain8 vss nmos_slvt nfin=64 $ 26 mv drop at the unit current
cwdrain8 drain8 vss {0.15f*wscale}
nbit9 drain9 nbias vss vss nmos_lvt nfin=32 l=42n $ 32 units
nswitch9 vctl code9 drain9 vss nmos_slvt nfin=128 $ 26 mv drop at the unit current
cwdrain9 drain9 vss {0.15f*wscale}

* lower bits from a scaled-down gate
* A fin at the unit's gate voltage cannot carry 1/16 of a unit, so the small units are 2 um devices at gm/id 10
* on a diode of their own, fed two units through a pmos mirror. The diode has 60 small units, and the lower
* drain voltage of the outputs leaves each about 1/66 of two units. Their 31 lsb then stay short of two units,
* so the dac is monotonic at every carry into bit 5.
nlsbsource lsb_load nbias vss vss nmos_lvt nfin=2 l=42n $ two units
nlsbload lsb_load lsb_load vdd vdd pmos_lvt nfin=8 l=84n $ 22 ua at gm/id 10
nlsbmirror lsb_gate lsb_load vdd vdd pmos_lvt nfin=8 l=84n $ 1:1 copy
nlsbdiode lsb_gate lsb_gate vss vss nmos_lvt nfin=60 l=2u $ 60 small units
cwlsbload lsb_load vss {0.15f*wscale}
cwlsbgate lsb_gate vss {0.15f*wscale}
nbit0 drain0 lsb_gate vss vss nmos_lvt nfin=2 l=2u $ 2 small units, long for gm/id 10 at 0.33 ua
nswitch0 vctl code0 drain0 vss nmos_slvt nfin=1 $ at most 11 ua
cwdrain0 drain0 vss {0.15f*wscale}
nbit1 drain1 lsb_gate vss vss nmos_lvt nfin=4 l=2u $ 4 small units, long for gm/id 10 at 0.33 ua
nswitch1 vctl code1 drain1 vss nmos_slvt nfin=1 $ at most 11 ua
cwdrain1 drain1 vss {0.15f*wscale}
nbit2 drain2 lsb_gate vss vss nmos_lvt nfin=8 l=2u $ 8 small units, long for gm/id 10 at 0.33 ua
nswitch2 vctl code2 drain2 vss nmos_slvt nfin=1 $ at most 11 ua
cwdrain2 drain2 vss {0.15f*wscale}
nbit3 drain3 lsb_gate vss vss nmos_lvt nfin=16 l=2u $ 16 small units, long for gm/id 10 at 0.33 ua
nswitch3 vctl code3 drain3 vss nmos_slvt nfin=1 $ at most 11 ua
cwdrain3 drain3 vss {0.15f*wscale}
nbit4 drain4 lsb_gate vss vss nmos_lvt nfin=32 l=2u $ 32 small units, long for gm/id 10 at 0.33 ua
nswitch4 vctl code4 drain4 vss nmos_slvt nfin=1 $ at most 11 ua
cwdrain4 drain4 vss {0.15f*wscale}

* replica, one eighth of every share
* Bits 0 and 1 have no replica share. Together they move irep by under 0.15%.
nrepbase repbase nbias vss vss nmos_lvt nfin=13 l=42n $ 104 / 8
nrepbaseswitch irep vdd repbase vss nmos_slvt nfin=52 $ always on, four fins a unit
cwrepbase repbase vss {0.15f*wscale}
nrep9 repdrain9 nbias vss vss nmos_lvt nfin=4 l=42n $ 32 / 8 units
nrepswitch9 irep code9 repdrain9 vss nmos_slvt nfin=16 $ four fins a unit
cwrepdrain9 repdrain9 vss {0.15f*wscale}
nrep8 repdrain8 nbias vss vss nmos_lvt nfin=2 l=42n $ 16 / 8 units
nrepswitch8 irep code8 repdrain8 vss nmos_slvt nfin=8 $ four fins a unit
cwrepdrain8 repdrain8 vss {0.15f*wscale}
nrep7 repdrain7 nbias vss vss nmos_lvt nfin=1 l=42n $ 8 / 8 units
nrepswitch7 irep code7 repdrain7 vss nmos_slvt nfin=4 $ four fins a unit
cwrepdrain7 repdrain7 vss {0.15f*wscale}
nrep6 repdrain6 lsb_gate vss vss nmos_lvt nfin=16 l=2u $ 128 / 8 small units
nrepswitch6 irep code6 repdrain6 vss nmos_slvt nfin=1 $ at most 11 ua
cwrepdrain6 repdrain6 vss {0.15f*wscale}
nrep5 repdrain5 lsb_gate vss vss nmos_lvt nfin=8 l=2u $ 64 / 8 small units
nrepswitch5 irep code5 repdrain5 vss nmos_slvt nfin=1 $ at most 11 ua
cwrepdrain5 repdrain5 vss {0.15f*wscale}
nrep4 repdrain4 lsb_gate vss vss nmos_lvt nfin=4 l=2u $ 32 / 8 small units
nrepswitch4 irep code4 repdrain4 vss nmos_slvt nfin=1 $ at most 11 ua
cwrepdrain4 repdrain4 vss {0.15f*wscale}
nrep3 repdrain3 lsb_gate vss vss nmos_lvt nfin=2 l=2u $ 16 / 8 small units
nrepswitch3 irep code3 repdrain3 vss nmos_slvt nfin=1 $ at most 11 ua
cwrepdrain3 repdrain3 vss {0.15f*wscale}
nrep2 repdrain2 lsb_gate vss vss nmos_lvt nfin=1 l=2u $ 8 / 8 small units
nrepswitch2 irep code2 repdrain2 vss nmos_slvt nfin=1 $ at most 11 ua
cwrepdrain2 repdrain2 vss {0.15f*wscale}

.ends idac
