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

Timestep too small at ff and -20 °C
   The phases bench stopped 342 ps into its first run at ff. The dummy inverter on latchn drove
   only its wire, so its output switched in about 2 ps and the step control collapsed. A capacitor
   equal to the output stage's gate charge (2.5 fC at tt, 3.6 fF) now loads it, which also gives
   latchn the Miller load that latchp sees. div_buf's dummy takes 1.1 fF for the same reason.

Phases and glitch benches
-------------------------

Restarted runs drifted
   Runs that restarted with ``uic`` from the last state of the run before moved the ring by 0.15
   to 0.5% each time. The devices' internal nodes start at zero, the bias core takes a kick in the
   first step, and the 3 pF bias filter and the DAC's long-channel LSB gate keep it for hundreds of
   nanoseconds. Every run now solves its own operating point, with the nets that swung by more than
   0.1 V in the run before held through it.

Operating point under mismatch
   With some seeds the operating point fell through dynamic and true gmin stepping to source
   stepping, about 4000 iterations or half of a seed's run. Twenty gmin steps
   (``gminsteps=20``) find it in 120 to 220 iterations.

Operating point lost at ff and -20 °C
   At ff some seeds' operating points failed outright, with every node at NaN after source
   stepping, once with all moving nets held and once with the ring in its running state. Holding
   only the eight phases finds most of them. Where it does not, the bench tries ngspice's own
   gmin stepping, then the other two starts, and only an operating point that fails every way
   stops the run.

Seeds off the target frequency
   Mismatch in the bias moves the DAC current by up to 40%, and the first seed runs at the tuned
   band and code ran up to 14% off the target. Each seed's DAC current is now read from a bias
   and DAC deck of its own (the same threshold draws, since both blocks come first in either
   deck), the band and code are chosen for that current from the tuned run's gain, and a second
   run follows where the ring still misses the target by more than 1%.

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

Bias current spread under mismatch
   In the phases bench the DAC current at a fixed code ranged from 0.62 to 1.41 times its nominal
   value over the 16 seeds at tt (0.53 to 1.60 at ff), because the beta multiplier's 4-fin narrow
   device and 4-fin reference diode carry 7.5 mV of threshold sigma each. The band set cannot
   absorb that. At tt seed 15 reaches only 3.945 GHz at band 0 and full code, at ss seeds 7, 13 and
   15 reach 3.90, 3.92 and 3.76 GHz, and at ff five seeds run at 3.03 to 3.70 GHz at band 15 and
   code 0, so the phases rows are not measured at 4.0 GHz at tt and ss, nor at 3.0 GHz at ff. Not
   fixed: the cure is a bias whose current does not hang on a few small devices.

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

