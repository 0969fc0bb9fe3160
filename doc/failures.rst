Design failures
===============

Each failure met while designing a block, with its cause and the fix taken. Runs are schematic
(transistor) runs at tt with no mismatch unless a note says otherwise.

phase_buf and div_buf
---------------------

Duty moved with the input common mode
   Skewed input inverters with cross-coupling gave 48.6 to 53.4% duty as the pair moved from
   0 to 0.4 V up to 0.05 to 0.6 V, because the crossing level followed the inverters' threshold.
   A level-shifter input stage with cross-coupled PMOS held 50.7 to 51.6%.

Delay mismatch sigma of 0.39 ps in the first level shifter
   One 40-fin NMOS alone set each edge (0.27 ps), and the small latch and driver added about
   0.25 ps, against 0.3 ps a phase. 16-fin input PMOS now share every edge and the latch and driver
   are larger, for a sensitivity sum of 0.21 ps.

Duty fell to 48.6% on a 0 to 0.4 V input
   With 21 nm input PMOS, 0.4 V on the gate left them partly on against the input NMOS. A 42 nm
   length on the input and cross-coupled PMOS gave 49.3%, and a 34:26 output stage centred the duty
   (49.6% at worst over the stand-in cases).

ring, idac and bias
-------------------

Common-mode latch of the ring
   With cross-pair pull-downs of 0.125 to 0.42 of the main pull-up, the ring held a static state
   with even phases low and odd phases high, because the common-mode loop of four stages does not
   invert. A cross-pair pull-down of 0.6 of the main pull-up escapes the latched start.

γ below the plan
   The ring alone gives γ of about 0.67 and the header mirror compresses it to 0.60 at 4 GHz
   (0.55 at the fastest band), against about 0.7 in the plan. Larger inverters or a longer header
   reached only 0.63 and 0.61. With the planned 18% DAC span the fastest bands would overlap by
   about 1%, so the span was widened to 22.8% of Ictl (0.33 µA a code). Ceq is therefore about
   4500, and β for gp = 0.2 about 0.33.

Bias filter slew
   With 200 kΩ and 1.5 pF, the 45 µA reference took about 15 ns to charge the filter and Ictl was
   still 32% low at 20 ns. 1 MΩ and 0.3 pF keep the corner (0.53 MHz) and settle to 0.1% in about
   12 ns with the bypass.

Temperature-compensated bias core dropped
   A variant with a resistor across the narrow device carried its reference through the start-up
   kick, and at -20 °C had no operating point. The plain beta multiplier stays.

DAC carry steps
   Long (500 nm) LSB devices ran at gm/ID 17, and at 2 µm the step at the carry into bit 5 grew to
   3.3 LSB. A 30-unit diode for the scaled-down branch brings the carry steps to 1.4 to 2.1 LSB.

DAC bench tolerance
   The default reltol left about 1 µA (3 LSB) of error and a false flat step at the carry from 255
   to 256. The DAC deck solves at reltol 1e-7.

Start-up sense trip
   The bias start-up's sense inverter tripped at 0.42 V, only 70 mV above its gate in operation. A
   2 µm weak side raises the trip to 0.49 V.

presc23 and swallow
-------------------

Operating point failed
   The outputs of the TSPC flip-flops float at DC, so the operating point stopped with "timestep
   too small". Every deck that holds the divider sets ``.option rshunt=1e9``.

Output high level sagged to 0.52 V
   The inner node of the output NMOS stack shared charge with the output at the falling clock
   edge, just as the next stage sampled. The clock transistor now sits next to the output, so the
   sharing happens at the rising edge only, and the outputs hold 0.69 V.

Cut cycle when s changed close to the latch closing
   A step of s 7 to 8 ps before the s latch closed gave a period of 15, because the plain pass-gate
   latch held an in-between level that the states read differently. A weak keeper on each latch
   node removes it, and a search around the closing edge shows only periods of 12 and 16.

ref_rx, pfd, cpump and bbpd
---------------------------

bbpd decision depended on the previous decision
   The NAND latch loaded the strong-arm outputs differently in each state, so the offset jumped
   between -0.27 and +0.88 ps with the time step. Inverters now sit between the strong-arm and a
   NOR latch, and the bench presets the latch both ways and finds equal flip points.

