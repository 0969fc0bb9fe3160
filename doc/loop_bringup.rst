Loop bench
==========

The whole loop on transistors costs about a minute of CPU a reference cycle on this machine, so a
run from preset codes through acquisition and 32 held cycles would take hours a corner. The loop
bench (``benches/loop.py``, the command of the signoff bench ``loop``) therefore makes the two runs
that the specification allows in its place, at the corner signoff gives it, with ratio 16 (4.0 GHz).
Each figure names the run that made it. Every run is noiseless, at a maximum step of 1.999 ps
(1.499 ps for the settle run at ff) with KLU and trap integration, and the logic of
``benches/loop_logic.sv`` acts through d_cosim (see doc/cosim.rst).

Fit
---

``model/fit.py`` first measures, on the corner's header and netlist, what the two runs and the
model need. Nothing is carried over from another bench or corner.

=============================== ===========================================================
Measurement                     Deck
=============================== ===========================================================
Band nearest the target         ring with its real loads at mid-code, lowest, middle and top
                                band, 2.0 ns from a running state
Ring frequency, three codes     same deck at the chosen band, 2.5 ns, codes 96 apart around
                                the expected lock code
Ictl of every code in a window  DC sweep of 257 codes in eighth-code steps, the bits ramped
                                between codes, the DAC into the ring's own diode and header,
                                reltol 1e-6 on the Sparse solver
Pump current, UP and DN held    DC sweeps of UP and of DN from the idle operating point,
                                pump on vctl at the lock code
=============================== ===========================================================

The real loads are the eight phase_buf into 30 fF, div_buf with its three dummies, presc23, the
pump on vctl, idac and bias. The ring law is ln f = a + b·x + c·x², x = ln(I/I0), through the three
codes, with I the diode current that the DAC sets. γ is its slope, Ceq is Ictl over the DAC step at
the lock code, and the pump's β is the rise (UP) or fall (DN) of the diode current as a share of it.
The fitted parameters are written to ``parameters.json`` in the run folder, in the format that
``model.Parameters.load`` reads. Its DAC table covers 257 codes around the lock code and its ring
law one band, so a model run that leaves them (a band search, for example) stops with ModelError.

Settle run
----------

Every block except the ring, the divider and the phase buffers is transistors: ref_rx, pfd,
cpump, bbpd, idac and bias. The reference enters ref_rx through 200 Ω with 25 ps edges. The ring
and divider are ``benches/behavioural/ring_fitted.sp``: vctl sees the ring's own diode and header,
copied from the ring's subcircuit at run time, with the header's drain loaded by the rail voltage
over the header's current from the fit. A phase integrator follows the diode's current through
the fitted law divided by 16, and fb is driven by a copy of the swallow counter's output inverter.

The run starts at the code where the model's ring is 0.5% slow, so a frozen or inverted integral
path would leave an error near 150 ps, and with fb 60 ps late at the first compared edge. The
pump code is 7 and not the lowest code of the sequencer's acquisition, because at code 0 the
settle run at tt needed about 100 cycles to settle (doc/failures.rst, loop bench). The step starts
at k = +2 and is halved at each change of the bang-bang decision down to k = -5, and the jitter
estimator takes the last 24 cycles (16-cycle windows) with the gearing stopped, so that one k holds
through its window. The run lasts as many reference cycles after the pump is released as the model
needs to settle within 10 ps from the same start, plus the 32 held cycles and 8 more (81 at tt,
97 at ss and 79 at ff). ``locked`` asks that the last 32 of them lie within 10 ps with one fb edge each, and the
static phase error is the magnitude of their mean. The settle run also saves
``loop_settle.png``, the phase error per reference cycle.

Probe
-----

After the settle run, the whole transistor deck runs 9 ns at the predicted lock code with the
pump held off. Its reference rises once, at 0.7 ns, and stays high. It checks that the divider counts 16 ring cycles between fb edges after its first,
partial period, gives the ring's frequency in the loop deck against the model's, and records the
fb edges from which the transistor runs place their reference.

