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

Bank nodes restarted at their DC level
   Every run's operating point held only the ring's phases, so each bank node behind an off band
   switch started at its DC level. It then pumped itself up through the switch whenever its phase
   swung below ground, by 0.18 V over five cycles at ss and 3.0 GHz, and the buffered spacing
   followed it down. Seed 4 at ss and 3.0 GHz read 1.03 ps in the bench's window, which began a
   cycle after the operating point, and 0.94 ps in a window three cycles later, still falling. The
   levels of these nodes are now held through the operating point, from each run into the next and
   from the tuned run into every seed's run. A node whose switch was on in the run before takes the
   mean of its phase's off nodes, which sit at about one level because every bank capacitor scales
   with its switch. Seed 4 then reads 0.93 ps from half a cycle on. At ss and ff the spacing and
   duty of seeds up to three bands from the tuned band move by at most 0.02 ps and 0.01% between a
   window from half a cycle and one from two or three cycles.

Operating point with the bank nodes held at ff
   At ff with doubled wire loads every seed's operating point with the bank nodes held failed in
   twenty gmin steps and source stepping, after 3200 to 3900 iterations, and then took about 900
   in ngspice's own gmin stepping, so the run cost 8.2 CPU minutes. The stepping that worked now
   leads every later run of the bench.

Gain taken over 16 codes
   The tuning took gamma from the tuned code and the nearest other point, 16 codes apart at tt and
   3.0 GHz, where the band's first run had started with its bank nodes unsettled. Gamma came out
   0.76 against 0.61, and four of the first eleven seeds needed a second run. Gamma now leaves out
   the band's first run where the search made a third, and otherwise takes the points farthest
   apart.

Slowest band's tuning run too short at ss
   With the shorter window the tuning run of the slowest band, sized for 0.6 of the target, held
   less than a period at ss, where that band runs at 1.62 GHz (0.41 of 4.0 GHz), and every ss run
   stopped (the ring made no whole period). The run is now sized for 0.35 of the target.

Target past the slowest band at mid-code
   At ff the slowest band runs at 3.164 GHz at mid-code, so the tuning stopped at 3.0 GHz (no band
   reaches 3 GHz at mid-code) although the DAC reaches it below mid-code, and the duty rows got no
   figure at ff and 3.0 GHz. The band search now takes the end band nearest the target and leaves
   the rest to the code search. The glitch bench's walk takes its low band the same way.

Seed lost at the DAC's top carry
   At ff and 4.0 GHz seed 2 missed the target in band 8, by turns below and above it (codes 487 and
   543, then 486, 544 and 495 with a third run allowed). Under mismatch its DAC current steps by
   48 LSB from code 511 to 512, against about 10 LSB at the carries into bit 8, so the ring jumps by
   about 1.5% there, and runs placed from the tuned gain fall on either side of the target. DC
   probes of all 16 seeds at ff give carry steps from -43 to +48 LSB at code 512. A seed's second
   run in a band now moves the code by the tuned gain from its first run there, a third takes the
   secant through its own runs, and a band without a hit after three runs gives way to the band that
   the gain gives next, within five runs in all. Seed 2 then runs at 4.033 GHz (band 8, code 518) in
   three runs.

Seed 16 out of reach at ff and 3.0 GHz
   Seed 16 draws 1.24 times the nominal DAC current at ff, and its ring still runs at 3.057 GHz in
   the slowest band at code 0, 1.9% above the target, so the duty rows print no figure at ff and
   3.0 GHz. No band choice helps, because the slowest band and the lowest code are already in use.
   The cure lies in the DAC's reach below mid-code or in the bias's matching. Open.

Phases bench CPU
   With 16 seeds a run cost 2.6 to 3.3 CPU minutes at tt and ss, and up to 5.5 at ff. Three
   quarters of it went into the seeds' runs of 2.6 cycles (a cycle to settle and 1.6 to measure),
   each after an operating point of 100 to 1400 Newton iterations, and the rest into five or six
   tuning runs. The bench now settles half a cycle, which the carried bank nodes allow, and measures
   1.2 cycles, taking the duty cycle from a whole low pulse where no whole high pulse fits (spacing
   and duty move by at most 0.004 ps and 0.01% against a window of 1.6 cycles at ss and 3.0 GHz).
   The tuning reuses an end band's mid-code run, places its second code from a slope guess, and
   often ends in four runs. At ff the operating point now costs about as much as a seed's transient
   (350 to 1000 iterations of gmin or source stepping), and it is the largest part left.

   .. list-table:: CPU minutes of one run, 16 seeds, signoff sim with one core
      :header-rows: 1

      * - Corner
        - fghz
        - wscale
        - Before
        - After
      * - tt
        - 3.0
        - 1
        - 3.22
        - 2.50
      * - tt
        - 4.0
        - 1
        - 2.88
        - 1.36
      * - tt
        - 4.0
        - 2
        - 3.10
        - 1.62
      * - ss
        - 3.0
        - 1
        - 3.25
        - 2.19
      * - ss
        - 4.0
        - 1
        - 2.56
        - 1.91
      * - ss
        - 4.0
        - 2
        - 2.62
        - 1.48
      * - ff
        - 3.0
        - 1
        - 0.61, stopped in the tuning
        - 3.03, stopped at seed 16
      * - ff
        - 4.0
        - 1
        - 5.50, stopped at seed 2
        - 2.56
      * - ff
        - 4.0
        - 2
        - 4.55, stopped at seed 2
        - 3.50

   Before is the bench as merged with the range and drift redesign. After is the bench with every
   change above, except that the tt runs still took the slowest band's tuning run at 0.6 of the
   target and the ff runs also took gamma from the band's first run. The machine's speed varies
   from run to run (2.37 and 2.56 minutes for the same run at ss and 4.0 GHz). The final bench at
   tt, on a busier machine (4.0 to 4.7 ms a Newton iteration against 3.1 to 3.2), took 3.63, 2.39
   and 1.82 minutes for the three rows above, with 51700, 28000 and 27200 iterations against 43300,
   34200 and 34500 before. At ff it took 3.19 (stopped at seed 16), 2.82 and 2.85 minutes.

   At tt and 3.0 GHz the seeds' operating points took 19900 iterations against 4400 before, while
   their transients fell from 28500 to 21100. Holding the bank nodes of the three open switches of
   band 8 makes twenty gmin steps fail more often, and after one failure ngspice's own stepping
   leads for the rest of the run at about 1000 iterations each. The next note changes how the lead
   passes.