Ring bench CPU
   With its 16 seeds of starts the ring bench took 23.55 CPU minutes at ff and 105 °C, and a run by
   hand at tt and -20 °C with one seed took 6.72 (about 33 with 16 seeds, at about 1.7 a seed).
   signoff runs it at three corners, two temperatures and two wire loads, against about 180 CPU
   minutes for every bench of CI together. Three things made it slow. Every start ran a fixed 2 ns,
   and a start that had not passed its check ran again from zero for 5 ns (the ramp at tt always
   did). The operating point of every static start went through gmin stepping, about 700 Newton
   iterations or 3.7 s. The run at doubled wire load repeated the hold runs and the pump's β, which
   no row at that load reads.

   The start decks now leave out the prescaler and the idle pump, keeping the pump's mirror diode on
   irep (381 devices instead of 457), since neither can bear on whether the ring starts. A start
   run counts, every 50 ps, the times each pair (ph k, ph k+4) has crossed zero and ±50 mV each way,
   and stops at the counts where its check first passed on the start runs kept from the fixed-length
   bench: four passes of 50 mV and five crossings for a static start, two and two for the ramp. The
   check itself is unchanged and is judged on what was run. A start that fails it there runs again
   to six passes and seven crossings (three and three for the ramp), and then to the full 5 ns.
   The first seed's operating point
   of each static state is given to the other seeds as a nodeset, which only guides the solver (44
   iterations instead of about 300 on the reduced deck, the same solution within 20 µV). At wire
   load 2 the bench prints the band figures and says what it left out. The settings and hold
   decks are unchanged.

   .. list-table:: tt, runs by hand on one core (16 seeds where starts ran)
      :header-rows: 1

      * - Run
        - CPU minutes
        - cover_low_ghz
        - cover_high_ghz
        - overlap_min_pct
        - drift_margin_pct
        - starts_from_rest
      * - -20 °C, before, 1 seed
        - 6.72
        - 2.1699
        - 5.5658
        - 26.277
        - 5.870
        - 1
      * - -20 °C, after, 16 seeds
        - 16.34
        - 2.1699
        - 5.5658
        - 26.277
        - 5.870
        - 1 (every seed)
      * - 105 °C, before, 1 seed
        - 6.71
        - 2.2758
        - 5.4008
        - 20.353
        - 3.528
        - 1
      * - 105 °C, after, 16 seeds
        - 13.83
        - 2.2758
        - 5.4008
        - 20.353
        - 3.528
        - 1 (every seed)
      * - -20 °C, wire load 2, after
        - 3.21
        - 2.1688
        - 5.5523
        - 26.302
        - not run
        - not run

   The band and drift figures are the same to the last digit, because their decks did not change and
   ngspice repeats a deck exactly, so the run-to-run spread of the same deck is zero. The CPU of those
   unchanged decks moved from 4.9 to 5.3 minutes between the two runs at -20 °C, which is the shared
   machine's load. Of the 16.34 minutes at -20 °C, the tuning runs took 3.5, the hold runs 1.7, the
   ramps 5.0 (about 2.6 ns at 1.999 ps each after the ring parts, because the first cycles are slow
   while the bias still rises) and the static starts 5.9 (about 1.2 ns each). At 105 °C the same
   parts took 2.8, 1.9, 3.9 and 5.0 minutes. The goal of about 6 CPU minutes for a run with starts is
   not reached, since the 48 start runs alone take 7 to 11. The run at wire load 2 meets its goal of
   about 3.

   The bench after the change, run by hand on one core at every corner with 16 seeds (ff at -20 °C with
   signoff's netlist, since the pump's deck has no operating point with the netlist of spice/ in file
   order), met every row:

   .. list-table::
      :header-rows: 1

      * - Corner, temperature
        - CPU minutes
        - cover_low_ghz
        - cover_high_ghz
        - overlap_min_pct
        - drift_margin_pct
        - starts_from_rest
      * - tt, -20 °C
        - 16.34
        - 2.1699
        - 5.5658
        - 26.277
        - 5.870
        - 1 at 16 seeds
      * - tt, 105 °C
        - 13.83
        - 2.2758
        - 5.4008
        - 20.353
        - 3.528
        - 1 at 16 seeds
      * - ss, -20 °C
        - 13.54
        - 2.0854
        - 4.4586
        - 22.916
        - 4.174
        - 1 at 16 seeds
      * - ss, 105 °C
        - 15.11
        - 2.2936
        - 4.2883
        - 17.231
        - 3.401
        - 1 at 16 seeds
      * - ff, -20 °C
        - 16.6 (two runs)
        - 2.6287
        - 5.5823
        - 30.185
        - 6.291
        - 1 at 16 seeds
      * - ff, 105 °C
        - 10.21
        - 2.7732
        - 5.2629
        - 24.595
        - 3.599
        - 1 at 16 seeds

   The ff run at 105 °C gives the same figures as the run that took 23.55 minutes. At ss and 105 °C two
   static starts (seeds 7 and 10, even high) crossed zero once or twice while leaving the static state,
   failed the check at the first counts and were run again to the full 5 ns, which cost about 2 minutes.
   Those runs now go to the second counts first. The ss runs and the tt runs were made before that
   change and the ff runs after it.

   At ff and -20 °C a static start stopped with "timestep too small" at 1.999 ps, and the first count
   loop then resumed the stopped transient without end. The loop now ends when the time has not moved
   since its last check, so the error reaches the log and the start runs again at 1.499 ps. The starts
   at ff and -20 °C were then run on their own (11.36 minutes, every static start at 1.499 ps after
   the stop at 1.999 ps), and the figures come from the first run (5.2 minutes up to the starts). The same
   corner by hand with the netlist in file order and with signoff's netlist gave cover_low_ghz 2.6286
   and 2.6287, cover_high_ghz 5.5818 and 5.5823 and overlap_min_pct 30.172 and 30.185, which is the
   spread of equal decks whose devices are listed in another order.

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

