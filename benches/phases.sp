* phase and divider buffers on a stand-in ring pair, typical corner
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wscale=1
.param high=0.5 rise=60p fall=40p tstop=3n
.include ../spice/phase_buf.sp
.include ../spice/div_buf.sp

* supplies
vbuffast vddbuffast 0 {vdd}
vdivfast vdddivfast 0 {vdd}
vbufslow vddbufslow 0 {vdd}
vdivslow vdddivslow 0 {vdd}

* ring pair stand-ins behind 200 ohm, slow rise and fast fall as from a header-fed stage
vsfastp fastsourcep 0 pulse(0 {high} 0 {rise} {fall} {125p-(rise+fall)/2} 250p)
vsfastn fastsourcen 0 pulse(0 {high} 125p {rise} {fall} {125p-(rise+fall)/2} 250p)
rfastp fastsourcep fastp 200
rfastn fastsourcen fastn 200
vsslowp slowsourcep 0 pulse(0 {high} 0 {rise} {fall} {166.667p-(rise+fall)/2} 333.333p)
vsslown slowsourcen 0 pulse(0 {high} 166.667p {rise} {fall} {166.667p-(rise+fall)/2} 333.333p)
rslowp slowsourcep slowp 200
rslown slowsourcen slown 200

* each ring node drives inp of one buffer, inn of another and a divider buffer or its dummy
xbuffast0 vddbuffast 0 fastp fastn fastout0 phase_buf
xbuffast4 vddbuffast 0 fastn fastp fastout4 phase_buf
xdivfast vdddivfast 0 fastp fastn fastdiv div_buf
xbufslow0 vddbufslow 0 slowp slown slowout0 phase_buf
xbufslow4 vddbufslow 0 slown slowp slowout4 phase_buf
xdivslow vdddivslow 0 slowp slown slowdiv div_buf

* phy and prescaler clock loads, and wires
cfastout0 fastout0 0 30f
cfastout4 fastout4 0 30f
cfastdiv fastdiv 0 3f
cslowout0 slowout0 0 30f
cslowout4 slowout4 0 30f
cslowdiv slowdiv 0 3f
cw1 fastp 0 {0.15f*wscale}
cw2 fastn 0 {0.15f*wscale}
cw3 slowp 0 {0.15f*wscale}
cw4 slown 0 {0.15f*wscale}
cw5 fastdiv 0 {0.15f*wscale}
cw6 slowdiv 0 {0.15f*wscale}

.option method=trap
.tran 1p {tstop} 0 1p
.save v(fastp) v(fastn) v(fastout0) v(fastout4) v(fastdiv)
.save v(slowp) v(slown) v(slowout0) v(slowout4) v(slowdiv)
.save i(vbuffast) i(vdivfast) i(vbufslow) i(vdivslow)
.control
run
write phases_tt.raw
.endc
.end