Phases and glitch benches' CPU in CI
   In the clean-clone CI run of commit 600e4ea the phases bench took 28.3 CPU minutes in its nine
   runs (2.1 to 4.8 a run) and the glitch bench 7.2 in three (1.4 to 2.9). A run by hand of the
   unchanged phases bench at tt and 4.0 GHz took 2.38 minutes and 24,300 Newton iterations, three
   quarters of it in the 16 seeds' runs of 1.7 cycles (about 890 iterations of transient after an
   operating point of 100 to 560). The glitch bench at tt took 2.39 minutes and 24,400 iterations,
   of which the walk took 19,900 (10.1 ns at 1.999 ps) and three tuning runs the rest.

   Two things were changed. After one failed operating point, ngspice's own gmin stepping led every
   later run of a bench at 550 to 2600 iterations, where twenty gmin steps, which fall through to
   source stepping inside ngspice, need 200 to 500 at tt. At tt and 3.0 GHz one failure in the
   slowest band's tuning run was enough, and a run took 48,300 iterations. Twenty gmin steps now
   lead unless two of their last three tries failed, and the same run took 33,700. A corner where
   they keep failing (ff with doubled wire load) still hands the lead on. The slowest band's tuning
   run is now sized for 0.35 of the fastest band's frequency at mid-code rather than of the target
   (the slowest band runs at 0.46 of the fastest at tt and 0.42 at ss), which shortens it by a fifth
   at 4.0 GHz and by two fifths at 3.0 GHz.

   Three further cuts were tried and not kept. A nodeset of every net from the last run that saved
   them all left the seeds' operating points as long as before, because the direct iteration still
   failed on a singular thermal node of the ring's header (xring.nheader#t). Source stepping alone
   ahead of twenty gmin steps saved 100 iterations where it worked, but it failed on one seed in
   16 at tt, after which the lead passed to ngspice's own stepping. Settling a quarter cycle
   instead of half moved seed 4's lowest duty cycle at tt and 4.0 GHz by 0.023% against a window
   two cycles later, twice the 0.01% of the half cycle, so the half cycle stays. The seeds' runs
   are now most of the bench, and their length is what the rows need. The glitch bench's walk is
   unchanged, because its figure lies within 2 ps of the row's limit at tt and ff and any change to
   the walk's steps changes the stimulus.

   .. list-table:: Phases and glitch benches, one core (before: the unchanged bench by hand, or the
                   final runs of the note above; after: signoff sim)
      :header-rows: 1

      * - Run
        - CPU minutes before
        - Newton iterations before
        - CPU minutes after
        - Newton iterations after
        - Worst figures after
      * - phases tt, 3.0 GHz
        - 3.63
        - 51,700
        - 3.73
        - 33,700
        - duty 49.469 to 50.125%
      * - phases tt, 4.0 GHz
        - 2.38
        - 24,300
        - 2.77
        - 24,600
        - spacing 0.7997 ps, duty 49.565 to 50.263%
      * - phases tt, 4.0 GHz, wire load 2
        - 1.82
        - 27,200
        - 2.46
        - 23,900
        - spacing 0.8017 ps, duty 49.549 to 50.255%
      * - phases ss, 3.0 GHz
        -
        -
        - 2.56
        - 27,300
        - duty 49.401 to 50.197%
      * - phases ss, 4.0 GHz
        -
        -
        - 2.12
        - 21,400
        - spacing 1.0908 ps, duty 49.432 to 50.365%
      * - phases ss, 4.0 GHz, wire load 2
        -
        -
        - 2.09
        - 21,600
        - spacing 1.1049 ps, duty 49.415 to 50.363%
      * - phases ff, 3.0 GHz
        -
        -
        - 3.93
        - 38,400
        - duty 49.200 to 49.824%
      * - phases ff, 4.0 GHz
        - 2.82
        -
        - 4.04
        - 34,000
        - spacing 0.7430 ps, duty 49.406 to 50.079%
      * - phases ff, 4.0 GHz, wire load 2
        - 2.85
        -
        - 4.54
        - 34,600
        - spacing 0.7487 ps, duty 49.401 to 50.079%
      * - glitch tt
        - 2.39
        - 24,400
        - 2.40
        - 24,000
        - 101.974 ps
      * - glitch ss
        -
        -
        - 1.33
        - 16,300
        - 109.2 ps
      * - glitch ff
        -
        -
        - 2.73
        - 29,800
        - 101.3 ps

   Iterations are summed over the logs of the runs that went through, so an operating point that
   failed before another try worked is not in them. The machine ran at 5.6 to 7.9 ms a Newton
   iteration in the runs after the change, against 4.0 to 4.7 ms in the final runs of the note above
   and 5.9 ms in the runs by hand, so the CPU minutes rose at tt where the iterations fell. At ff
   twenty gmin steps failed for three seeds at 4.0 GHz and five times at wire load 2, and after the
   second failure in three tries ngspice's own stepping led the rest of the run. The worst figures
   are within 0.03 ps and 0.03% of the clean-clone CI run's, since the shorter tuning run leaves the
   bank nodes at slightly different levels for the seeds.

   With the detector and divider benches (their notes stand under their blocks), the four benches
   took 55.0 CPU minutes in the runs above (phases 28.2, detector 11.8, divider 8.5, glitch 6.5)
   against 64.3 in the clean-clone CI run, on a machine that ran slower. The plan's 30 minutes for
   the four is not reached. The seeds' runs of the phases bench and the glitch bench's walk are as
   long as their rows need, and every row keeps its 16 seeds and its conditions in CI, so no sweep
   was moved to a make target.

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
   value over the 16 seeds at tt (0.53 to 1.60 at ff) with the first-cut bias, whose beta
   multiplier had a 4-fin narrow device and whose reference diode had 4 fins. Some seeds could then
   not reach the ends of the range (at tt seed 15 topped out at 3.945 GHz at band 0 and full code).

   The flat-law bias still spread it from 0.862 to 1.217 at tt. That figure and those below come
   from a DC run of bias and idac into the ring's diode at code 512, seeds 1 to 16 of the fixed-seed
   mismatch (15 mV/√nfin). A 1 mV threshold shift of one device at a time gave each device's share
   of the spread. The 4-fin reference diode gave 5.2% σ, the 8-fin narrow device 2.3%, the PMOS
   diodes of the two shares 2.0% and 1.9%, the output mirrors 1.1% and 0.9%, and the DAC's own base
   and bit 9 0.8% and 0.5%, so 6.7% in all. Every device of the core was then given four times its
   fins with both resistors divided by four, which keeps every current density and so the
   temperature law. The reference diode and the output mirrors got eight times their fins, since the
   diode must stay at the density that the DAC copies. σ fell to 2.9%, of which the diode is 1.8%
   and the narrow device 1.2%.

   .. list-table::
      :header-rows: 1

      * - DC run at code 512
        - Before
        - After
      * - Spread over seeds 1 to 16, tt
        - 0.862 to 1.217
        - 0.924 to 1.093
      * - Spread over seeds 1 to 16, ss
        -
        - 0.939 to 1.068
      * - Spread over seeds 1 to 16, ff
        -
        - 0.918 to 1.104
      * - Rise from -20 to 105 °C, tt, ss, ff
        - +3.70%, +2.69%, +4.58%
        - +3.76%, +2.73%, +4.64%
      * - Rise from 0.665 to 0.735 V at 25 °C, tt, ss, ff
        - 5.83%, 6.44%, 5.69%
        - 5.83%, 6.44%, 5.69%
      * - Bias supply current, tt
        - 90 µA
        - 537 µA

   The temperature law and supply figures in the "before" column differ slightly from those in
   "Route chosen for range and drift" because this deck has the ring's present, wider diode. The
   bias now takes 0.38 mW at 0.7 V, against 0.06 mW before.

Filter capacitor slower than the bias wait
   To cut the bias's noise (see "Bias noise sets the jitter estimate" under Noise), the filter
   capacitor was raised from 3 pF to 30 pF with the 4-fin bypass switches kept. In a transient of
   bias and idac into the ring's diode at code 512, with en rising at 0.1 ns and fast held for the
   256 ns bias wait, Ictl reached only 0.87 of its final value at the end of the wait at tt, and 0.48
   at ss and -20 °C, because the bypass switches (the NMOS has 0.25 V of overdrive at nbias = 0.45 V)
   and the reference's current could not charge it. The capacitor is now 20 pF, the bypass switches
   have 64 (PMOS) and 32 (NMOS) fins, and the reference carries 352 µA. The same transient gives:

   .. list-table::
      :header-rows: 1

      * - Corner, temperature
        - Ictl within 1%
        - Within 0.1%
        - Ictl at the end of the wait
        - Step when the bypass opens
      * - tt, 25 °C
        - 76 ns
        - 98 ns
        - 1.0002
        - 0.04%
      * - tt, -20 °C
        - 74 ns
        - 97 ns
        - 1.0001
        - 0.02%
      * - tt, 105 °C
        - 75 ns
        -
        - 1.0022
        - 0.24%
      * - ss, 105 °C
        - 113 ns
        -
        - 1.0016
        - 0.18%
      * - ss, -20 °C
        - 113 ns
        - 146 ns
        - 1.0001
        - 0.02%
      * - ff, -20 °C
        - 46 ns
        - 60 ns
        - 1.0001
        - 0.03%
      * - ff, 105 °C
        - 47 ns
        -
        - 1.0026
        - 0.29%
      * - ff, 105 °C, 0.665 V
        - 50 ns
        -
        - 1.0027
        - 0.29%

   At 105 °C the gate leakage of the DAC mirrors drops about 0.2% of Ictl more across rfilter than
   across the bypass, so Ictl never comes within 0.1% during the wait. Once the bypass opens, nbias
   moves by that step with the time constant rfilter·cfilter, which is 2.0 µs at tt, 2.9 µs at ss
   and 1.3 µs at ff. A 0.29% step in Ictl is about 0.17% of ring frequency, well inside the band
   search's count resolution of 1.6%, and the integral path takes up the rest after lock.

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
   A start from the bias ramp took 20 to 40 ns when the bias charged a 3 pF filter with 44 µA.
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

