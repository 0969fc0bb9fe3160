.subckt ring vdd vss vctl band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

* header
ndiode vctl vctl vdd vdd pmos_slvt nfin=600 l=42n $ gm/id 13 at 1.5 ma, leaves 0.39 v at vctl for the dac at 0.665 v
nheader rail vctl vdd vdd pmos_slvt nfin=2400 l=42n $ m = 4 copy of the diode, saturated up to a 0.45 v rail at ss
cwrail rail vss {0.15f*wscale}

* inverters, ph k driven from ph k+3
nup0 ph0 ph3 rail vdd pmos_lvt nfin=768 l=42n $ 6 ma ring at a 0.43 v rail, phase matching
ndown0 ph0 ph3 vss vss nmos_lvt nfin=768 l=42n $ same strength as the pull-up
nup1 ph1 ph4 rail vdd pmos_lvt nfin=768 l=42n $ 6 ma ring at a 0.43 v rail, phase matching
ndown1 ph1 ph4 vss vss nmos_lvt nfin=768 l=42n $ same strength as the pull-up
nup2 ph2 ph5 rail vdd pmos_lvt nfin=768 l=42n $ 6 ma ring at a 0.43 v rail, phase matching
ndown2 ph2 ph5 vss vss nmos_lvt nfin=768 l=42n $ same strength as the pull-up
nup3 ph3 ph6 rail vdd pmos_lvt nfin=768 l=42n $ 6 ma ring at a 0.43 v rail, phase matching
ndown3 ph3 ph6 vss vss nmos_lvt nfin=768 l=42n $ same strength as the pull-up
nup4 ph4 ph7 rail vdd pmos_lvt nfin=768 l=42n $ 6 ma ring at a 0.43 v rail, phase matching
ndown4 ph4 ph7 vss vss nmos_lvt nfin=768 l=42n $ same strength as the pull-up
nup5 ph5 ph0 rail vdd pmos_lvt nfin=768 l=42n $ 6 ma ring at a 0.43 v rail, phase matching
ndown5 ph5 ph0 vss vss nmos_lvt nfin=768 l=42n $ same strength as the pull-up
nup6 ph6 ph1 rail vdd pmos_lvt nfin=768 l=42n $ 6 ma ring at a 0.43 v rail, phase matching
ndown6 ph6 ph1 vss vss nmos_lvt nfin=768 l=42n $ same strength as the pull-up
nup7 ph7 ph2 rail vdd pmos_lvt nfin=768 l=42n $ 6 ma ring at a 0.43 v rail, phase matching
ndown7 ph7 ph2 vss vss nmos_lvt nfin=768 l=42n $ same strength as the pull-up

* cross-coupled pairs
* The pull-downs of the pairs are strong on purpose. Below about half the main pull-up the ring can hold a
* static state with even phases low and odd phases high, because the common-mode loop has four inversions.
nxup0 ph0 ph4 rail vdd pmos_lvt nfin=192 l=42n $ quarter of the main pull-down
nxdown0 ph0 ph4 vss vss nmos_lvt nfin=480 l=42n $ 0.6 of the main pull-up, breaks the common-mode latch
nxup4 ph4 ph0 rail vdd pmos_lvt nfin=192 l=42n $ quarter of the main pull-down
nxdown4 ph4 ph0 vss vss nmos_lvt nfin=480 l=42n $ 0.6 of the main pull-up, breaks the common-mode latch
nxup1 ph1 ph5 rail vdd pmos_lvt nfin=192 l=42n $ quarter of the main pull-down
nxdown1 ph1 ph5 vss vss nmos_lvt nfin=480 l=42n $ 0.6 of the main pull-up, breaks the common-mode latch
nxup5 ph5 ph1 rail vdd pmos_lvt nfin=192 l=42n $ quarter of the main pull-down
nxdown5 ph5 ph1 vss vss nmos_lvt nfin=480 l=42n $ 0.6 of the main pull-up, breaks the common-mode latch
nxup2 ph2 ph6 rail vdd pmos_lvt nfin=192 l=42n $ quarter of the main pull-down
nxdown2 ph2 ph6 vss vss nmos_lvt nfin=480 l=42n $ 0.6 of the main pull-up, breaks the common-mode latch
nxup6 ph6 ph2 rail vdd pmos_lvt nfin=192 l=42n $ quarter of the main pull-down
nxdown6 ph6 ph2 vss vss nmos_lvt nfin=480 l=42n $ 0.6 of the main pull-up, breaks the common-mode latch
nxup3 ph3 ph7 rail vdd pmos_lvt nfin=192 l=42n $ quarter of the main pull-down
nxdown3 ph3 ph7 vss vss nmos_lvt nfin=480 l=42n $ 0.6 of the main pull-up, breaks the common-mode latch
nxup7 ph7 ph3 rail vdd pmos_lvt nfin=192 l=42n $ quarter of the main pull-down
nxdown7 ph7 ph3 vss vss nmos_lvt nfin=480 l=42n $ 0.6 of the main pull-up, breaks the common-mode latch

