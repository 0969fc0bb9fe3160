NELQA loop logic through d_cosim, smoke test
.param vdd=0.7
.option klu method=trap

vsupply vdd 0 {vdd}

* reference clock and controls behind 200 ohm, 5 fF stands for the logic clock pin
vref ref_source 0 pulse(0 {vdd} 1n 25p 25p 1.975n 4n)
rref ref_source clk 200
cclk clk 0 5f
* bb high for 10 cycles and low for 6, changing a nanosecond after a rising edge
vbb bb_source 0 pulse(0 {vdd} 2n 25p 25p 39.975n 64n)
rbb bb_source bb 200
vrst rst_source 0 pwl(0 {vdd} 50p {vdd} 75p 0 7n 0 7.025n {vdd})
rrst rst_source rst_n 200

* the falling edge at 60 ps resets every flop before the first clock edge
ain [clk bb rst_n] [d_clk d_bb d_rst_n] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* port order of loop_logic, MSB first on every bus
alogic [d_clk d_bb d_rst_n] [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1
+ d_code0
+ d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_unit30 d_unit29 d_unit28 d_unit27 d_unit26 d_unit25
+ d_unit24 d_unit23 d_unit22 d_unit21 d_unit20 d_unit19 d_unit18 d_unit17 d_unit16 d_unit15 d_unit14
+ d_unit13 d_unit12 d_unit11 d_unit10 d_unit9 d_unit8 d_unit7 d_unit6 d_unit5 d_unit4 d_unit3
+ d_unit2 d_unit1 d_unit0 d_replica4 d_replica3 d_replica2 d_replica1 d_replica0
+ d_pen d_prstn d_fast d_jcode23 d_jcode22 d_jcode21 d_jcode20 d_jcode19 d_jcode18 d_jcode17
+ d_jcode16 d_jcode15 d_jcode14 d_jcode13 d_jcode12 d_jcode11 d_jcode10 d_jcode9 d_jcode8 d_jcode7
+ d_jcode6 d_jcode5 d_jcode4 d_jcode3 d_jcode2 d_jcode1 d_jcode0 d_var23 d_var22 d_var21 d_var20
+ d_var19 d_var18 d_var17 d_var16 d_var15 d_var14 d_var13 d_var12 d_var11 d_var10 d_var9 d_var8
+ d_var7 d_var6 d_var5 d_var4 d_var3 d_var2 d_var1 d_var0 d_valid d_acc21 d_acc20 d_acc19 d_acc18
+ d_acc17 d_acc16 d_acc15 d_acc14 d_acc13 d_acc12 d_acc11 d_acc10 d_acc9 d_acc8 d_acc7 d_acc6 d_acc5
+ d_acc4 d_acc3 d_acc2 d_acc1 d_acc0] loop_logic

* the default output delay of d_cosim is 1 ns, a quarter of the reference period
.model loop_logic d_cosim simulation="ivlng" sim_args=["loop_logic.vvp"] delay=50p

* only the loop's own signals are bridged, the estimator outputs stay digital
aout [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_pen d_prstn
+ d_fast] [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 pen prstn fast] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

* 2 fF stands for the gates of the DAC and pump switches
ccode9 code9 0 2f
ccode8 code8 0 2f
ccode7 code7 0 2f
ccode6 code6 0 2f
ccode5 code5 0 2f
ccode4 code4 0 2f
ccode3 code3 0 2f
ccode2 code2 0 2f
ccode1 code1 0 2f
ccode0 code0 0 2f
cpen pen 0 2f
cprstn prstn 0 2f
cfast fast 0 2f

.control
cd $NELQA_COSIM_DIR
tran 1.999p 600n 0 1.999p

* code as a number
let code_value = 0 * v(vdd)
foreach bit 9 8 7 6 5 4 3 2 1 0
  let code_value = 2 * code_value + v(code$bit) / v(vdd)
end

* release of the hold, expected at the falling edge after the 8th rising edge after reset,
* 39.01 ns plus 60 ps
meas tran pen_rise when v(pen)=0.35 rise=1
meas tran prstn_rise when v(prstn)=0.35 rise=1
meas tran fast_fall when v(fast)=0.35 fall=1

* acc climbs 10 steps of 1/8 LSB and falls 6 in every 16 cycles from the edge at 41.01 ns,
* and code follows acc/4096 from the same edge
meas tran code_at_39n find code_value at=39n
meas tran code_at_203n find code_value at=203n
meas tran code_at_399n find code_value at=399n
meas tran code_mean_early avg code_value from=83n to=211n
meas tran code_mean_late avg code_value from=211n to=339n
let code_rise = code_mean_late - code_mean_early
print code_rise

* windows of 32 samples end at 169, 297 and 425 ns; the first gives valid 95 cycles later (549.07 ns),
* after its arithmetic a bit a cycle, and the next two end while it is worked and give none. Each
* segment holds 20 positive signs of 32 and reads variance 19 (0x000013) and j_code 664 (0x000298)
* at pump code 0 and k = -3.
eprint d_valid
eprint d_var23 d_var22 d_var21 d_var20 d_var19 d_var18 d_var17 d_var16 d_var15 d_var14 d_var13
+ d_var12 d_var11 d_var10 d_var9 d_var8 d_var7 d_var6 d_var5 d_var4 d_var3 d_var2 d_var1 d_var0
eprint d_jcode23 d_jcode22 d_jcode21 d_jcode20 d_jcode19 d_jcode18 d_jcode17 d_jcode16 d_jcode15
+ d_jcode14 d_jcode13 d_jcode12 d_jcode11 d_jcode10 d_jcode9 d_jcode8 d_jcode7 d_jcode6 d_jcode5
+ d_jcode4 d_jcode3 d_jcode2 d_jcode1 d_jcode0
.endc
.end