Operating point lost through the shared enable node
   With bias, DAC, the ring's diode and the pump in one deck, the operating point at ff and -20 °C
   failed (gmin stepping, source stepping and the transient op), and the DAC deck's operating
   point at code 0 failed at tt, ngspice naming enable_n each time. Both converged with enable_n
   held by a source, and also with either group of its loads (the off devices' gates or the
   start-up's kick gates) moved to a node of its own. An 8-fin or a 32-fin pull-down on enable_n
   did not help. The kick gates now have an inverter of their own, and both decks converge, with
   currents within 1e-7 of the converged runs above.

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

Ring bench CPU in CI
   In the clean-clone CI run of commit 600e4ea the ring bench took 122.3 CPU minutes over its 12 runs
   (13.4 to 19.2 a run at wire load 1, 2.4 to 3.5 at wire load 2), against 180 planned for every bench
   together. The analysis times in the logs of a signoff sim of the same bench at ss and 105 °C (commit
   97b1310, 14.59 CPU minutes) split it into 5.4 minutes for the 16 ramps, 6.6 for the 32 static starts,
   2.0 for the tuning decks and 1.1 for the hold decks, so the starts took 82%.

   The bench now does the following.

   * CI runs the starts at three seeds at each corner and temperature end, the next three at each in the
     order tt, ss, ff and -20, 105 °C (seeds 1 to 3, 4 to 6, 7 to 9, 10 to 12, 13 to 15, then 16, 1 and
     2), so that every seed starts from rest at one condition in CI. ``make ring-starts`` runs all 16
     seeds at all six conditions and writes doc/ring_starts.rst, failed starts and stopped runs included.
     Its run of commit 87ab6a7 started every seed at every condition (74.7 CPU minutes), and its times
     at ss are the same to the last digit as those of the 16-seed bench at 97b1310.
   * The ramps run before the static starts, and the bench prints its CPU split (tuning, pump, hold,
     ramp starts, static starts).
   * Every oscillator deck after the anchor is given the anchor's operating point as a nodeset, with the
     phases (held by .ic) and the band and code nodes left free. The tuning decks then skip the gmin
     stepping of about 1100 iterations. The crossings of a tuning deck with and without the nodeset
     agreed within 0.01 fs. Most hold decks, at another temperature or supply, still step.
   * At wire load 2, whose rows are band cover and overlap only, the tuning measures the band ends and
     no mid-codes.
   * Once a search deck has stopped with "timestep too small" at 1.999 ps, every later deck at the
     search temperature starts at 1.499 ps rather than failing first. Only the search decks, which run
     one at a time, set this, so the step of a deck does not depend on the order of the decks that run
     side by side. At 87ab6a7 a stopped start set it too, and in that run of ``make ring-starts`` the
     static starts of seeds 6 to 16 at ff and -20 °C ran at 1.499 ps after seed 5 stopped; the bench
     now starts each of them at 1.999 ps.

   Two ways were tried or weighed and not taken. At a maximum step of 2.999 ps, a static start, a ramp
   and a tuning deck at tt and -20 °C ran and took 20%, 13% and 32% less CPU. The starts crossed zero
   within 0.1 ps of the 1.999 ps runs, but the tuning deck's frequency came out 360 ppm higher, and the
   project's decks keep 1.999 ps. The replay of a nominal vctl onto each seed's ring was not tried: bias
   and DAC are 77 of the 381 devices of a start deck, so it could save at most a fifth of the starts,
   about 3 CPU minutes over the six runs in CI, and it would take runs of its own to show it faithful.

   The bench was then run by ``signoff sim signoff/nelqa.toml ring`` at tt, ss and ff, one corner at a
   time with ``-j 1``, schematic (transistors). Its runs started at commits f88d8fd to 8d681f5, whose
   benches differ only in the step rule, and no deck stopped at 1.999 ps in any of them, so the rule
   did not act. Every row was met. In brackets are the figures and CPU of the same runs at 97b1310, where they
   are known per run (ss). At tt and ff the figures round to those of the CI run of 600e4ea in the
   README. The CPU split gives tuning, hold, ramp starts and
   static starts; the pump's deck took 0.05 to 0.09 minutes more in each run at wire load 1.

   .. list-table::
      :header-rows: 1

      * - Run
        - CPU minutes
        - Split (minutes)
        - cover_low_ghz
        - cover_high_ghz
        - overlap_min_pct
        - drift_margin_pct
        - starts_from_rest
      * - tt, -20 °C
        - 8.82
        - 3.84, 2.38, 1.07, 1.44
        - 2.1718
        - 5.5657
        - 26.170
        - 5.793
        - 1 at seeds 1 to 3
      * - tt, 105 °C
        - 8.43
        - 3.43, 2.51, 1.00, 1.41
        - 2.2761
        - 5.3997
        - 20.329
        - 3.485
        - 1 at seeds 4 to 6
      * - ss, -20 °C
        - 7.39 (15.17)
        - 2.95, 1.29, 1.40, 1.67
        - 2.0866 (2.0866)
        - 4.4585 (4.4585)
        - 22.848 (22.847)
        - 4.088 (4.087)
        - 1 at seeds 7 to 9
      * - ss, 105 °C
        - 6.59 (14.59)
        - 2.28, 1.34, 1.37, 1.55
        - 2.2933 (2.2933)
        - 4.2873 (4.2873)
        - 17.218 (17.217)
        - 3.394 (3.394)
        - 1 at seeds 10 to 12
      * - ff, -20 °C
        - 7.54
        - 3.66, 1.97, 0.75, 1.10
        - 2.6322
        - 5.5816
        - 30.002
        - 6.151
        - 1 at seeds 13 to 15
      * - ff, 105 °C
        - 7.18
        - 3.42, 1.77, 0.68, 1.25
        - 2.7746
        - 5.2620
        - 24.429
        - 3.513
        - 1 at seeds 16, 1, 2
      * - tt, -20 °C, wire load 2
        - 3.06
        - tuning 3.06
        - 2.1706
        - 5.5522
        - 26.253
        -
        -
      * - tt, 105 °C, wire load 2
        - 2.79
        - tuning 2.79
        - 2.2749
        - 5.3873
        - 20.300
        -
        -
      * - ss, -20 °C, wire load 2
        - 2.56 (2.02)
        - tuning 2.56
        - 2.0847 (2.0846)
        - 4.4475 (4.4475)
        - 22.924 (22.933)
        -
        -
      * - ss, 105 °C, wire load 2
        - 1.75 (2.03)
        - tuning 1.75
        - 2.2909 (2.2910)
        - 4.2771 (4.2771)
        - 17.237 (17.289)
        -
        -
      * - ff, -20 °C, wire load 2
        - 2.90
        - tuning 2.89
        - 2.6315
        - 5.5731
        - 29.995
        -
        -
      * - ff, 105 °C, wire load 2
        - 2.63
        - tuning 2.63
        - 2.7740
        - 5.2566
        - 24.503
        -
        -

   The 12 runs took 61.6 CPU minutes, against 122.3 in the CI run of 600e4ea: 19.6 for the tuning
   decks, 11.3 for the hold decks, 0.4 for the pump's deck, 6.3 for the ramps, 8.4 for the static
   starts and 15.7 for the runs at wire load 2. The machine was loaded by other work while they ran, and
   decks that are the same in both versions took 10% to 75% more CPU than at 97b1310. In simulated
   time, which the load does not move, a run at wire load 1 at ss now runs 19 ns of start decks
   instead of 98 to 104 ns and the same 20 to 21 ns of oscillator decks, and a run at wire load 2 runs
   9.0 to 11.6 ns of oscillator decks instead of 12.8 to 14.3 ns. The band figures at wire load 1 moved
   by at most one in the last digit printed, from the nodeset. At wire load 2 the overlap moved by up to
   0.05 points (17.289 to 17.237% at ss and 105 °C), because each setting now follows a different one.

   The goal of about 30 CPU minutes for the 12 runs is not reached. The tuning and hold decks and the
   runs at wire load 2 alone took 46.5 minutes. They run every setting that the band and drift rows
   read, for 1.84 periods each at a maximum step of 1.999 ps, and none of them was shortened. Leaving
   the prescaler and the idle pump out of these decks, as the start decks do, would save about a sixth
   of their devices, but would leave div_buf without its real load in the decks that give the band
   figures, so it was not done.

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

Ring deck operating point with the larger pump
   With the pump's mirror sized for matching, the divider bench's ring deck (fastest band, full DAC,
   UP held at code 7) lost its operating point at tt by source stepping alone, at the bias's enable
   inverter (xdac.xbias.enable_n), as the detector bench's ring deck had after the range redesign.
   Gmin stepping finds it, so the deck is now run once more with gmin stepping where source stepping
   alone fails. signoff sim at tt on commit b98b423 then counted every period (miscounts 0, 2.01 CPU
   minutes).

Divider bench CPU
   In the clean-clone CI run of commit 600e4ea the divider bench took 3.2 to 3.6 CPU minutes a
   corner, 10.2 in all, and a run by hand at tt took 3.36: 0.34 for the ring run, 1.83 for the five
   ratios at 4.0 GHz and 1.21 at the ring's fastest setting. Each divide run went on for six clocks
   past the 2N clocks of its two judged periods. The last judged fb edge comes 0.2 clocks after the
   2N-th at 4.0 GHz and 0.7 clocks after it at the fastest setting (6.47 GHz at tt), so the run now
   ends two clocks past them. A period one clock too long still ends inside the run and counts as a
   miscount. A period two or more clocks too long leaves fewer than two periods, and the bench stops
   with an error, which fails divider_count as a miscount would. The ratios, frequencies and the two
   judged periods are unchanged.

   .. list-table:: Divider bench, one core
      :header-rows: 1

      * - Run
        - CPU minutes
        - miscounts
        - fastest_ghz
      * - tt, before, by hand
        - 3.36
        - 0
        - 6.4746
      * - tt, after, signoff sim
        - 2.71
        - 0
        - 6.4746
      * - ss, after, signoff sim
        - 3.11
        - 0
        - 4.8897
      * - ff, after, signoff sim
        - 2.68
        - 0
        - 8.2253

   The runs after the change split as 0.28, 1.40 and 1.03 minutes at tt, 0.25, 1.53 and 1.33 at
   ss and 0.28, 1.46 and 0.94 at ff (ring, 4.0 GHz, fastest setting). The shared machine ran at
   5.6 to 6.8 ms a Newton iteration in the phases runs made beside them, against 5.9 in the run
   before, so the CPU minutes of different runs compare only roughly.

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
   After the pump's DN switch change the worst seed reads 5.62 ps at tt (2 of 16 over 5), 7.45 ps
   at ss (9 of 16 over 5, bang-bang flip 3.2 ps, PFD minimum pulse 60 ps) and 3.25 ps at ff (signoff
   sim, 16 seeds). At ss the PFD's pulses first outlasted the decision and pump runs' tails, which
   now take a longer tail when a pulse or the pump current has not ended.

DN source starved at ss after the range redesign
   With the wider ring diode and the flat-law bias, the detector bench at ss (no seeds) printed
   updn_error_pct = 15.27. The DN side lost on long pulses at the upper codes (code 7, 100 ps: UP
   35.91 fC, DN 31.16 fC), and with DN held the DN β was 0.252 against 0.306 for UP. With DN held at
   code 7 vctl sat at 0.418 V, so the NMOS DN switch had 0.247 V of gate drive and needed 0.114 V
   across it, which left the PMOS source 0.133 V at 0.264 V of gate drive. The DN switch is now a PMOS
   whose gate is pulled to vss through a driver of its own, so it sees the source node's 0.47 V.
   The attempts, by the detector bench at ss without seeds:

   =====================================================  ==============  ================
   DN switch and gate driver (pull-up/pull-down fins)     updn_error_pct  detector_skew_ps
   =====================================================  ==============  ================
   NMOS, 120 fins (before)                                15.27           3.21
   PMOS, 64 fins, driver 6/6                              6.23            9.37
   PMOS, 48 fins, driver 8/2                              7.49            1.25
   PMOS, 96 fins, driver 12/3                             3.28            0.25
   =====================================================  ==============  ================

   With 64 fins the DN switch turned on early and off late, so the pump's charge balanced with fb
   lagging by 9 ps. With 48 fins it dropped 95 mV at code 7. The 96-fin switch drops 56 mV with
   code 7 held at ss and leaves the source 0.19 V.

Pump β at code 0 raised to 0.233
   The base source and sink were raised from 83 to 92 fins with the replica's switches scaled to
   them, which the DN source can now carry. β at code 0 (held UP and DN, mean) is 0.234 at tt, 0.230
   at ss and 0.235 at ff, and the pulsed β 0.242, 0.237 and 0.245 (signoff sim, 16 seeds).
   updn_error_pct is 5.4 at tt, 4.02 at ss and 6.16 at ff. The bandwidth row was not run again
   with it.

Pump β too low for the bandwidth at ss
   With 92 fins the model bench at ss printed bw_mhz of 5.421 to 7.954, 10 of 40 lines under 6 MHz
   at the lowest pump codes, since γ at the lock code is only 0.50 there. The base source and sink
   are now 112 fins, with the replica's switches of 14 fins scaled to them. Detector bench under
   signoff sim with 16 seeds:

   ======  ================  ==================  ==============  ===============
   corner  held β at code 0  pulsed β at code 0  updn_error_pct  spe_detector_ps
   ======  ================  ==================  ==============  ===============
   tt      0.283             0.293               4.81            1.975
   ss      0.277             0.286               5.21            2.33
   ff      0.285             0.298               6.55            2.008
   ======  ================  ==================  ==============  ===============

   Attempts so far: 112 fins with the NMOS DN switch (updn_error_pct 34.53 at ss, not taken), 92
   fins with the PMOS DN switch, and 112 fins with it.
   With doubled wire loads spe_detector_w2 reads 5.57 ps at tt (2 of 16 over 5), 7.273 ps at ss (9
   of 16 over 5) and 3.223 ps at ff, about as with 92 fins (Static phase error with doubled wire
   loads, above).

Detector bench operating point at tt
   After the range redesign the bench's ring deck at tt had no operating point by source stepping
   alone (singular matrix at a bank node, then 'timestep too small' at xdac.xbias.enable_n), with
   the pump as it stood before and after its DN switch change, and the edge deck's operating point
   failed the same way for some replica sizes. A deck that fails with source stepping alone is now
   run once more with gmin stepping, which converges at tt.

Detector bench CPU
   In the clean-clone CI run of commit 600e4ea the detector bench took 18.6 CPU minutes, 2.4 to 2.6
   a corner at the corner's own wire load and so about 3.7 on average at wire load 2. A run by hand at tt took
   2.60: 0.29 for the ring run, 0.31 for the flip searches without mismatch, 1.32 for the seeds' flip
   searches (64 edge runs of about 1.2 s each), 0.61 for the pump pulses and 0.07 for the held pump.
   Three changes cut it. Every row keeps its 16 seeds, its decks and its 0.25 ps bracket.

   Each seed's flip search now starts from a bracket of ±1 ps around the flip without mismatch and
   halves it three times, to the same 0.25 ps as the old bracket of ±2 ps halved four times. A flip
   outside the bracket is found by steps of 1 ps outward, doubling, and the step that holds it is
   halved to the same 0.25 ps. The old search widened its bracket there, and so ended wider. Most
   seeds take three edge runs instead of four, and a seed beyond the bracket takes seven.

   After the first, every edge run ends 15 ps after the latest time at which bb and the PFD's pulses
   settled in the runs without mismatch so far at that corner and load. At tt they settle about
   80 ps after the later source edge, so a run ends at about 95 ps instead of 120 ps. Skew and
   mismatch move the ends of the pulses by about 2 ps at tt. At ss with doubled wire load the pulses end about 122 ps after the later source
   edge, so there every run was made twice, the second time to 360 ps, and now ends at about 138 ps.
   A run whose pulses outlast the shorter tail is made again with the longer ones.

   At wire load 2 only spe_detector_w2 reads the bench. Its run takes the pump's code-0 charge at 0
   and ±5 ps, which bracket the balance point, and leaves out the code-7 pulses, the pulse with pen
   low and the held pump, whose figures it no longer prints. Where the balance point lies outside
   ±5 ps the other code-0 pulses run as before.

   .. list-table:: Detector bench, one core (after: signoff sim with the final bench)
      :header-rows: 1

      * - Run
        - CPU minutes
        - static_phase_error_ps, worst seed
        - updn_error_pct
      * - tt, before, by hand
        - 2.60
        - 1.975
        - 4.81
      * - tt, after
        - 2.17
        - 1.975
        - 4.81
      * - tt, wire load 2, after
        - 1.84
        - 5.566
        - not run
      * - ss, after
        - 2.23
        - 2.327
        - 5.21
      * - ss, wire load 2, after
        - 2.03
        - 7.273
        - not run
      * - ff, after
        - 2.00
        - 2.000
        - 6.54
      * - ff, wire load 2, after
        - 1.52
        - 3.230
        - not run

   The clean-clone CI run printed 1.98, 2.33 and 2.01 ps and 4.81, 5.21 and 6.55% at tt, ss and ff,
   and 5.57, 7.27 and 3.22 ps at wire load 2, so spe_detector_w2 is missed at tt and ss as before.
   A run at ss with the seeds alone taking the shorter tail, and only where it was shorter than the
   old one, took 2.29 and 4.65 minutes. At wire load 2 every edge run was made twice there, as the
   pulses outlasted the 120 ps, which led to the learned tail for every run.

Pump balance judged without mismatch
   The detector bench took the pump's UP and DN charge at seed 0 alone, so pump_balance never saw
   mismatch. Pulse trains run by hand at tt on commit bda8d31, with every pulse of codes 0 and 7
   under seeds 1 to 16, gave 25.8% at seed 12, 25.6% at seed 13, 15.9% at seed 7 and 11.1% at seed
   9, against 10%. A 1 mV threshold shift of one device at a time, with UP or DN held, gave each
   device's share of the spread at tt: replica sink 6.1% sigma, replica source 4.7%, sink 2.3%,
   source 1.7% and the amplifier about 1.3%, 8.4% in all (9.4% at ff). Seed 12 draws -3.4 sigma on
   the replica sink. The bench now takes every seed's charge from a pulse train of its own (Detector
   bench pulse trains, below) and prints each seed's figure.

   The PMOS mirror now takes four times the fins at four times the length (diode 197, source 448 and
   replica source 224 fins at 84 nm), which keeps its current density and gm/ID and halves its
   threshold mismatch. The sinks run at 168 nm, which takes their gm/ID from 16 to about 9 with the
   headroom that vctl leaves at ss. The replica carries half of the source's current (208 uA against
   61 uA, 0.1 mW more), and the amplifier's pair and mirror have four times their fins. The
   sensitivities weighed these choices against the fixed draws of seeds 1 to 16:

   ==========================================================  ===================  ===================
   Sizes (fins at 21 nm unless given)                          Sigma, tt and ff     Worst seed, tt, ff
   ==========================================================  ===================  ===================
   First cut, replica at a seventh                             8.4%, 9.4%           27.7%, 29.2%
   Source and sink 224, replica at half                        4.8%, 5.4%           15.4%, 16.4%
   Source and sink 224, replica equal                          3.9%, 4.5%           11.8%, 12.7%
   Source and sink 448, replica at half                        2.6%, 3.0%           7.9%, 8.0%
   PMOS at 84 nm, sinks at 336 nm, replica at half             2.5%, 2.9%           7.0%, 7.5%
   ==========================================================  ===================  ===================

   Sigma and the worst seed come from the held currents' sensitivities and each seed's draws, with
   the nominal UP/DN difference added. The 448-fin source and sink at 21 nm lifted nbias as the next
   note describes (UP/DN of 1.13 for 100 ps pulses with 300 fF on nbias, 1.02 with 1.2 pF) and took
   -2.9 to -3.4 fC with the detectors aligned, so they were not taken. The sinks then went from 336
   to 168 nm (next note). No sensitivity run was made for that size, and the figures below are the
   bench's own.