Transistor runs
---------------

Two runs of the whole transistor deck, the phase buffers into 30 fF included, start from the
settle run's final accumulator with the reference placed from the probe's fb edges (scaled to the
new code's frequency) so that fb is 100 ps late in one run and 100 ps early in the other at the
first compared edge. They run ten reference cycles in parallel at the pump code of the settle run
and a fixed k. k is the largest value for which the model's response, with a pump 20% stronger
than fitted, still shrinks in every cycle and ends above 2 ps, so that the integral coefficient
is as large as the check allows.

The runs are judged on half the difference of their errors, d(n), which cancels a small frequency
offset that both share. d must shrink in every cycle, and every cycle of both runs must count 16.
gp and the integral coefficient ki are fitted to d(n + 1) - d(n) = -gp·d(n) - ki·(c(n) - c(0)),
with c the half difference of the codes in force, on the transistor runs and on the model's
response to the same starting errors, and each must lie within 20% of the model's.
``agreement_pct`` is the rms difference of the two d over the eleven compared edges as a share of
the model's rms. ``power_mw`` is the mean current of vdda, which feeds the analog blocks and the
phase buffers, times vdd, over the ten cycles of both runs.

``locked`` is 1 only when the settle run holds lock and the transistor runs pass all three checks.

Results
-------

The table gives the bench's figures and the numbers behind its checks, each from the run named in
its first column. Every figure is from the schematic (transistors), the settle run's with the
fitted behavioural ring and divider, and every run is noiseless, so J shows the deterministic limit
cycle of the bang-bang path and is no random jitter.

=========== =========================================== ========================== ========================== ==============
Run         Figure or check                             tt                         ss                         ff
=========== =========================================== ========================== ========================== ==============
fit         band, predicted lock code                   3, 533.11                  0, 653.91                  8, 442.01
fit         γ, Ceq                                      0.609, 2314                0.504, 2663                0.662, 2118
fit         β with UP held, with DN held (code 7)       0.302, 0.278               0.296, 0.246               0.303, 0.288
settle      first error, settled after (model)          59.0 ps, 46 (41)           57.8 ps, 55 (57)           58.5 ps, 30 (39)
settle      final code                                  532.986                    654.147                    442.110
settle      static_phase_error_ps                       1.238                      1.172                      0.245
settle      estimator_j                                 3.9297                     3.5703                     2.3633
settle      locked (settle run alone)                   1                          1                          1
probe       ring in the loop deck against the model     -65 ppm                    -155 ppm                   stopped
probe       ring cycles between fb edges                16                         16                         (not run)
transistors k, half difference after ten cycles (model) -3, 9.2 ps (9.7 ps)        -1, 9.3 ps (9.4 ps)        (not run)
transistors gp (model)                                  0.1877 (0.1852)            0.1390 (0.1394)            (not run)
transistors ki in ps a code (model)                     1.504 (1.395)              0.821 (0.814)              (not run)
transistors ring cycles between fb edges, both runs     16                         16                         (not run)
transistors agreement_pct                               0.99                       0.27                       (not run)
transistors power_mw                                    6.670                      5.493                      (not run)
both        locked                                      1                          1                          no figure
both        cpu_minutes                                 38.57                      41.69                      23.69, stopped
            (fit, probe, settle, transistor runs)       (2.18, 2.13, 12.64, 21.63) (2.41, 1.72, 17.91, 19.65) at the probe
both        wall time of the bench                      27.9 min                   33.1 min
=========== =========================================== ========================== ========================== ==============

Each column is the bench under ``signoff sim``: tt at commit 3ebf47e, ss at commit b8f559b and ff
at commit b8f559b. The tt and ss runs met every check. At ss the settle run settled within 10 ps
after 55 cycles against 57 in the model from the same start, and the transistor runs' half
difference fell from 100 ps to 9.3 ps in ten cycles against 9.4 ps in the model.

At ff the fit and the settle run passed, and the probe stopped with "timestep too small" when an
fb edge sampled a low reference (doc/failures.rst, loop bench). The probe's reference now rises
once and stays high, and the same probe deck then runs at ff, but the bench has not been run again
at ff since, so ff has no transistor figures from the bench. The fit, the changed probe and the two
transistor runs were then run by hand at ff (commit 3ebf47e), starting from the settle run's final
code as printed (442.110). The probe counted 16 with the ring 38 ppm below the model. At k = -4 the
half difference fell from 99.5 ps to 7.4 ps against 8.5 ps in the model, every cycle counted 16, gp
was 0.1994 against 0.1967 and agreement 1.82%, but ki was 1.599 ps a code against 1.238 in the
model, 29% above it, so the bench's check of the coefficients would fail and locked would read 0
at ff. Its cause was not looked into.

The blocks changed after those runs: the bias filter grew to 20 pF with its core sized for
matching, and the pump's DN switch became a PMOS behind its own inverter with a 112-fin source and
sink (β 0.28 at pump code 0). The clean-clone CI run of commit 600e4ea then gave, from the same
bench:

=========== =========================================== ========================== ========================== ==============
Run         Figure or check                             tt                         ss                         ff
=========== =========================================== ========================== ========================== ==============
fit         band, predicted lock code                   3, 533.32                  0, 655.64                  8, 442.13
settle      static_phase_error_ps, locked               0.205, 1                   0.254, 1                   stopped
settle      estimator_j                                 1.6719                     2.0938                     stopped
transistors k                                           -4                         not recorded               (not run)
transistors gp (model)                                  0.2275 (0.2241)            0.1835 (0.1831)            (not run)
transistors ki in ps a code (model)                     1.588 (1.115)              1.072 (1.002)              (not run)
transistors agreement_pct, power_mw                     2.01, 6.984                0.63, 5.753                (not run)
both        locked                                      0                          1                          no figure
both        cpu_minutes                                 56.02                      53.66                      6.83, stopped
=========== =========================================== ========================== ========================== ==============

At tt the coefficients' check failed on ki (42% above the model) while every other check held, and
at ff the settle run stopped with "timestep too small" at 52.7 ns (doc/failures.rst, loop bench).

With the settle run at ff stepping at most 1.499 ps (doc/failures.rst, loop bench), the same bench
under ``signoff sim`` at ff on commit 8143d7c ran through. The settle run started 58.1 ps late, led
the reference at eleven edges by up to 39.7 ps, settled within 10 ps after 26 cycles against 27 in
the model, and held lock with a static phase error of 0.306 ps (final code 442.722, estimator_j
1.2109). The probe counted 16 with the ring 68 ppm below the model. At k = -5 the transistor runs'
half difference fell from 99.4 ps to 3.7 ps against 5.0 ps in the model, every cycle counted 16, gp
was 0.2526 against 0.2465 and agreement_pct 2.95, and power_mw was 8.851. The integral coefficient
was 1.939 against 1.260 ps a code, 54% above the model, so the coefficients' check failed and locked
read 0, as at tt. The bench took 65.08 CPU minutes (fit 3.28, probe 3.17, settle run 25.09 and the
two transistor runs 33.54) and 48 minutes of wall time.

The clean-clone CI run of commit 33e3d96 repeated every figure of the tt and ss columns above and of
this ff run. Its CPU was 52.25 minutes at tt (fit 3.33, probe 2.76, settle run 19.32 and the two
transistor runs 26.82), 50.41 at ss (3.38, 2.51, 19.50, 25.01) and 58.04 at ff (3.44, 2.84, 24.60,
27.16), with every core of the machine busy.

The plot below is the settle run at tt of commit 3ebf47e in the first table.

.. image:: plots/loop_settle_tt.png

A deliberate test bug that freezes the integral path (tests/faults/integral_freeze.patch, the step
shifted the wrong way) was applied to a copy of the project and the bench run there at tt by hand,
before the range redesign: the settle run held fb 118 to 120 ps late from the preset code, the
transistor runs fitted an integral coefficient of 0 against 0.43 ps a code in the model, and the
bench printed locked = 0 (static_phase_error_ps 117.8, agreement_pct 6.38) in 50.6 CPU minutes.
signoff runs the same patch as the fault integral_freeze against the row lock_tt.

CPU
---

The bench's CPU under ``signoff sim`` was 38.57 minutes at tt (fit 2.18, probe 2.13, settle run
12.64 and the two transistor runs 21.63) and 41.69 minutes at ss (2.41, 1.72, 17.91 and 19.65),
against 48.7 minutes at tt before the range redesign (2.5, 2.7, 16.9 and 26.6). At ff the bench
stopped at its probe after 23.69 minutes. The longest chain is ss, 33.1 minutes of wall time with
two ngspice processes, against 27.9 minutes at tt. The settle run lasts the model's settling plus
40 cycles, 81 at tt, 97 at ss and 79 at ff, so its cost follows the model's settling at the corner.