bbpd first cut had a -6.8 ps offset
   The strong-arm samples about 5 ps after the clock crossing, and the clock path was heavier than
   the data path. The data path's driver and load now match the clock's, with 8 + 8 fins of dummy
   gate on the first ref node, for +0.07 ps at tt.

Pump UP current drifted with vctl
   The sinks were biased from an NMOS diode at 0.32 V while they sat at vctl less the switch drop,
   so UP/DN went from 0.87 to 1.12 over vctl of 0.21 to 0.35 V. A replica branch held at vctl by a
   small amplifier now biases the sinks.

Pump sink starved at low vctl
   At ss, or at vctl of 0.21 V, UP/DN fell to 0.88. Half the current density (twice the fins) and
   switches of 96 and 120 fins bring it to 0.937 at ss.

PFD minimum pulse differed by sign
   31.8 ps when fb led and 34.5 ps when ref led, from the stack order of the reset NAND. Two
   mirrored stacks give 33.4 ps both ways.

Pump charge with the detectors aligned
   The DN switch's source sits at vctl, so it turned on later and off earlier than the UP switch,
   for -2.2 fC a cycle. Half-size dummy switches made it worse (-4.0 fC). A stronger pull-up in the
   DN driver brings it to +0.38 fC.

Transient stopped at a source corner
   With a maximum step of exactly 1 ps, runs stopped with "timestep too small" (1.25e-24 s) at the
   stop time or at a corner of a pulse source. Options such as minbreak, delmin and abstol did not
   help. The benches use a maximum step of 0.999 ps.

Operating point failed at ss with load dummies
   The bbpd's gate-load dummies had drain, source and bulk on one rail. ngspice reported a singular
   matrix at their internal drain nodes at every corner, and in the whole loop deck at ss dynamic
   gmin, true gmin and source stepping all failed. The dummies are now wired as inverters into a
   node of their own with its wire load, which keeps their gate load and gives every node a defined
   operating point. A bbpd deck with clock and data pulses now reaches its operating point at tt, ss
   and ff with no singular node; the change of the decision offset is measured by the detector
   bench.

Loop bench
----------

Bias filter leakage moved the ring
   In the first all-transistor loop run the ring ran 0.86% faster than on the ring bench at the same
   code. The bias filter's bypass was on during the hold, and with 1 MΩ in the filter the gate
   leakage of the DAC mirrors dropped about 2 mV, so Ictl changed by 1.4% when the bypass opened.
   The filter is now 100 kΩ and 3 pF (the same 0.53 MHz corner), which leaves 0.085% between bypass
   on and off, and the loop bench starts after the bias wait with the bypass open, as the sequencer
   will leave it.

Loop runs stopped at a reference edge
   The bring-up run with behavioural detectors and the transistor oscillator and divider stopped
   with "timestep too small" (1.25e-24 s) at a falling reference edge, with and without the logic.
   It is the same fault as in the detector benches, from a maximum step of exactly 1 ps meeting the
   source's breakpoints. With 0.999 ps the run completes and locks.

jitter_meter
------------

Variance shift wrapped
   The sum of the window and segment exponents was formed in 4 bits, so 11 + 11 wrapped to 6 and a
   one-segment ramp read 4096 times too high. Both are widened to 5 bits before the addition. The
   ramp case of the Icarus test caught it.

J always read 0
   In ``k + 5'sd28`` the literal does not fit in 5 signed bits and reads -4, so the normalising
   shift was wrong. The shift is now formed in 7 bits. The j_code checks of the Icarus test caught it.

Settings changed in mid-window
   A change of the window, segment, k or pump code while enabled could leave a short segment with a
   negative L·S2 - S1² and a J at a k the window never ran at. This was found by reading the code,
   not by a failing run. The meter now takes its settings while enable is low and holds them while
   it is high, and the Icarus test has a case for it.

Trend square too large to synthesise
   The first version with slope removal squared the full 50-bit trend term C in a 102-bit product,
   and a generic Yosys synthesis of the logic stopped in ABC after 15 minutes. C is now squared on its
   leading 24 bits, a relative error of 2^-23 at most, and the synthesis ends in about 80 s.

logic
-----

σe estimate read 25 to 36% high
   With τc taken from the closed form of the sign correlation under the proportional path alone, the
   first trim window read σe 27% above the plant's in the first cocotb run, and a per-cycle Python
   run of the plant and integral path gave 1.14 to 1.36 times the truth over k = −9 to −5. The
   integral path and the retimed decision add correlation that the closed form leaves out. τc is now
   measured by the table generator on the loop's equations run per cycle.