Gate charge of the larger mirror
   With the sinks at 336 nm and the first cut's 300 fF on nbias, the sinks' gate charge lifted nbias
   by 16 mV through every UP pulse and the sources' gate charge lowered irep by 17 mV through every DN
   pulse, so a 100 ps pulse at code 7 carried 18% more than the held current and UP/DN reached 1.28
   at tt. The code bits fared worst, because their gates sat behind 1-fin pass devices. nbias now
   holds 4 pF and irep 2 pF, and the code bits switch at their drains with their gates on nbias and
   irep. The charge that UP draws from vctl into the sinks' channels as it turns on then left the
   charge with the detectors aligned at -0.25, +0.75 and -1.07 fC at tt, ss and ff, and the pump's
   balance point 3.7 ps apart between the corners (spe_detector 4.69 ps at ss). At 168 nm the same
   charge is +1.39, +1.62 and +1.26 fC. The first cut's 3-fin pull-down in the DN gate driver and a
   replica sink one fin under half of the sink bring it to +0.12, +0.29 and -0.04 fC (pulse trains
   without mismatch, by hand), and a 197-fin diode in place of 192 returns the pulsed beta to
   within 3% of the first cut's at every code.

   .. list-table:: Pulsed beta (charge of a 100 ps pulse over 100 ps and Ictl, no mismatch), UP / DN
      :header-rows: 1

      * - Corner
        - Code 0, first cut
        - Code 0, now
        - Code 7, first cut
        - Code 7, now
        - Largest change over codes 0 to 7, UP / DN
      * - tt
        - 0.2927 / 0.2830
        - 0.2910 / 0.2909
        - 0.3881 / 0.3747
        - 0.3810 / 0.3810
        - -1.8% / +2.8%
      * - ss
        - 0.2847 / 0.2754
        - 0.2865 / 0.2847
        - 0.3751 / 0.3592
        - 0.3731 / 0.3655
        - +0.6% / +3.4%
      * - ff
        - 0.2974 / 0.2855
        - 0.2931 / 0.2954
        - 0.3959 / 0.3790
        - 0.3849 / 0.3906
        - -2.8% / +3.6%

   The first cut's UP and DN differ by 3.4 to 4.5%, so a balanced pump moves one of them by half of
   that. Both columns come from one pulse train at each corner, the first cut on commit 6fcd51c's
   blocks and the pump now on commit 0a949e6's. The model fit's own pump table (UP and DN driven
   directly, its pump_table at the DAC codes of the committed corner files, 534, 653 and 443, run by
   hand on commit 0a949e6) differs from the committed model/corners files by -3.2 to +1.0% in UP,
   -0.6 to +4.0% in DN and -1.3 to +2.4% in their mean, the largest at ss and codes 0 to 3. The
   corner files were not fitted again.

   .. list-table:: Detector bench under signoff sim, 16 seeds, commit 0a949e6
      :header-rows: 1

      * - Corner
        - pump_balance, worst seed (before: seed 0 alone)
        - spe_detector, worst seed (before)
        - detector_skew_ps
        - CPU minutes, own wire load and wire load 2
      * - tt
        - 5.66% (4.81%)
        - 2.03 ps (1.98)
        - 0.53
        - 8.53, 1.49
      * - ss
        - 6.39% (5.21%)
        - 3.48 ps (2.33)
        - 1.36
        - 8.28, 2.07
      * - ff
        - 6.07% (6.54%)
        - 1.49 ps (2.00)
        - 0.36
        - 10.54, 1.26

   The "before" figures are the clean-clone CI run of commit 33e3d96. With doubled wire loads
   spe_detector_w2 reads 7.04 ps at tt, 9.83 ps at ss and 3.98 ps at ff, against 5.57, 7.27 and 3.23 ps
   before, so the stretch row is missed at tt and ss by more than before. The bang-bang offset at
   wire load 2 is as before (2.60 ps at tt); the pump's balance point lies 2.9 ps (tt) and 4.4 ps
   (ss) from the flip point, and which share of that the tail capacitance of the next note and which
   the pump's larger switch nodes carry was not isolated by a run.

