Loop bench
==========

The whole loop on transistors costs about a minute of CPU a reference cycle on this machine, so a
run from preset codes through acquisition and 32 held cycles would take hours a corner. The loop
bench (``benches/loop.py``, the command of the signoff bench ``loop``) therefore makes the two runs
that the specification allows in its place, at the corner signoff gives it, with ratio 16 (4.0 GHz).
Each figure names the run that made it. Every run is noiseless, at a maximum step of 1.999 ps with
KLU and trap integration, and the logic of ``benches/loop_logic.sv`` acts through d_cosim
(see doc/cosim.rst).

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
Ictl of every code in a window  DC sweep of 257 codes, the DAC into the ring's own diode and
                                header, reltol 1e-7
Pump current, UP and DN held    DC sweeps of UP and of DN from the idle operating point,
                                pump on vctl at the lock code
=============================== ===========================================================

The real loads are the eight phase_buf into 30 fF, div_buf with its three dummies, presc23, the
pump on vctl, idac and bias. The ring law is ln f = a + b·x + c·x², x = ln(I/I0), through the three
codes, with I the diode current that the DAC sets. γ is its slope, Ceq is Ictl over the DAC step at
the lock code, and the pump's β is the rise (UP) or fall (DN) of the diode current as a share of it.
The fitted parameters are written to ``parameters.json`` in the run folder, in the format that
``model.Parameters.load`` reads. ``model/corners/tt.json`` and ``ss.json`` are those files from the
runs at tt and ss in the results below. Their DAC table covers 257 codes around the lock code and
their ring law one band, so a model run that leaves them (a band search, for example) stops with
ModelError.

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
needs to settle within 10 ps from the same start, plus the 32 held cycles and 8 more (79 at tt and
93 at ss). ``locked`` asks that the last 32 of them lie within 10 ps with one fb edge each, and the
static phase error is the magnitude of their mean. The settle run also saves
``loop_settle.png``, the phase error per reference cycle.

Probe
-----

After the settle run, the whole transistor deck runs 9 ns at the predicted lock code with the
pump held off. It checks that the divider counts 16 ring cycles between fb edges after its first,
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

============ =========================================== ============== ==============
Run          Figure or check                             tt             ss
============ =========================================== ============== ==============
fit          band, predicted lock code                   3, 570.67      0, 426.95
fit          γ, Ceq                                      0.591, 4686    0.472, 5201
fit          β with UP held, with DN held (code 7)       0.310, 0.294   0.303, 0.280
probe        ring in the loop deck against the model     -50 ppm        no operating
                                                                        point
probe        ring cycles between fb edges                16             (not run)
settle       first error, settled after (model)          58.5 ps, 37    57.8 ps, 50
                                                         (39)           (53)
settle       static_phase_error_ps                       0.640          0.800
settle       estimator_j                                 14.22          20.63
settle       locked (settle run alone)                   1              1
transistors  k, half difference after ten cycles         -2, 9.1 ps     (not run)
             (model)                                     (9.7 ps)
transistors  gp (model)                                  0.1804         (not run)
                                                         (0.1798)
transistors  ki in ps a code (model)                     0.558 (0.502)  (not run)
transistors  ring cycles between fb edges, both runs     16             (not run)
transistors  agreement_pct                               0.70           (not run)
transistors  power_mw                                    6.601          (not run)
both         locked                                      1              no figure
both         cpu_minutes (fit, probe, settle,            48.7 (2.5,     22.6, stopped
             transistor runs)                            2.7, 16.9,     at the probe
                                                         26.6)
============ =========================================== ============== ==============

The tt column is the bench under ``signoff sim`` at commit a4345bd, and a run by hand at commit
cd6515d that placed the settle run's first edge 58.5 ps late instead of 42.1 ps and gave the same
settled figures (final code, static phase error and J) and the same transistor figures. The ss column is a run by hand at
commit 9dc6db8, whose settle run lasted 93 cycles, and the same figures under ``signoff sim`` at
commit 371aeeb. ff has no column, because the fit stops there.

At tt the settle run settled within 10 ps after 37 cycles against 39 in the model from the same
start, and the transistor runs' half difference fell from 100 ps to 9.1 ps in ten cycles against
9.7 ps in the model. The plot below is the settle run at tt.

.. image:: plots/loop_settle_tt.png

At ss the fit and the settle run complete, but the whole transistor deck has no operating point
(doc/failures.rst, loop bench), so the probe and the transistor runs stop and the bench exits with
an error. At ff every ring run of the fit stops with "timestep too small" at the 1.999 ps step, so
the bench stops before its settle run. Both are open, and the loop rows stay pending at those
corners.

A deliberate test bug that freezes the integral path (tests/faults/integral_freeze.patch, the step
shifted the wrong way) was applied to a copy of the project and the bench run there at tt by hand:
the settle run held fb 118 to 120 ps late from the preset code, the transistor runs fitted an
integral coefficient of 0 against 0.43 ps a code in the model, and the bench printed locked = 0
(static_phase_error_ps 117.8, agreement_pct 6.38) in 50.6 CPU minutes. signoff runs the same patch
as the fault integral_freeze against the row lock_tt.

CPU
---

The bench's CPU at tt was 48.7 minutes under ``signoff sim`` (fit 2.5, probe 2.7, settle run 16.9
and the two transistor runs 26.6) and 47.6 minutes in the run by hand (2.6, 2.6, 17.2 and 25.2).
At ss the bench stops after its settle run, and at ff within its fit. That is over the 20 minutes a corner planned. The runs cost about 12 µs a device and
Newton iteration on the shared machine, against the 5.2 µs the plan assumed, the transistor runs
need 4.5 iterations a time point, and the settle run needs 80 cycles at about 13 s each. Wall time
at tt was about 30 minutes with two ngspice processes.

Whole loop on transistors
-------------------------

``make loop-full`` runs ``benches/loop.py --full`` at tt: the fit and probe as above, then one run
of the whole transistor deck from the probe's corrected lock code, with fb 60 ps late, k = -6, pump
code 7 and 64 reference cycles, judged on its last 32 cycles. This mode has not been run yet,
because the two cores were taken by the corner runs. The last whole-loop run on transistors is the
last row of the bring-up table below, made with the earlier bench at a 0.999 ps step and recorded
in commit 4dd4cdc on 20 December 2026: locked 1, static phase error 1.71 ps, 71.3 CPU minutes.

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