* band bank, band code 0 is the fastest
cfixed0 ph0 vss {96f*cscale}
cband0_0 ph0 bank0_0 {24f*cscale}
nswitch0_0 bank0_0 band0 vss vss nmos_slvt nfin=24 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank0_0 bank0_0 vss {0.15f*wscale}
cband0_1 ph0 bank0_1 {48f*cscale}
nswitch0_1 bank0_1 band1 vss vss nmos_slvt nfin=48 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank0_1 bank0_1 vss {0.15f*wscale}
cband0_2 ph0 bank0_2 {96f*cscale}
nswitch0_2 bank0_2 band2 vss vss nmos_slvt nfin=96 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank0_2 bank0_2 vss {0.15f*wscale}
cband0_3 ph0 bank0_3 {192f*cscale}
nswitch0_3 bank0_3 band3 vss vss nmos_slvt nfin=192 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank0_3 bank0_3 vss {0.15f*wscale}
cfixed1 ph1 vss {96f*cscale}
cband1_0 ph1 bank1_0 {24f*cscale}
nswitch1_0 bank1_0 band0 vss vss nmos_slvt nfin=24 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank1_0 bank1_0 vss {0.15f*wscale}
cband1_1 ph1 bank1_1 {48f*cscale}
nswitch1_1 bank1_1 band1 vss vss nmos_slvt nfin=48 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank1_1 bank1_1 vss {0.15f*wscale}
cband1_2 ph1 bank1_2 {96f*cscale}
nswitch1_2 bank1_2 band2 vss vss nmos_slvt nfin=96 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank1_2 bank1_2 vss {0.15f*wscale}
cband1_3 ph1 bank1_3 {192f*cscale}
nswitch1_3 bank1_3 band3 vss vss nmos_slvt nfin=192 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank1_3 bank1_3 vss {0.15f*wscale}
cfixed2 ph2 vss {96f*cscale}
cband2_0 ph2 bank2_0 {24f*cscale}
nswitch2_0 bank2_0 band0 vss vss nmos_slvt nfin=24 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank2_0 bank2_0 vss {0.15f*wscale}
cband2_1 ph2 bank2_1 {48f*cscale}
nswitch2_1 bank2_1 band1 vss vss nmos_slvt nfin=48 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank2_1 bank2_1 vss {0.15f*wscale}
cband2_2 ph2 bank2_2 {96f*cscale}
nswitch2_2 bank2_2 band2 vss vss nmos_slvt nfin=96 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank2_2 bank2_2 vss {0.15f*wscale}
cband2_3 ph2 bank2_3 {192f*cscale}
nswitch2_3 bank2_3 band3 vss vss nmos_slvt nfin=192 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank2_3 bank2_3 vss {0.15f*wscale}
cfixed3 ph3 vss {96f*cscale}
cband3_0 ph3 bank3_0 {24f*cscale}
nswitch3_0 bank3_0 band0 vss vss nmos_slvt nfin=24 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank3_0 bank3_0 vss {0.15f*wscale}
cband3_1 ph3 bank3_1 {48f*cscale}
nswitch3_1 bank3_1 band1 vss vss nmos_slvt nfin=48 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank3_1 bank3_1 vss {0.15f*wscale}
cband3_2 ph3 bank3_2 {96f*cscale}
nswitch3_2 bank3_2 band2 vss vss nmos_slvt nfin=96 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank3_2 bank3_2 vss {0.15f*wscale}
cband3_3 ph3 bank3_3 {192f*cscale}
nswitch3_3 bank3_3 band3 vss vss nmos_slvt nfin=192 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank3_3 bank3_3 vss {0.15f*wscale}
cfixed4 ph4 vss {96f*cscale}
cband4_0 ph4 bank4_0 {24f*cscale}
nswitch4_0 bank4_0 band0 vss vss nmos_slvt nfin=24 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank4_0 bank4_0 vss {0.15f*wscale}
cband4_1 ph4 bank4_1 {48f*cscale}
nswitch4_1 bank4_1 band1 vss vss nmos_slvt nfin=48 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank4_1 bank4_1 vss {0.15f*wscale}
cband4_2 ph4 bank4_2 {96f*cscale}
nswitch4_2 bank4_2 band2 vss vss nmos_slvt nfin=96 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank4_2 bank4_2 vss {0.15f*wscale}
cband4_3 ph4 bank4_3 {192f*cscale}
nswitch4_3 bank4_3 band3 vss vss nmos_slvt nfin=192 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank4_3 bank4_3 vss {0.15f*wscale}
cfixed5 ph5 vss {96f*cscale}
cband5_0 ph5 bank5_0 {24f*cscale}
nswitch5_0 bank5_0 band0 vss vss nmos_slvt nfin=24 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank5_0 bank5_0 vss {0.15f*wscale}
cband5_1 ph5 bank5_1 {48f*cscale}
nswitch5_1 bank5_1 band1 vss vss nmos_slvt nfin=48 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank5_1 bank5_1 vss {0.15f*wscale}
cband5_2 ph5 bank5_2 {96f*cscale}
nswitch5_2 bank5_2 band2 vss vss nmos_slvt nfin=96 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank5_2 bank5_2 vss {0.15f*wscale}
cband5_3 ph5 bank5_3 {192f*cscale}
nswitch5_3 bank5_3 band3 vss vss nmos_slvt nfin=192 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank5_3 bank5_3 vss {0.15f*wscale}
cfixed6 ph6 vss {96f*cscale}
cband6_0 ph6 bank6_0 {24f*cscale}
nswitch6_0 bank6_0 band0 vss vss nmos_slvt nfin=24 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank6_0 bank6_0 vss {0.15f*wscale}
cband6_1 ph6 bank6_1 {48f*cscale}
nswitch6_1 bank6_1 band1 vss vss nmos_slvt nfin=48 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank6_1 bank6_1 vss {0.15f*wscale}
cband6_2 ph6 bank6_2 {96f*cscale}
nswitch6_2 bank6_2 band2 vss vss nmos_slvt nfin=96 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank6_2 bank6_2 vss {0.15f*wscale}
cband6_3 ph6 bank6_3 {192f*cscale}
nswitch6_3 bank6_3 band3 vss vss nmos_slvt nfin=192 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank6_3 bank6_3 vss {0.15f*wscale}
cfixed7 ph7 vss {96f*cscale}
cband7_0 ph7 bank7_0 {24f*cscale}
nswitch7_0 bank7_0 band0 vss vss nmos_slvt nfin=24 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank7_0 bank7_0 vss {0.15f*wscale}
cband7_1 ph7 bank7_1 {48f*cscale}
nswitch7_1 bank7_1 band1 vss vss nmos_slvt nfin=48 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank7_1 bank7_1 vss {0.15f*wscale}
cband7_2 ph7 bank7_2 {96f*cscale}
nswitch7_2 bank7_2 band2 vss vss nmos_slvt nfin=96 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank7_2 bank7_2 vss {0.15f*wscale}
cband7_3 ph7 bank7_3 {192f*cscale}
nswitch7_3 bank7_3 band3 vss vss nmos_slvt nfin=192 l=21n $ one fin a femtofarad, 5 ps with the capacitor
cwbank7_3 bank7_3 vss {0.15f*wscale}

.ends ring