Timestep too small at ff under four seeds
   The detector bench at ff over seeds 17 to 48 (commit bda8d31, by hand) stopped with "timestep too
   small" at ref_in on seeds 21, 29, 31 and 34, each in its first decision run (fb lagging by
   1.6875 ps), at 58.7 ps. ngspice names the first node that fails its convergence test, and ref_in
   then sits at 0 V, where the test allows 1 uV, so the name points at the wrong node. With every
   node saved, the bbpd's tail was the node in motion. It held only its 0.15 fF wire, because the
   kit's cards carry no junction capacitance, and as the clock rose the 8-fin tail device pulled it
   down by 0.4 V in well under a time step. A 0.5 fF capacitor for the diffusion of the tail and the
   pair's sources lets all four seeds run (0.25 fF was enough for them). It moved the decision's
   flip point by -0.85 ps at tt, and delay dummies of 7 + 7 fins in place of 6 + 6 bring it to
   -0.23, -0.66 and +0.39 ps at tt, ss and ff (after a 0, no mismatch). A pulse train at a 4.999 ps
   step had also stopped at ref_in, where the output of the bbpd's delay dummy, which drives only its
   wire, fell the whole rail within one step; no bench runs at that step.

   ``make detector-seeds`` then ran the bench once at ff over seeds 17 to 64, on commit b98b423 (the
   pump and bench of commit 0a949e6), in 25.4 CPU minutes. No seed stopped. The worst static phase
   error is 1.89 ps (seed 26) and the worst updn_error_pct 8.41% (seed 54, UP/DN 1.084 for 50 ps
   pulses at code 0), with 7.68% and 6.97% next, so every one of the 48 seeds meets both rows.

Detector bench pulse trains
   Each seed's pump charge comes from one transient that holds every pulse of codes 0 and 7 (0, ±5,
   ±20, ±50 and ±100 ps at code 0, and 0, ±5, ±20 and ±100 ps at code 7), each 200 ps after the later
   source edge of the one before, with the code changed 300 ps ahead of the first pulse at code 7.
   At seed 13 (tt) the UP/DN ratios moved by under 0.05% against pulses 400 ps apart, and after the
   code change they agree with a train at code 7 alone within 0.1%. With the first cut's 300 fF on
   nbias a pulse still moved the next one's charge, so the gap rests on the present filter
   capacitors. The trains run at a 0.999 ps step, because at 1.999 ps a 5 ps pulse's ratio read 3.5%
   off at seed 13 (tt): its charge is the difference of two charges some 30 times larger. The ratio
   does not move monotonically with the pulse under mismatch (at tt seven of the 16 seeds are worst
   at 20 or 50 ps), so every seed takes every pulse.

   A train costs about 25 CPU seconds at tt (4,442 time points and about 14,000 Newton iterations),
   and the bench now takes 8.5, 8.3 and 10.5 CPU minutes at tt, ss and ff at the corner's own wire
   load and 1.5, 2.1 and 1.3 at wire load 2, 32.2 minutes for the six runs against 11.7 in CI
   before. The seed-0 pulses that took 16 edge runs are now one train as well.

Static phase error missed at ss, 0.665 V, -20 °C
   At this range crossing, under the detector bench's mismatch, the bbpd's decision flips with fb
   leading by more than 5 ps at some seeds. Its fixed delay dummies centre the decision at the three
   sign-off corners alone, and the flip moves towards fb leading as the corner slows and cools and
   as fb's edge slows. In the swallow counter fb's 4-fin inverter is driven by q1b, a one-fin
   inverter with four gate pairs on it, which gives fb a slower edge than the detector bench's fb
   driver does, and any logic input on fb moves the flip the same way. The detector bench runs ss at
   105 °C alone, so its figures do not show it. Not fixed yet; the crossings are on the open list.

Loop bench
----------

Bias filter leakage moved the ring
   In the first all-transistor loop run the ring ran 0.86% faster than on the ring bench at the same
   code. The bias filter's bypass was on during the hold, and with 1 MΩ in the filter the gate
   leakage of the DAC mirrors dropped about 2 mV, so Ictl changed by 1.4% when the bypass opened.
   The filter is now 100 kΩ and 3 pF (the same 0.53 MHz corner), which leaves 0.085% between bypass
   on and off, and the loop bench starts after the bias wait with the bypass open, as the sequencer
   will leave it. The capacitor has since grown to 20 pF with the same resistor, to cut the bias's
   noise (see "Filter capacitor slower than the bias wait").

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