Background estimate drove the trim to a clipped setting
   In the temperature-ramp case the background window read σe 31% below the first window, so the
   trim followed it to pump code 0, k = −10 with trim_at_limit set. σe at the trimmed setting (ζ about
   2) is lower than the proportional path alone predicts, while the first window at k = −5 is higher,
   and σe had been referred between codes as if the proportional path alone set it. The generator
   now measures σe over the period jitter at both operating points, with τc for each, and the trim
   refers every estimate through the one that matches its window. The background estimate then held
   within 25% and the setting was kept.

Ratio change from 16 to 12 did not relock
   The walk counted at the code held from the old lock (304, below mid-code), stopped at band 7 and
   then loaded mid-code, which put the ring 8% above the target. The proportional path could not hold
   that without slipping, the slips geared k down to −5 within a hundred cycles, and the loop had not
   settled after 3000 cycles. The walk now counts at mid-code at every band: the reload comes on
   entering the walk where it moves toward the target, and otherwise with the first band step, or the
   second when the code sits more than a band step from mid-code, so every move still goes toward the
   target. All 20 ratio pairs then relocked within 515 cycles.

Loop model
----------

Ring transients stopped at ff
   Every ring deck at ff (bias, DAC, ring and its real loads) stopped with 'Timestep too small' at
   xbias.enable_n, a static node, within the first 0.1 to 5 ns, with or without the running .ic, with
   gear, without KLU and with rshunt of 1e8. reltol of 1e-4 alone ran a short deck but not the
   sweep of the slow bands. The fit now runs a deck again with reltol 1e-4 and then with chgtol
   1e-16 as well, which runs at ff at about twice the time points, so the fit takes 7 to 8 CPU
   minutes there against 2.2 to 2.7 at tt and ss.

Pump operating points failed
   An operating point of the DAC, the ring's front end and the pump, solved from scratch, failed at
   pump codes 4 to 7 with UP swept from 0, and at codes that changed from run to run with both
   switches held first; each failure cost about 30 CPU seconds of gmin and source stepping. β is now
   taken from 100 ps UP and DN pulses at every pump code in one transient, with the pump's output
   current metered, which also gives the pulsed β that the loop sees.

Band frequency depends on the band before it
   Band 8 at mid-code ran 3.006 GHz when reached from band 3 and 2.990 GHz when reached from band 7
   in the same kind of deck, and the difference stayed over 2.5 periods. The bank capacitors of the
   bands that are off float behind their switches, so their charge depends on the band history. The
   fit measures every band after the one below it and carries about 0.4% of uncertainty from this.

Trim at its limit on the fitted loop
   With the plant fitted at tt, ss and ff, every first trim ended at pump code 7 with trim_at_limit
   set and a self-measured σe 1.5 to 5 times the plant's, in the model and in the cocotb bench. The
   trim's tables assume Ceq = 2200, and the DAC of this revision gives 4300 to 5200. With tables
   generated for the fitted γ = 0.592 and Ceq = 4683 (not committed) the model's trim at tt cleared
   trim_at_limit and read σe within 20% of the plant's, but it then chose pump codes 0, 1 and 5 at
   ratios 12, 14 and 16, where the bandwidth is 5.55, 5.88 and 7.31 MHz. The tables stay as they are
   until the DAC's span is final, and the row logic_bench is open.

Bandwidth under 6 MHz at the lowest pump codes
   The fitted β at pump code 0 is 0.22 (pulsed, 0.233 planned) and γ at the lock code 0.59 at tt
   and 0.48 at ss, so gp at pump code 0 is 0.12 and 0.10 and the sampled loop gives 5.6 and 4.7 MHz.
   At ff (γ = 0.66) every pump code lies inside 6 to 14 MHz. The pump's codes would need β from
   about 0.25 at tt, and more at ss; the row bandwidth is open.

Cold start and relock at ss
   At ss γ is 0.48 and the band step about 8.7%, so the DAC's ±11% of Ictl moves the ring by only
   about ±5%. In 4 of 32 cold starts the search picked a band whose reach falls short of the target,
   the accumulator sat at a DAC end and a loss of lock started the search again, and the change from
   ratio 14 to 15 ended the same way. The range redesign with its wider DAC addresses this; the rows
   cold_start and relock are open.
