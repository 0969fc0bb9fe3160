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

Range and drift at the corners
   The first-cut ring, DAC and bias missed both ends of the range on the ring deck with the real
   loads (eight phase_buf into 30 fF, div_buf and its three dummies, presc23, cpump on vctl), run
   by hand at a maximum step of 1.999 ps (1.499 ps at ff, see below):

   .. list-table::
      :header-rows: 1

      * - Corner, temperature
        - Band 0, code 1023
        - Band 15, code 0
        - Ictl at code 512 (DC)
      * - tt, 25 °C
        - 5.201 GHz
        - 2.072 GHz
        - 1.48 mA
      * - ss, -20 °C
        - 3.865 GHz
        -
        - 1.04 mA
      * - ss, 105 °C
        - 4.237 GHz
        -
        - 1.36 mA
      * - ff, -20 °C
        - 6.177 GHz
        - 2.732 GHz
        - 1.67 mA
      * - ff, 105 °C
        - 6.996 GHz
        - 3.383 GHz
        - 2.35 mA

   Ictl at a fixed code rose 37%, 31% and 41% from -20 to 105 °C at tt, ss and ff (DC sweep of
   bias and idac into the ring's diode), and 8%, 13% and 7% from 0.665 to 0.735 V. At a fixed
   current the ring itself moves little with temperature (about +1% at band 15, about -5% at
   band 0 and code 1023, from these runs through γ), so the bias law sets the drift. At each
   corner's own temperature the corners sat inside the band set (ss 105 °C top 4.24 GHz, ff -20 °C
   bottom 2.73 GHz), which shows that the resistor spread is not what breaks the range.

Route chosen for range and drift
   Three routes were compared on these numbers.

   * A wider DAC alone would have to hold the whole drift at a fixed code (about 17% in frequency
     over the temperature range) plus the search's landing spread and 1%, so about +42% and -32%
     of Ictl, a span near 74% and Ceq near 1400. Rejected.
   * A capacitor switched at fref in place of the resistor removes the resistor spread and tracks
     the bank, but needs clk_ref as a new bias port and 250 MHz switching next to nbias, and the
     corners' own temperatures already fit. Not taken.
   * A bias whose current is nearly flat over temperature, with the DAC widened to cover what
     remains. Taken. A threshold-referenced loop (the gate voltage of a weakly inverted NMOS held
     across a resistor, about -17% over the range) is mixed with the beta multiplier (about +37%)
     in the ratio 5:3 at the reference diode. DC sweeps of bias and DAC at code 512 give +3.3%,
     +2.2% and +4.3% from -20 to 105 °C at tt, ss and ff, slightly rising to offset the ring's own
     loss at the fast bands. The DAC span is 47% of the current at code 512 (Ceq about 2180), and
     the ports stay as they were.

   With this bias and DAC and the first-cut ring, the ss top was 4.361 and 4.165 GHz at -20 and
   105 °C and the ff bottom 2.606 and 2.739 GHz. The top at ss and 105 °C is limited by γ, which
   falls to about 0.50 there between codes 512 and 1023. A diode and header 1.5 times wider lift it
   to 4.300 GHz.

Threshold-referenced loop without an operating point
   The first falling-share loop had an lvt follower and 4-fin PMOS mirrors. At -20 °C and 0.665 V
   the operating point failed (gate stepping, source stepping and the transient op all stopped),
   and at tt its follower sat in triode with ctat_d 5 mV above ctat_x, so its current rose 20% over
   the supply range. An slvt follower of 16 fins and 48-fin mirrors leave 0.1 V across the follower
   and 1.6 mV of movement at ctat_x from 0.665 to 0.735 V.

Supply rejection of the bias
   Ictl rises about 7% from 0.665 to 0.735 V with the new bias (8% with the first cut). The beta
   multiplier's own current moves 4.6% and the DAC about 2.4% as vctl follows the supply. Longer
   devices (PMOS up to 1 µm, NMOS up to 500 nm) gained under 1%, and there is no headroom for
   cascodes at 0.665 V, so the drift margin carries the rest (about +6% in frequency at ss from 0.665
   to 0.735 V).

Transient stopped at ff and -20 °C
   With the real loads, every oscillator deck at ff and -20 °C stopped with "timestep too small"
   at a maximum step of 1.999 ps (1.997, 1.99 and 1.95 ps as well), naming whichever node comes first
   in the list. The trigger is the unloaded dummy inverter inside phase_buf and div_buf (0.15 fF on
   its output) switching within one step; 1 fF on that node, or wscale = 2, removes it in a short
   deck. Those blocks are not the ring's, so the ring bench runs such a deck again at a maximum step
   of 1.499 ps and says so in its output.

Start runs at long steps
   A start from the bias ramp takes 20 to 40 ns because the bias charges the 3 pF filter with 44 µA.
   At 1.999 ps that is about 4 CPU minutes a start. At 4.999, 9.999, 19.99 and 49.99 ps every run
   stopped with "timestep too small" as soon as the ring began to swing and the buffers' latches
   flipped within a step, with or without 1 fF on the buffers' inner nodes and with smaller chgtol.
   The ramp now runs at 99.99 ps only while the ring is at rest, up to the point where a pair of
   phases first parts by 20 mV, and goes on from that state at 1.999 ps.

DAC deck operating points
   With bias, DAC, the ring's diode and the idle pump in one deck, the operating points at reltol
   1e-7 and 1e-5 failed at random codes and left NaN for the codes after them, and the idle pump
   alone made most of them fail. The DAC deck now solves at reltol 1e-4 with the pump's own mirror
   diode on irep (0.15 LSB), and the pump's β comes from a second deck with the pump enabled.

Ring bench settings disturbed by a rising code
   With band and code stepped in one run and half a period of settling, repeated runs disagreed by up
   to 0.3% and the drift across bands was ragged. A run with ten periods a setting showed why: after a
   band step or a fall of the code the period is within 0.01% half a period later, but after code 0
   to 1023 it is 0.24% short and recovers over about eight periods, because the switched lsb units
   kick lsb_gate, whose diode needs about 1.6 ns to restore it. The bench now orders the settings
   from code 1023 down and gives the first setting 2.5 periods to leave its initial state. The kick
   grows with the number of units switched; it was not measured for the one-lsb steps of the loop.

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