Whole loop deck had no operating point at ss
   The probe deck (every block on transistors, pump held off) failed its operating point at ss:
   gmin stepping, source stepping and the transient operating point all failed, with singular
   matrices reported at the ring's rail and bank nodes and at the thermal nodes of DAC switches.
   Leaving out any one group of blocks (detectors, divider, or phase buffers) let it converge. A
   shunt of 100 MΩ at every node in place of 1 GΩ converged, but it moved the lock code at tt from
   570.7 to 625.9 and the pump's idle current, and it was dropped. Node sets from the 100 MΩ
   solution, a larger gmin, more gmin and source steps, a transient operating point and a .ic
   scaled to the supply did not help. Since then the bbpd's load dummies are wired as inverters
   (ref_rx, pfd, cpump and bbpd above), the divider's state is held through the operating point,
   and the bias's kick gates have an inverter of their own, and the probe deck at ss reaches its
   operating point (loop bench under signoff sim at commit b8f559b). Which of the three mended it
   was not isolated.

Fit's ring runs stopped at ff
   At ff (-20 °C, 0.735 V) every ring run of the fit stopped within 60 ps of its start with
   "timestep too small", ngspice naming the bias's node enable_n, at bands 0, 7 and 15 alike. The
   same deck ran at maximum steps of 0.999, 1.499 and 1.799 ps and stopped at 1.899, 1.999 and
   2.199 ps. The phases bench traced the same stop to the unloaded dummy inverter inside phase_buf
   and div_buf, which now carries the output stage's gate charge (phase_buf and div_buf above).
   With that change the fit's ring runs at ff complete at 1.999 ps.

DAC sweep lost its operating point at ff
   At ff the fit's DC sweep of the DAC code fell back on gmin stepping at about half the codes and
   stopped at code 348 with "timestep too small", naming enable_n in the bias. An 8-fin enable
   pull-down moved the stop to code 438, and with enable_n held by a source it moved to fast_n at
   code 540, so neither control inverter is the cause. A larger DC iteration limit (itl2 500)
   changed nothing, and dropping vntol from 1e-9 to the default stopped the sweep at code 318.
   The code bits jumped by a whole rail from one point to the next, and Newton, started from the
   previous code's solution, did not converge at the sweep's tolerances. The sweep now steps an
   eighth of a code, and over the second half of each code the bits ramp to the next code's, so
   every point starts near its solution. At ff the sweep completes with gmin stepping only at its
   first point. At tt it takes 8 s instead of 33 s, and its 257 currents agree with the whole-code
   sweep within 3e-4 LSB.

Probe stopped at ff
   With the fit and the settle run passing at ff, the probe (every block on transistors, pump
   off) stopped with "timestep too small" 8 ps after its second full fb edge, at 7.255 ns. In the
   last steps the bbpd's tail fell 0.3 V in one 2 ps step, as fb sampled a reference that had been
   low for half a period. The fb edge at 3.25 ns had sampled a low reference too and passed. With
   the reference 2 ns later, so that both edges sampled it high, the same deck ran to 9 ns with the
   same fb edges. The probe's reference now rises once and stays high, since with the pump off fb
   does not depend on it, and the probe deck at ff then runs to 9 ns with fb edges at 0.2469,
   3.2469 and 7.2471 ns, as before. The bbpd itself was not changed. An acquisition that samples a
   low reference at ff stops the same way (Settle run stopped at ff when fb sampled a low
   reference, below).

Integral coefficient 29% above the model at ff (open)
   The transistor runs at ff, run by hand from the settle run's final code at k = -4, fitted ki
   1.599 ps a code against 1.238 in the model, outside the 20% that the bench's lock check allows,
   while gp (0.1994 against 0.1967) and agreement (1.82%) were close. At tt ki was 1.504 against
   1.395 and at ss 0.821 against 0.814. With the final blocks the bench at ff on commit 8143d7c
   fitted 1.939 against 1.260 ps a code at k = -5, 54% above the model (doc/loop_bringup.rst). The
   DAC's charge at each code change, found at tt (next note), is the likely cause, but no run has
   shown it at ff.

Integral coefficient 42% above the model at tt with the 112-fin pump (open)
   In the clean-clone CI run of commit 600e4ea the settle run at tt locked (static error 0.205 ps)
   and the transistor runs counted 16 in every cycle, with half differences of 100.0, 77.2, 59.0,
   45.6, 34.4, 26.4, 19.7, 14.3, 10.9, 7.7 and 4.2 ps against 100.0, 77.6, 59.6, 46.3, 35.4, 27.4,
   20.7, 15.5, 12.0, 8.7 and 5.7 ps in the model, and gp 0.2275 against 0.2241. The integral
   coefficient fitted to them was 1.588 against 1.115 ps a code, outside the 20% check, so
   lock_tt read 0. The pump's β had been raised to 0.28 at code 0 for the bandwidth at ss, which
   took the bench's step at pump code 7 from k = -3 to k = -4. At ss the same bench gave 1.072
   against 1.002.

   First, the fit's conditioning. At k = -4 the half difference of the two runs' codes moved by
   at most 1 LSB in ten cycles, mostly the sigma-delta's dither. In the model, 0.3 ps of rms noise
   on the response spread the fitted coefficient by 25% (10% at k = -3 and 4% at k = -2), and the
   model's own coefficient moved from 0.98 to 1.42 ps a code with the preset's fraction. With the
   transistor runs at pump code 0 (β 0.282 up, 0.274 down at tt) the same choice of k gives k = -3
   and the codes move 1.5 LSB. The whole bench at tt with that change (signoff sim, settle run
   unchanged) still gave 1.384 against 1.080 ps a code (28%), gp 0.1722 against 0.1705 and
   agreement 2.19%.

   Then the cause. In that run the leading run, whose code stepped between 533 and 535, followed
   the model within 0.5 ps, while the lagging run, whose code toggled between 535 and 536, pulled
   in about 1 ps more than the model at each toggle. A deck of the bias, the DAC, the ring's diode
   and header and the pump, with the codes toggled every 8 ns through the bench's drivers, showed
   the DAC drawing charge from vctl at each code change. An off bit lets its drain fall to vss, and
   turning it on draws the drain's charge from vctl, which the ring takes as extra current. The
   phase this adds at tt is +1.08 ps at 535 to 536, +0.74 ps back, +1.70 ps both ways at 527 and
   528, and +11.2 ps at 512 to 511. The model has no such term.

   A DAC whose off bits keep flowing into vdd through a dump switch (a quarter of the bit's switch,
   gated by a one-fin inverter of the code) was run by hand. The same deck gave at most 0.17 ps at
   every carry up to bit 5, and -0.7 to +2.5 ps at the carries into bits 6 to 9. The fit, the
   probe and the two transistor runs at tt with it (pump code 0, k = -3, started from the final
   code 534.695 of the settle run above) gave gp 0.1721 against 0.1706, the integral coefficient
   1.105 against 1.071 ps a code (3.2%), agreement 0.69% and power 7.21 mW. The steered DAC is not
   in the blocks yet. With it the model fit's pump deck at ff (-20 °C) lost its operating point on
   KLU, although it ran on Sparse, and on KLU with dump switches of 1, 1/2 or 1/8 of the bit's switch. The
   DAC table's DC sweep of the code also stopped within a dozen codes, so every bench with the DAC must
   be run at every corner before it is taken in. The transistor runs stay at pump code 7 until
   then, since pump code 0 alone does not close the gap.

Steered DAC at the corners (open)
   After the run by hand above, the steered DAC was run with the loop's DAC table taken from one
   operating point a code, the model's pump deck on Sparse and the loop bench's transistor runs at
   pump code 0. signoff sim gave: loop at tt locked 1 (integral coefficient 1.138 against 1.058 ps
   a code, gp 0.1721 against 0.1707, static phase error 0.533 ps, agreement 0.86%, power 7.21 mW,
   48.5 CPU minutes); loop at ss locked 1 (0.850 against 0.840, gp 0.1403 against 0.1411,
   0.100 ps, 41.2 CPU minutes); the ring, model, detector, glitch and divider benches at ff with
   every row met. At ff the loop's fit stopped in the pump's DN sweep at 0.42 V (7 and 14 steps
   alike), and the phases bench at 3.0 GHz stopped at seed 8's operating point, ngspice naming
   xbias.enable_n both times, as in the bias's earlier failures at ff. The bias's operating point
   at ff must hold with this DAC before it is taken into the blocks.