Divider deck had no operating point with the clock pair equal
   The divider bench replays the ring's measured (ph0, ph4) waveform into div_buf. Started at the
   pair's crossing, the operating point failed with "Transient op failed" at div_buf's input, since
   its cross-coupled input stage has no stable state with equal inputs. The replay now starts a
   quarter period before the upward crossing, with the pair apart and the clock low.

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

bbpd offset moved with the inverter dummies
   With its delay dummies wired as inverters, refb carried their Miller load as well, and the
   decision flipped with fb lagging by +1.3 ps at tt and +1.6 ps at ss and ff (detector bench, no
   mismatch). Dummies of 6 + 6 fins in place of 8 + 8 bring the flip point to -0.2, -0.3 and
   +0.2 ps at tt, ss and ff.

Pump balance point far from the bang-bang flip
   On the ring's own diode, header and DAC, vctl sits at 0.34 V (ss), 0.375 V (tt) and 0.41 V (ff)
   rather than the 0.27 V of the earlier stand-in, so the DN switch, whose source is at vctl, turned
   on even later than the UP switch. With the detector inputs aligned the pump sank a net 1.5 fC at
   tt, and its charge balanced with fb leading by 3.6 ps (ff) to 5.7 ps (ss), 5 to 7 ps from the
   bang-bang flip. A 3-fin pull-up and a 7-fin pull-down in the UP driver, in place of 6 and 6,
   turn the UP switch on later and off earlier. The charge with aligned inputs is now 0.29, 0.45 and
   0.17 fC at tt, ss and ff, and the balance point lies 1.0, 1.7 and 0.3 ps from the flip point.

PFD minimum pulse outside 30 to 40 ps
   The detector bench gives 33.7 ps at tt, 44.9 ps at ss and 26.6 ps at ff. The reset delay is a
   chain of gates, whose delay changes by a factor of about 1.7 from ff to ss, so no sizing keeps it
   inside a window of ±14%. It is left as it is, since the pump's UP and DN charge agree within
   6.3% for pulses of 5 to 100 ps at all three corners, which is what the minimum pulse protects.

Ring deck stopped at ff
   The ring with its real loads, started from a running state, stopped with "timestep too small"
   at ff with a maximum step of 1.999 ps (1.799 and 1.899 ps too), the trouble node being the bias's
   enable inverter. Options of tolerance, gear integration and iteration limits did not help. The
   deck runs at 1.499 and 0.999 ps, and the detector and divider benches run it at 0.999 ps.

Static phase error with doubled wire loads
   The stretch row spe_detector_w2 is missed at tt. With wscale = 2 the worst seed reads 7.35 ps
   against 5, the bang-bang decision flips with fb leading by 2.6 ps, the pump's balance point lies
   3.3 ps from the flip point, and the PFD's minimum pulse grows from 33.7 to 44.1 ps (signoff sim,
   tt, 16 seeds). The bbpd's data path is delayed by fixed dummies to meet the latch's aperture, and
   the added wire load moves the two apart, but which nodes carry most of the shift was not isolated
   by a run. It is not fixed, since the row is a stretch row.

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