A longer maximum step for the settle run was tried at tt (band 3, lock code 533.11), since that
run has no transistor ring. At 9.999 ps and 4.999 ps it stopped with "timestep too small" at 72 ps
and at 737 ps, the first reference edge. At 2.999 ps the first 30 cycles took 4.67 CPU minutes
against 6.47 at 1.999 ps, ending at the same code with errors within 0.26 ps of each other, but
the whole run stopped the same way at 229 ns, in cycle 57. The settle run therefore stays at
1.999 ps, and no settle cycle, final code or static phase error was compared over a whole run.

The probe is not folded into the transistor runs, because their reference is placed from the fb
edges that the probe measures, and the divider's phase after the operating point is known only
from a run. It costs 1.7 to 2.1 CPU minutes a corner.

Whole loop on transistors
-------------------------

``make loop-full`` runs ``benches/loop.py --full`` at tt: the fit and probe as above, then one run
of the whole transistor deck from the probe's corrected lock code, with fb 60 ps late, k = -6, pump
code 7 and 64 reference cycles, judged on its last 32 cycles. Its last run was made on commit
1d7eab5 (the range redesign with the fit's DAC table solved a code at a time, before the 20 pF bias
filter, the bias's matching and the PMOS DN switch of the pump), on 20 December 2026, by hand with
one ngspice process:

=============================== ===============================================================
Figure                          Value
=============================== ===============================================================
Band, lock code after the probe 3, 533.36 (ring at 3.99974 GHz in the probe)
First error                     60.0 ps
Settled (within 10 ps) after    8 cycles
Errors of the last 8 cycles     -1.2 -1.1 -1.1 -1.1 -1.0 0.1 -0.3 -0.4 ps
locked                          1
static_phase_error_ps           2.050
power_mw                        6.666
cpu_minutes                     65.81 (fit and probe included)
=============================== ===============================================================

.. image:: plots/loop_full_tt.png

Bring-up of the first loop
--------------------------

The first loop was closed with behavioural stand-ins for every block, which have since been
removed, and each block was then swapped for its transistors. Those runs found the lock code on
the ring, held the pump off for eight cycles, started with fb 60 ps late and ran 48 cycles at pump
code 0, at a maximum step of 1 ps or 0.999 ps. With every block behavioural the proportional path
took 14% of the error a cycle, and k = -6 was chosen from these runs.

=============================================== ======== ====== ============ ===== =======
Transistor blocks                               Settled  Locked Static error J     CPU
                                                after            (ps)               (min)
=============================================== ======== ====== ============ ===== =======
phase_buf, div_buf                              15       1      6.39         5.71  30.6
and ring, idac, bias, presc23, swallow          14       1      2.57         5.71  54.1
and ref_rx, pfd, cpump, bbpd (all transistors)  12       1      1.71         2.73  71.3
=============================================== ======== ====== ============ ===== =======