Settle run stopped at ff when fb sampled a low reference
   In the clean-clone CI run of commit 600e4ea the settle run at ff stopped with "timestep too
   small" and no node named, after a fit that ended normally (band 8, lock code 442.13). Run alone,
   the settle deck stopped at the same point (52.693 ns) with Sparse in place of KLU and with the
   transient iteration limit raised to 1000, and at 48.690 ns with a maximum step of 1.998 ps. Both
   points are fb edges about 39 ps ahead of the reference, so the bbpd sampled a low reference. In
   the last accepted steps the bbpd's clock rose through 0.35 V and its tail fell 0.2 V within one
   step, with data low and both pair devices nearly off, and the next step failed at every length
   down to the minimum. The acquisition at ff now passes from 58 ps late to 40 ps early, and fb had
   led at five edges before the one that stopped.
   A deck of ref_rx and bbpd alone, with fb drifting 1 ps a cycle further ahead of the reference,
   stopped the same way at its fourteenth edge (about 25 ps early), so neither the pump's DN switch
   nor the 20 pF bias filter is needed for the stop. Which of the two moved the acquisition into it
   was not isolated. The same deck ran 30 edges from 12 to 41 ps early with a maximum step of 1.499
   ps or 0.999 ps, and also at 1.999 ps with 1 fF added on the tail (a diagnosis, not a change), and
   with the PFD added it ran 40 edges at 1.499 ps. The settle run at ff now steps at most 1.499 ps.
   Its ring is behavioural, so the step moves none of the fitted figures. The bbpd is unchanged, and
   the fit, the probe and the transistor runs keep 1.999 ps, since the lock code is found at that
   step. The bench under signoff sim at ff on commit 8143d7c then ran through. Its settle run led
   the reference at eleven edges by up to 39.7 ps and locked, and its transistor runs at 1.999 ps
   completed (doc/loop_bringup.rst).

Pump operating point failed at ss
   With UP held, a fresh operating point of the pump on the ring's diode failed at ss. UP and DN
   are now raised by DC sweeps from the idle operating point.

DAC sweep slowed by gmin stepping
   A DC sweep of the DAC code with the pump on vctl failed, because the pump's switch nodes have no
   operating point while it idles (singular matrix), and without the pump every code still needed
   gmin stepping, about 70 ms a code. The fit sweeps the DAC into the ring's diode and header with
   only the pump's diode on irep, over 257 codes around the expected lock code.

Settle run at a 2.999 ps step
   The settle run at 2.999 ps had stopped at tt in cycle 57 with "timestep too small". With the
   bbpd's tail carrying 0.5 fF for its diffusion (bbpd above, detector bench), the whole settle run
   at 2.999 ps (fit and settle of benches/loop.py by hand on commit 91298f3, first-cut DAC) ran
   through at tt and ss. At tt it settled after 25 cycles to the same final code as at 1.999 ps
   (534.695) with a static phase error of 0.498 ps against 0.411 ps, in 8.18 CPU minutes against
   13.34. At ss it settled after 36 cycles, static phase error 0.985 ps, final code 659.051, in 9.30
   CPU minutes. At ff it stopped at 28.7 ns, so the settle run keeps 1.499 ps there and takes
   2.999 ps at tt and ss.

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

Multiply-accumulate datapath above 9,000 cells
   The first design for a smaller meter widened the shared multiplier into a Booth multiply-accumulate
   unit with a 68-bit accumulator, a multiplicand that shifted both ways and the meter driving it a
   cycle at a time. The generic synthesis gave 9,458 cells for the logic, 2,521 of them in the unit
   and 3,845 in the meter, because every operand and every shift mode became another input of a
   68-bit multiplexer. The segment arithmetic now runs a bit a cycle, each operand read through a bit
   multiplexer at its own offset, on the multiplier as it was.

Three write ports into the quotient
   The first serial meter synthesised to 6,255 cells on its own. The quotient register was written
   from the sum pass, the division and the read-out of J, and the two short registers from both trend
   passes, each at its own index expression. One write port a register, at the position less an
   offset set at the start of each pass, brought the meter to 5,364 cells, and one clear beside it to
   5,197.

Short segments lost with the serial arithmetic
   The first run of jitter_meter_tb on the serial meter failed 91 checks. A segment's arithmetic takes
   about 80 to 230 cycles, so windows of several 32- or 64-cycle segments lost their later segments
   and gave no result, and the testbench, which waited up to 150 cycles and then two more, saw the
   result of a window held on the last sample. The meter's rule is unchanged (a segment that ends
   while the one before is worked is lost), and the testbench now uses segments of 128 cycles or more
   in windows of several, and drops enable as soon as the windows fed have given their results. The
   cosimulation smoke test expected valid at 281 and 409 ns and now expects the first window's result
   at 549 ns, with the deck run to 600 ns.

Python logic took a segment a cycle early
   In model/logic.py the job registers took a finished segment before the state machine decided its
   step, so the twin left IDLE a cycle before the RTL. A comparison of every meter register each
   cycle against Icarus, on random walks in a testbench under build/, found it at the first segment.
   The twin now takes the job after the step, as the flip-flops do.

Noise
-----

Bias noise sets the jitter estimate
   The estimate (``python3 -m model.noise``, schematic) was 5.22 ps at tt, 3.59 ps at ss and
   6.87 ps at ff at the lowest pump code with the first-cut bias, and 4.25 ps at tt with the
   flat-law bias, against 4 ps. Bias and DAC gave 97 to 99% of the variance, nearly all of it the
   bias block's own noise through the nbias filter (100 kΩ, 3 pF). At tt the filter resistor's
   thermal noise gave 3.60 ps and the rest of the bias 2.04 ps, because the 0.53 MHz corner still
   passes them from 0.5 to 10 MHz, where the loop's high-pass lets oscillator noise through.

   The filter capacitor is now 20 pF (80 kHz), and the bias core and reference carry four and eight
   times their current for matching (see "Bias current spread under mismatch"), which also lowers
   the core's relative noise. The same command gives 1.27 ps at tt, 1.25 ps at ss and 1.41 ps at ff,
   of which the bias's own part is 0.83, 0.66 and 1.11 ps. The DAC and the ring's diode now set
   about half of the bias and DAC share. A 30 pF capacitor could not be charged within the bias
   wait (see "Filter capacitor slower than the bias wait").

Jitter over 4 ps at ff after the range redesign
   The model bench (signoff sim, schematic) printed jitter_ps = 3.077 at tt, 2.784 at ss and 4.755
   at ff, each at the pump code and k that the model's trim chose at ratio 16. At ff bias and DAC give
   4.72 ps of it at pump code 3 (gp 0.168), so the bias block's noise still sets the estimate. Not
   fixed here, since the bias belongs to the ring, DAC and bias design.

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

Cold start at ss geared down while slipping
   The model bench at ss on the merged design printed coldstart_us 10 for one of its 32 target
   positions. At target 19 (ring 5.28% faster than at band 0, mid-code) the search took band 1, where
   the target lies near code 810. With the code at mid-code the loop slipped about once every 27
   cycles. Every slip changes the retimed decision twice, once at the zero of the phase and once at
   its wrap, and the sequencer took both as sign changes, so k fell from +2 to −5 within the first four
   slips. The code then rose by about 1/32 LSB a cycle and stood at 583 at cycle 2250. The
   sequencer now takes lock_detect's slip flag (an fb count other than one in the cycle) and raises k
   by one at each slip up to +2, ahead of any sign change in the same cycle, in rtl/sequencer.sv and
   model/logic.py alike. The same case then reached code 810 after one slip and settled after 597
   cycles. The model bench at ss under signoff sim then printed coldstart_us 1.736 to 2.388 and
   relock_us 0.668 to 1.66, and 1.8 to 2.508 and 0.66 to 2.008 with doubled wire loads. The relock
   case from ratio 14 at ss below had the same cause.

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

Trim at its limit with tables from the fitted corners
   The tables were generated again from ``model/corners/tt.json`` of the range redesign (γ = 0.619
   and Ceq = 2269 over the lock codes of ratios 12 to 16, β = 0.211 to 0.303 by pump code) in place of
   γ = 0.6, Ceq = 2200 and the design β. The logic bench then read σe in the first window −4%, +19%
   and −19% from the plant's at tt, ss and ff, and start_up_ss (2.25 ps read, 1.90 ps in the plant)
   and lock_one_millisecond (tt, 2.04 ps read, 1.78 ps) still ended with trim_at_limit set. The range
   in which the best pump code lies inside 0 to 7 runs only from 1.355 to 2.010 ps at the preset code.
   The estimate moves with the corner's own Ceq (2546 at ss, 2132 at ff, and J is proportional to it)
   and γ (τc rises as gp falls), and it scatters by about ±15% from one 2048-cycle window to the next
   at tt. Tables on the geometric mean of the three corners left ss at +14% and ff at −22%, with the
   same miss at ss, so the committed tables take tt. Both cases stay in as listed misses. A cure
   needs a wider span of pump codes or an estimate that does not hang on the corner's Ceq.