Settle run too slow at the lowest pump code
   The first settle run at tt (pump code 0, behavioural ring and divider, 120 cycles) stayed
   outside 10 ps until cycle 100, so it held 20 cycles and read locked = 0; the model from the same
   start settled after 83. At k = +2 the accumulator overshoots the lock code by about the 0.5%
   start offset, and halving the step at each sign change waits for phase zero crossings 20 to 25
   cycles apart. The integral path also had two cycles of loop delay, because the ΣΔ took the
   accumulator before its update. The ΣΔ now takes the updated accumulator (one cycle of delay, as
   planned), and both runs use pump code 7, which brings the model's settling to 39 cycles at tt
   and 53 at ss. The run lasts the model's settling at the corner plus 40 cycles, after an 80-cycle
   run at ss settled after 50 and held only 30.

Jitter estimator gave no window in the settle run
   The estimator started only when k reached -5, which the model puts about 110 cycles into the
   run, after the run had ended. It now starts 24 cycles before the end at the latest, and the
   gearing stops then so that its window holds one k.

Jitter estimator gave no window again after the logic's merge
   The reworked estimator raises every window to at least 64 cycles, so the settle run's 16-cycle
   windows over its last 24 cycles completed none, and the Icarus test of loop_logic failed. The
   floor is now the estimator's parameter MIN_WINDOW_LOG2, 6 in the product and 4 in loop_logic.
   loop_logic also fed the estimator's sign input with bb on the rising edge, where the decision can
   change at lock (found by reading the code, not by a failing run), and now feeds it the decision
   retimed on the falling edge, as nelqa_logic does.

Model's proportional kick short by 7%
   The model first let a lagging fb edge speed up while UP ran, as if the pump's current reached
   the ring at once, which gave gp 0.168 against 0.182 fitted to the transistor runs at tt. The
   charge reaches the ring through vctl over tens of picoseconds, after the pulse has ended, so the
   kick is now the whole pulse's charge (gp 0.180 in the model).

Phase edges counted in the wrong reference period
   Counting fb edges between successive reference edges read 0 and then 2 where the settled error
   crossed zero, which failed the lock check of a locked run. Edges are now counted within half a
   period either side of each reference edge.

Whole loop deck has no operating point at ss (open)
   The probe deck (every block on transistors, pump held off) fails its operating point at ss:
   gmin stepping, source stepping and the transient operating point all fail, with singular
   matrices reported at the ring's rail and bank nodes and at the thermal nodes of DAC switches.
   Leaving out any one group of blocks (detectors, divider, or phase buffers) lets it converge. Three
   attempts were made. A shunt of 100 MΩ at every node in place of 1 GΩ converges, but it moves the
   lock code at tt from 570.7 to 625.9 and the pump's idle current, so the settle run at tt then
   locked 17.5 codes above the model's lock code and ended 11 to 13 ps late, and it was dropped.
   Node sets from the 100 MΩ solution did not let the 1 GΩ deck converge, nor did a larger gmin,
   more gmin and source steps, a transient operating point, or a .ic scaled to the supply. The
   transistor runs at ss therefore cannot run, and the bench stops there after its settle run.

Ring deck stops at ff (open)
   At ff (-20 °C, 0.735 V) every ring run of the fit stops within 60 ps of its start with "timestep
   too small", ngspice naming the bias's node enable_n, at bands 0, 7 and 15 alike, with and without
   the running-state .ic and with either solver. The same deck runs at maximum steps of 0.999, 1.499
   and 1.799 ps and stops at 1.899, 1.999 and 2.199 ps. The project's benches run at 1.999 ps, so
   the loop bench cannot fit, and so cannot run, at ff. No step was changed for one corner.

Pump operating point failed at ss
   With UP held, a fresh operating point of the pump on the ring's diode failed at ss. UP and DN
   are now raised by DC sweeps from the idle operating point.

DAC sweep slowed by gmin stepping
   A DC sweep of the DAC code with the pump on vctl failed, because the pump's switch nodes have no
   operating point while it idles (singular matrix), and without the pump every code still needed
   gmin stepping, about 70 ms a code. The fit sweeps the DAC into the ring's diode and header with
   only the pump's diode on irep, over 257 codes around the expected lock code.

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

Noise
-----

Bias noise sets the jitter estimate
   The estimate (``python3 -m model.noise``, schematic) is 5.22 ps at tt, 3.59 ps at ss and
   6.87 ps at ff at the lowest pump code, against 4 ps. Bias and DAC give 97 to 99% of the
   variance, and nearly all of it is the bias block's own noise through the nbias filter. The
   filter resistor's thermal noise (100 kΩ) alone gives 3.5 ps of the 5.2 ps at tt, and the core's
   noise most of the rest, because the 0.53 MHz corner still passes them from 0.5 to 10 MHz, where
   the loop's high-pass lets oscillator noise through. The highest pump code gives 3.43 ps at tt,
   2.36 ps at ss and 4.61 ps at ff. A .noise of the vctl current at tt with the filter capacitor raised from
   3 pF to 15 pF and to 30 pF (a copy of the netlist in a run folder, not committed) brings bias,
   DAC and diode to 1.69 and 1.11 ps at the lowest pump code. The bias belongs to the ring, DAC and
   bias redesign and was not changed here, so the jitter row stays pending.

Kick run over budget and nonlinear in its first cut
   24 kicks of 4 fC, two periods apart, took 232 s of ngspice at tt. Positive and negative kicks
   gave sensitivities 27% of the rms apart, and a frequency drift of about 100 ppm over the run
   moved the fitted shifts. 20 kicks of 2 fC, 1.55 periods apart, with the swallow counter replaced
   by its gate load and a quadratic and cubic drift in the fit, took 89 s with a difference of 16%.
   The mean and rms of the sensitivity moved by under 10% between the two.

Timestep too small at ff with the phase buffers
   At ff (-20 °C, 0.735 V) the ring deck with its loads stopped with "timestep too small", blamed on
   vctl, at a 1.999 ps maximum step. It still stopped without the .ic, KLU, the pump or the
   prescaler, and with reltol, abstol, trtol, xmu, itl4, gmin or gear integration changed, and
   chgtol 1e-16 only moved the stop later. Without the eight phase_buf the run completes, and with
   them it completes at 1.499 ps and at 0.999 ps. The estimate repeats a run that stops this way at
   1.499 ps, then at 0.999 ps, and prints that it did. At ff this takes the corner to 4.25 CPU
   minutes against about 3.

Noise operating point of the whole oscillator deck
   .noise with the phases held on the whole oscillator deck needed 846 Newton iterations for its
   operating point, and true gmin stepping failed before source stepping succeeded. The held-phase
   deck now holds only the ring, DAC, bias and pump. The buffers' and divider's channel noise would
   reach the held phases only through gate-drain capacitance.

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

Python logic a cycle behind the RTL's DAC code
   After the ΣΔ of ``integral`` was moved to the accumulator's next value, model/logic.py still took
   the present one, so its code trailed the RTL's by a cycle, and the cocotb case start_up_tt found
   the two apart in 1142 cycles from cycle 359. The model now takes the next value, and the start-up
   and relock cases agree in every cycle.

Trim tables built on two cycles of integral delay
   The table generator's loop equations retimed each decision twice, as the integral path behaved
   before its ΣΔ was moved, which read τc 4 to 5% high in the first window and σe over the period
   jitter 4 to 6% high (found by reading the generator against the RTL). The generator now runs one
   cycle of delay, the tables were generated again, and their σe range moved from 1.45 to 2.18 ps to
   1.37 to 2.06 ps at the preset code.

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