Trim flagged a pump code that was only past its optimum
   The two misses above came from the flag, not from the loop. trim_at_limit was set whenever σe lay
   outside 1.355 to 2.010 ps, the range in which the jitter optimum falls between pump codes 0 and 7.
   That range is set by the pump's β span of 1.45 and the assumed detector-side noise, and it says
   nothing about whether a setting meets bandwidth and peaking. Beyond it the table already chose the
   end code, and k still gave ζ ≥ 2 there (pump code 7, k = −8 at 2.25 and 2.04 ps). The check against
   the range was removed from trim.sv and model/logic.py, so trim_at_limit is now set only when k must
   be clipped, which is where the top pump code cannot damp at the floor or k would exceed +2. The
   logic bench then printed failures = 0, and calibration_cannot_succeed still sets the flag (σe read
   0.06 ps, k = −10, pump code 7). The estimate's corner error remains, so at ss and in the long tt
   case the trim takes pump code 7 where the plant's σe would take 6 and 4. The model bench on the
   committed corner files (``--parameters``, no fit) then left trim_at_limit clear at every ratio at
   tt, ss and ff, with peaking at most 0.87 dB and trim_us 8.26. At ss it read σe 2.16 to 2.97 ps and
   took pump code 7 at every ratio, against 1.46 to 1.53 ps in the model at the trimmed setting.

Acquisition without end
   The first 50 of the logic bench's random register sequences, run in the model alone through
   model/logic.py of commit bda8d31, left 11 neither locked nor flagged after 6000 quiet cycles, most
   at band 0 in acquisition. A band override set during the search made every count read the
   overridden band, the search chose band 0, and once the override was cleared the loop slipped at
   every cycle with the accumulator near mid-code, so the DAC-end rule never fired. Acquisition now
   times out after 2048 cycles with loss_of_lock and a new search, a search or walk gives way to
   acquisition while the band is overridden, and clearing the override starts a search, in the RTL and
   model/logic.py alike. The 200 sequences of the logic bench then ended in lock or with a flag.

A stale search ended the next one
   With the sequencer taking any done, the case run_toggled_through_the_search (run cleared at each
   offset into a search and set the next cycle) failed at offset 221: the old search's done arrived
   two cycles into the new search, acquisition started, and band_search stepped the band and counted
   for 40 cycles with the pump on. band_search now drops a search or walk as soon as the sequencer
   leaves it, and each done carries the tag of the start it answers. All 81 offsets then ran their full
   search.

Pump on for a cycle of an abandoned count
   In band_override_through_the_search the harness counted one cycle with the pump on while
   band_search counted: the override moved the sequencer to acquisition, and band_search dropped the
   search only on the next edge. band_search's busy is now gated by its enable, so a dropped search
   stops counting in the cycle the sequencer leaves it, and the count is never used.

Sequential meter behind 16-cycle segments
   The first run of jitter_meter_tb on the shared multiplier failed 127 checks. The arithmetic of a
   segment takes 15 to 25 cycles, so 16-cycle segments in windows of several lost segments and gave no
   result. The other failures were inputs that no integral path makes (random jumps, steps of 8192 at
   k = −3), which the meter now drops, since it forms its sums by adding steps of ±2^k. A segment that
   ends while the one before still waits is now lost with its window, and the testbench runs walks,
   with windows of several segments at 32 cycles or more. The product's segments are 2048 and 16,384
   cycles long.

Logic above a few thousand cells
   The first version with the shared multiplier synthesised to 13,139 generic cells, 9,345 of them in
   jitter_meter, where a loop that found the trend term's leading one added the shift inside the loop
   (41 adders) and the saturated slope term was shifted on 118 bits. With one right shifter shared by
   the slope terms, the window's mean and J, and the leading one found by halves, the logic gives
   12,435 cells and 1,102 flip-flops against 38,026 and 1,491 with the parallel products. The raw-unit
   datapath that keeps the results equal to the parallel meter's holds most of the rest.

Logic still above a few thousand cells
   With the segment arithmetic a bit a cycle the logic gives 8,849 cells and 1,175 flip-flops (12,518
   and 1,102 for commit 76ca82b on the same synthesis). The meter's sample path, whose per-cycle sums
   must stay exact, and the other modules hold about 6,200 cells before any segment arithmetic, so
   the aim of under 6,000 is not met. The meter's serial arithmetic holds about 2,900.

Loop model
----------

Peaking over 2 dB on the first-cut DAC's carries at ss
   Once the model bench judged bandwidth and peaking on the largest effective step within the lock
   code's reach as well as beside the lock code, its run on the committed ss file (``python3 -m
   model.bench --corner ss --parameters model/corners/ss.json``, model) found carries into the upper
   bits of 4.30 to 4.54 LSB in reach at every ratio, where the trimmed loop peaks by up to 3.94 dB (21
   of 40 lines over 2 dB). The cause is the first-cut DAC's separate low-bit mirror, whose 31 LSB
   fall short of a 32nd of the upper bits. The fix is the segmented DAC with every cell on one gate.
   At tt the bench's own run (signoff sim, commit 711d451) found 2.28 to 2.37 LSB and at most
   1.24 dB.

Fit's DAC sweep stopped at code 0
   After the bias redesign the fit's DC sweep of the DAC from code 0 at reltol 1e-7 lost its operating
   point at tt (gmin and source stepping failed, then 'timestep too small' at xbias.enable_n), and a
   sweep at 1e-5 on KLU stopped at code 506. The committed corner files were fitted with the DAC
   decks at 1e-5 on KLU, whose sweeps meet code 0 but not code 506. The DAC decks now solve at 1e-6
   on Sparse, and the corner fit's DAC table from them agrees with the committed files within 0.001
   LSB at tt, ss and ff. With the 20 pF bias the model bench's DC sweeps of the upper and lower bits
   stopped again (at code 538 at tt), and on KLU one code in about a hundred had no operating point
   even when solved alone, so the model's table and the few points of the loop's fit are now one
   operating point a code on Sparse (257 codes took 88 s at tt). The loop's 257-code table keeps the
   eighth-code sweep with the bits ramped between codes, which ran at every corner in the last CI run.

Bandwidth under 6 MHz after the range redesign
   With the fitted β of 0.211 at pump code 0 (0.233 planned) and γ of 0.61 to 0.63 at tt, 0.52 to 0.54
   at ss and 0.66 to 0.70 at ff, the lowest pump codes give 5.87 MHz at tt and 5.08 MHz at ss. All
   eight codes need gp from about 0.135 to 0.28 at every corner, and γβ runs from 0.107 (ss, code 0)
   to 0.216 (ff, code 7), so β would have to rise about 1.35 times with its span narrowed. A pump unit
   source of 112 fins in place of 83 (a copy, not committed) raised the held UP β at ss to 0.288 to
   0.381, but DN only to 0.246 to 0.265, because the DN source runs out of headroom at ss, and the
   detector bench at ss (no seeds) then printed updn_error_pct = 34.53 against 15.27 with 83 fins.
   Not taken. Attempts so far: the first pump sizing for γ = 0.6, and this one.

Relock from ratio 14 at ss
   In the relock run from 14 to 13 the cold start at 14 did not lock within 4000 cycles. The search
   read 66 at band 1 and took band 2, where the target lies 6.3% above mid-code. The proportional path
   cannot hold that offset, the loop slips, every slip changes the decision, the gearing takes k down
   to −5 within the first slips, and the code then rises 1/32 LSB a cycle, about 5000 cycles for the
   260 codes needed. The same mechanism was met in the ratio change from 16 to 12 (logic). Fixed with
   the cold start at ss (logic), after which every relock pair at ss settled within 1.66 µs.

Noise search window at ss with doubled wire loads
   At ss with wscale 2 the estimate stopped with "the edges span less than half a cycle": the slowest
   band runs near 1.7 GHz there and the search measured each setting over 0.35 ns. It now measures
   over 0.45 ns.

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
   With the base source and sink at 92 fins (β 0.237 pulsed at ss) the model bench printed bw_mhz
   of 5.421 to 7.954 at ss, 10 of 40 lines under 6, and 6.273 to 9.541 at tt. At 112 fins (Pump β
   too low for the bandwidth at ss, above) it prints these figures, from its fit at each corner:

   ======  ===============  ==============  =========  ==============  ==============  =======  ===========
   corner  bw_mhz           peaking_db      jitter_ps  coldstart_us    relock_us       trim_us  cpu_minutes
   ======  ===============  ==============  =========  ==============  ==============  =======  ===========
   tt      7.719 to 11.157  0.082 to 0.292  1.046      1.612 to 2.024  0.860 to 2.692  8.26     4.43
   ss      6.468 to 9.106   0.184 to 0.616  0.918      1.608 to 2.156  0.644 to 1.556  8.26     6.08
   ff      8.674 to 12.647  0.079 to 0.279  1.193      1.620 to 1.768  0.660 to 2.656  8.26     4.68
   ======  ===============  ==============  =========  ==============  ==============  =======  ===========

   The ss run was made under signoff sim, and the tt and ff runs by hand with the script. Every
   line of bandwidth, peaking, cold start, relock and trim time lies inside its row at the three
   corners, and the row bandwidth is met. The model bench at doubled wire loads was stopped before
   its end and gave no figure.

Cold start and relock at ss
   At ss γ is 0.48 and the band step about 8.7%, so the DAC's ±11% of Ictl moves the ring by only
   about ±5%. In 4 of 32 cold starts the search picked a band whose reach falls short of the target,
   the accumulator sat at a DAC end and a loss of lock started the search again, and the change from
   ratio 14 to 15 ended the same way. The range redesign with its wider DAC addresses this; the rows
   cold_start and relock are open.
