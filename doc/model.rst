Loop model
==========

The loop model advances NELQA one reference cycle at a time. Its plant (``model/loop.py``) carries
the ring's phase between fb edges, the proportional kick of the charge pump, the bang-bang decision
and the divider, and its logic (``model/logic.py``) is the RTL of ``rtl/`` written out register for
register. Every parameter of the plant is fitted at the corner from the transistor blocks by
``model/fit.py``, and the fitted parameters of tt, ss and ff are committed in ``model/corners/`` so
that the PHY's daily runs need no simulator. The signoff bench ``model`` fits the blocks at its own
corner and runs the model for the rows bandwidth, peaking, trim_time, cold_start and relock, and the
noise estimate of doc/noise.rst for the row jitter.

Plant
-----

The ring of band b runs at

    ln f = a_b + b_b·x + c_b·x²,   x = ln(I / I_mid)

where I is the current of the ring's diode and I_mid the DAC's current at mid-code. The DAC table
gives I for every code, so γ = d ln f / d ln I = b_b + 2·c_b·x and Ceq = I / I_LSB follow at any band
and code. The state of the plant is the ring's phase since the last fb edge, counted in ring cycles.
At a reference edge the phase error e is the time to the next fb edge (fb lags, e > 0) or the time
since the last one (fb leads, e < 0). The bang-bang decision is 1 when e exceeds the detector's
offset. With the pump enabled the PFD's pulse lasts |e|, from the reference edge to a lagging fb
edge or from a leading fb edge to the reference edge. Its charge reaches the ring through the time
constant of vctl, tens of picoseconds, so the pulse does not move the fb edge that ends it, and the
ring gains the phase of a ring at f(I·(1 + β_up)) for |e| when fb lags and loses that of
f(I·(1 − β_dn)) when it leads. The proportional gain is therefore

    gp = f(I·(1 + β_up)) / f(I) − 1  lagging,   gp = 1 − f(I·(1 − β_dn)) / f(I)  leading

which is (1 + β_up)^γ − 1 and 1 − (1 − β_dn)^γ where the law has no curvature, and gp ≈ γ·β for
small β. The loop bench's transistor runs fit gp within 0.2 to 2.5% of this at the three corners
(doc/loop_bringup.rst). A ring that followed the pump at once would shorten its own pulse and give
1 − (1 + β_up)^−γ for a lagging edge, 0.142 against 0.164 at tt and pump code 0. A period jitter of
σp a cycle, a drift of the ring's frequency (from a temperature ramp through the measured drift per
kelvin), a fixed relative offset of the ring's frequency and extra or missing fb edges can be added.

At every change of the DAC code the ring also gains the phase of the DAC's charge at that change,
γ·Q/I at the new code, where Q is the charge through the ring's diode beyond an ideal step of the
static current (positive when the diode carries more and the ring speeds up). Q is fitted at
nominal for each kind of change, rising (Q↑) and falling (Q↓):

========= ====================================================
Kind      Change
========= ====================================================
toggle    Bit 0 alone (the low-bit toggle, 534 to 535)
fine1 to  A carry into fine bit 1 to 4 (533 to 534 for fine1)
fine4
unit      A carry into a unit line (543 to 544)
middle    511 to 512
========= ====================================================

The highest line that a change switches names its kind, so a change of one code takes exactly the
kind that the DAC bench measures, and a larger change, met only in acquisition, takes that of its
highest line. The loop bench's model runs carry the same charges, so the transistor runs' integral
coefficient is compared with one that includes them.

The logic sees the plant as the RTL does. The code, band, pump code and pen set at a rising edge
of clk_ref are in force for the cycle, the decision is retimed on the falling edge, and the fb
counter captures its count on the falling edge. Each cycle's fb edges are therefore split at the
cycle's middle by the ring's phase, so that an edge counts in the window of its nearest reference
edge.

Linearised loop
---------------

About lock, with the decision linearised to √(2/π)/σe, the error follows

    e(n+1) = (1 − gp)·e(n) − ki·Σ e(m),  m ≤ n − 1
    ki = Tref·γ·2^k·√(2/π) / (Ceq·σe)

with Ceq the one the integral path sees at the lock code, the DAC's charge folded in (DAC steps).

A decision at reference edge n is retimed on the falling edge, and at edge n + 1 the accumulator
and the ΣΔ register both take it, because the ΣΔ works on the accumulator's next value. It first
moves the phase at edge n + 2. The jitter transfer from reference to fb is

    H(z) = A / (1 + A),   A(z) = (gp + ki·z^(1−d) / (z − 1)) / (z − 1),   d = 1

``SampledLoop`` of ``model/transfer.py`` holds this loop in one place, and the model bench, the PHY
interface and the noise estimate all take their transfers from it. Every transfer to output timing
shares the characteristic polynomial D(z) = (z − 1)²·z^(d−1) + gp·(z − 1)·z^(d−1) + ki, and each
is a ``scipy.signal.dlti`` of its numerator over D:

================= ======================= =========================================
Transfer          Numerator over D        Input
================= ======================= =========================================
reference         gp·(z − 1)·z^(d−1) + ki Reference edge timing, H = A/(1 + A)
oscillator        (z − 1)²·z^(d−1)        Free-running oscillator timing, 1/(1 + A)
decision          −ki                     An error at the integral path's input
increment         (z − 1)·z^(d−1)         Timing added once a cycle, 1/((z − 1)(1 + A))
================= ======================= =========================================

Without the integral path (ki = 0) the pole at z = 1 cancels, and a loop with a pole on or outside
the unit circle is refused. The unit tests compare every transfer with A written out at 93 settings
of gp, ki and d (one to three cycles of delay), and the error's response with ``linear_step`` of
``model/loop.py``, which runs the same equation cycle by cycle.

The bench takes bandwidth as the −3 dB frequency of |H| and peaking as its maximum in dB, with gp
the mean of the lagging and leading gains at the locked band and code. The peak is bracketed on a
logarithmic grid of 400 points and refined by a bounded search (``scipy.optimize.minimize_scalar``),
and the −3 dB crossing is the first fall of |H| through 1/√2 above the peak, solved by
``scipy.optimize.brentq``. Both agree with a grid of 400,001 points to 1e-6 in bandwidth and
1e-4 dB in peaking.

DAC steps
---------

A step is the change of Ictl from a code to the next, in LSB of its own table (the span over 1023
codes). The ΣΔ toggles between the codes either side of the accumulator at most once each way a
cycle, so at a fraction x of a code the DAC's charge adds (q↑ + q↓)·min(x, 1 − x) of phase a cycle,
and the integral path sees the effective step

    s + Q below half a code,   s − Q above,   Q = (Q↑ + Q↓) / (Tref·I_LSB)

for the kind of change between the two codes. In phase this is the (q↑ + q↓)/c of the DAC bench,
with c = Tref·γ/Ceq. Ceq at a fractional lock code is Ictl over the static LSB beside the nearest
code, with (Q↑ + Q↓)/Tref added below half a code and taken away above. Without kicks it is the
static Ceq, and a charge that would reverse the step stops the model.

Each seed's table is the sum of its cell currents, which the fit measures at one operating point a
seed: the base current at every code, fine cell j with bit j, and unit cell k once the code reaches
32·(k + 1). The replica lines feed irep alone. A parameter file without cell currents gives its
nominal table alone, as seed 0.

The lock code's reach follows the ring's drift law, linear at a fixed band and code. From the
corner's own temperature Tc and supply Vc, ln f moves by

    D = dT·(T − Tc) + dV·(V − Vc)

with dT and dV the fitted drifts a kelvin and a volt, and D runs from Dmin to Dmax over the corners
of −20 to 105 °C and 0.665 to 0.735 V. The lock code sits where the band's frequency at the corner's
own conditions is the target times exp(−D). The search keeps band b for such a frequency r when the
count of band b does not trip and that of band b − 1 does, with the trip anywhere from 65/64 to
66/64 of the target, so b is in reach when f_b(mid)/(66/64) < r ≤ f_b−1(mid)/(65/64) for some r from
target·exp(−Dmax) to target·exp(−Dmin). The fastest band has no upper bound and the slowest no lower
one. In a band in reach the lock code can then take every D of the range. That is a bound: it covers
a search at any temperature and supply followed by a move of either across its whole range. Codes
beyond the DAC's ends are held at the ends. The ΣΔ at a lock code c toggles the step from floor(c)
to floor(c) + 1, and those steps, for every c in reach, are the steps in reach. The largest effective
step in reach is the largest of s + Q and s − Q over them and over every seed. A parameter file without
drift_per_volt gives the reach over temperature alone, and the bench says so.

Fit
---

``python3 -m model.fit --corner X --write`` fits the blocks at a corner and writes
``model/corners/X.json``. The bench runs the same fit through $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
Every transient runs at a 1.999 ps maximum step with KLU and trap integration.

================= ================================================================================
Quantity          Measurement
================= ================================================================================
DAC table         First-cut DAC (code lines code0 to code9): DC sweeps of the DAC into the ring's
                  diode and header, the upper bits in steps of 32 codes and the lower five bits at
                  mid-code. The lower bits come from a mirror of their own, and their steps added
                  to any upper setting reproduce a 1024-code sweep within 0.13 LSB at tt.
                  Segmented DAC (lines fine, unit and replica): one operating point a code at
                  nominal, through the dac bench's measurement code (below).
DAC cells         Segmented DAC: each cell's current at one operating point a seed, seeds 1 to
                  $SIGNOFF_SEEDS (16).
DAC kicks         Segmented DAC: one transient at nominal for each kind of change, rising and
                  falling. The first-cut DAC's kicks are not measured, so its plant runs without
                  them and the fit says so.
Ring law          Two transients of the ring with its real loads (bias, DAC, idle pump, eight
                  phase buffers into 30 fF, div_buf and its three dummies, the prescaler). The band
                  and code step with 20 ps edges. Every band is measured at mid-code, and bands 0
                  and 15 also at codes 0 and 1023. Each segment settles for 0.5 of a period after a
                  band step (0.6 after a code step) and is measured over half a period, because
                  each pair's difference is odd about half a period. The first transient runs the
                  four fastest bands on guessed periods, and the second the others on periods
                  extrapolated from them.
Band shape        b and c from the three codes of bands 0 and 15, linear in the band between them,
                  and a from each band's mid-code frequency.
Pump              A transient that pulses UP and then DN for 100 ps at every pump code, with the
                  pump's output current metered. β is the current of the last 50 ps of a pulse over
                  the diode current before it. An operating point with UP or DN held was dropped,
                  because it fails from scratch at some pump codes.
Detectors         Single-edge transients of ref_rx, pfd, bbpd and the pump with the DAC and the
                  ring's front end behind them, fb driven through the swallow counter's output
                  stage from a 200 Ω source. The bang-bang flip is bisected to 0.75 ps after a
                  decision of 0 and to 0.75 ps after a decision of 1. The pfd's balance point and
                  minimum pulse come from the UP and DN widths of the same runs. The model's
                  detector offset is the mean flip less the pfd's balance point.
Drift             The search band at mid-code 10 K toward 25 °C, and at the end of the supply
                  range farther from the corner's own (0.665 V at tt and ff, 0.735 V at ss), each
                  against the same segment of the ring's transient. The files committed in this
                  revision hold the temperature drift alone.
================= ================================================================================

At ff the ring's transients stop with 'Timestep too small' at a static node of the bias
(xbias.enable_n) within the first nanoseconds. The fit then runs the deck again with reltol 1e-4,
and with chgtol 1e-16 as well if that fails too, which about doubles the time points, and records
this in the file's ``runs``. A band's frequency also depends on the bands that came before it by up
to 0.4% (band 8 reached from band 7 or from band 3), because the switched bank capacitors float
when their switch is off. The fit's frequencies carry that uncertainty, and the law is within
0.42% of separate measurements of bands 3 and 8 at codes 0, 256, 768 and 1023 at tt.

The fitted values of the committed files (``make corners`` on the final blocks of this revision,
with the 20 pF bias filter and the 112-fin pump, schematic):

===================================== =========== =========== ===========
Quantity                              tt          ss          ff
===================================== =========== =========== ===========
Range, band 15 code 0 to band 0 1023  1.88–5.53   1.39–4.30   2.63–6.94
(GHz)
Band and lock code of 4.0 GHz         3, 533.6    0, 652.9    8, 443.0
γ at that code                        0.608       0.518       0.661
Ceq at that code                      2315        2656        2130
DAC span, share of Ictl at mid-code   46.1%       45.5%       46.4%
β_up / β_dn, pump code 0              0.288/0.275 0.276/0.262 0.294/0.278
β_up / β_dn, pump code 7              0.382/0.376 0.370/0.352 0.392/0.377
Mean gp, pump codes 0 and 7           0.172/0.234 0.140/0.190 0.190/0.256
bb flip after 0 and after 1 (ps)      −0.46/−0.91 −1.12/−0.72 −0.21/−0.55
pfd balance point (ps)                −0.44       −0.38       −0.41
Detector offset in the model (ps)     −0.25       −0.54       0.02
pfd minimum pulse (ps)                33.9        45.1        26.9
Ring drift at a fixed code (%/K)      0.008       −0.025      0.016
Fit CPU (min)                         2.73        2.81        2.70
===================================== =========== =========== ===========

No ring deck needed the tightened tolerances at any corner of this revision. The DAC's table is
built from its upper and lower bits, and the lower bits step a little less than a 32nd of the upper
ones, so in the table every 32nd code steps 2.5 LSB at tt and 5.3 LSB at ss (a DC sweep of every
code from 507 to 525 at tt gave 2.3 LSB from 511 to 512). Ceq at a lock code is therefore
taken from the LSB beside it, and the trim tables take the same Ceq at the lock code of each ratio
(``tools/trim_tables.py``). On the committed tt file that gives 2274 in place of the 2269 of the
median LSB of each lock code's 32-code block, from which ``rtl/trim_tables.svh`` was generated. With
tables generated on 2274 the model's trim runs at tt, ss and ff (the bench's runs on the committed
files, Python alone) chose the same pump code and k at every ratio, and the self-measured σe moved
by 0.2%.

Interface to the dac bench
--------------------------

The segmented DAC is measured by the dac bench's own code in ``benchlib.dac``, which the fit calls
through ``BenchlibDac`` of ``model/fit.py``, the one place that names it. The fit treats idac as the
segmented DAC when its ports hold fine0, unit0 and replica0. Each call gets a folder for its decks,
the corner's header and the netlist of the blocks:

================================================= =========================================================
Call                                              Returns
================================================= =========================================================
``code_table(folder, header, netlist)``           Ictl into the ring's diode (A) at every code from 0 to
                                                  1023 at nominal, one operating point a code
``cell_currents(folder, header, netlist, seed)``  ``{"base": A, "fine": [5 × A], "unit": [31 × A]}``,
                                                  each cell's current into vctl at one operating point
                                                  under the seed's mismatch draws
``code_kicks(folder, header, netlist)``           ``{kind: (Q↑, Q↓)}`` in coulombs for the seven kinds of
                                                  Plant above, from one transient of a few ns each at
                                                  nominal
================================================= =========================================================

``segmented_dac`` checks what comes back (1024 finite, positive and rising currents, five fine and
31 unit cells a seed, every kind of kick with two finite charges) and stops the fit with FitError on
anything missing or garbled, as it does when ``benchlib.dac`` or one of its calls is missing. The
unit tests drive it with a known table, known cells and known kicks.

Parameter file
--------------

The file is JSON, and its first key names the command that wrote it.

================== ===============================================================================
Key                Content
================== ===============================================================================
generated          Command that wrote the file
corner             Corner name
tref, ratio        Reference period (s) and the ratio of the fit (16)
code_bits          DAC bits
first_code, ictl   DAC current into the ring's diode (A) at every code from first_code
rings              Per band: current (A), the I_mid of the law, and coefficients a, b, c
pump               Per pump code: beta_up and beta_dn
bb_offset          Detector offset of the model (s), the bang-bang flip less the pfd's balance point
drift_per_kelvin   Relative frequency change of the ring a kelvin at a fixed band and code
drift_per_volt     Relative frequency change of the ring a volt of supply at a fixed band and code
temperature, vdd   The corner's own temperature (°C) and supply (V)
dac_kicks          Per kind (toggle, fine1 to fine4, unit, middle): up and down, the DAC's charge
                   through the ring's diode beyond an ideal step (C)
dac_cells          Per seed: base (A), fine (5 currents, A) and unit (31 currents, A)
runs               The runs behind each quantity
fitted             Supply, temperature, rscale, cscale, wscale, band_bits, every band's mid-code
                   frequency, the shaped bands' three frequencies, the search band and lock code
                   of ratio 16, both bang-bang flips, the pfd's balance point and minimum pulse,
                   and the CPU seconds of each part of the fit
================== ===============================================================================

A missing key, a value of the wrong kind or a file that is not JSON stops the model with an error.
A file written before drift_per_volt, temperature, vdd, dac_kicks and dac_cells loads without them:
the temperature and supply then come from ``fitted``, the reach follows temperature alone, the plant
runs without kicks and the steps come from the nominal table, and the model bench prints a line for
each. A fit of the first-cut DAC writes no dac_kicks and dac_cells. A key that is present must be
whole.

Logic
-----

``model/logic.py`` holds the registers of sequencer, band_search, lock_detect, integral, trim and
registers, and every rising edge computes their next values from the present ones, so a signal
takes as many cycles as in the RTL. The fb counter counts exactly, since the model has no Gray
capture error. The jitter meter forms a whole window in one step with the RTL's integer arithmetic
(offsets saturated to 20 bits, the trend squared on its leading 24 bits, the slope term as three
terms of its series) and raises valid 9 rising edges after the window's last sample, or 48 when
segments were dropped and the RTL divides. The trim takes its tables from ``rtl/trim_tables.svh``.

The cocotb bench checks the Python logic against the RTL. In the cases start_up_tt, start_up_ss,
start_up_ff and relock_every_ratio_pair it runs beside the RTL in Icarus on the same decisions and
fb edges, and every cycle's outputs (band, code, pump code, ratio, pen, prst, fast, bias enable,
lock, loss of lock, trim_done, trim_at_limit, the search's busy flag and the state) must agree. They
agreed in every cycle of those cases, cold start, search, acquisition, lock, the first trim and all
twenty ratio changes included.

Model bench
-----------

``python3 -m model.bench`` fits the blocks at the corner, then runs the model with the logic. The
plant carries a ring-side period jitter of 0.77 ps a cycle, the point at which the trim tables put
σe in the middle of their range, and no detector-side noise, until the noise estimate gives the
sources. Its figures are:

==================== =============================================================================
Figure               Run
==================== =============================================================================
trim_us              One run a ratio (12 to 16) from reset under a ramp of 10 °C a millisecond: the
                     time from the lock flag to trim_done
bw_mhz,              Those runs after the trim, two lines a ratio and pump code, the linearised loop with
peaking_db           the run's trimmed k and σe over the 8192 cycles after trim_done: beside the lock
                     code (the run's band and code, Ceq with the kicks folded in), and on the largest
                     effective step in reach over every seed (gp, γ and Ictl of that step's band and
                     code, Ceq from the step's current). The line before each names its step, and for
                     the largest its code, seed and band. The rows judge every line, so they take the
                     worse of the two
coldstart_us         32 runs at ratio 16 with the ring made faster by 0.5/32 to 31.5/32 of the band step
                     around the search band, so the target crosses one band: reset release to the first
                     of 32 cycles within 10 ps, band search included
relock_us            Every ordered pair of ratios, each from a cold start locked at the first ratio: the
                     write of the new ratio to the first of 32 cycles within 10 ps
jitter_ps            The estimate of model/noise.py (.noise and impulse sensitivity, schematic), its ring
                     runs at the band and code and its gp and ki at the pump code and k that the trim
                     chose at ratio 16. The kit's model cards set no noise parameters, so it rests on
                     BSIM-CMG's default flicker
jitter_flicker10_ps  The same estimate with every device's flicker noise ten times larger, from the
                     same runs (no row)
cpu_minutes          CPU of the fit's and the noise estimate's ngspice runs
==================== =============================================================================

A run that does not settle or trim within its limit (2500 cycles for a cold start or relock, 16,000
for lock and trim) prints its limit as the figure, with a line that says so. The model runs take a
few seconds of Python.

A run whose wire loads differ from the corner's own (wscale 2) feeds only the stretch rows
bandwidth_w2 and jitter_w2. It fits every block and makes the trim runs and the noise estimate as
the corner's own run does, because the trim runs behind bw_mhz need the whole plant and no bench
reuses another run's results, and it prints bw_mhz and jitter_ps alone. The cold starts and relocks
are left out, since their rows are judged at the corner's own wire loads.

Cost
----

``cpu_minutes`` is the CPU of the bench's ngspice runs. A line ``cpu split (minutes)`` divides it
into the parts of the fit, the noise decks and the impulse-sensitivity kicks, and gives the Python
time of the model runs, which ``cpu_minutes`` leaves out. The table compares a run of the bench at
commit 0c79854 (``signoff sim signoff/nelqa.toml model --corner tt -j 1 --at wscale=1``) with the
wscale 1 run of ``signoff sim signoff/nelqa.toml model --corner tt -j 1`` at commit 005f84a, both on
the schematic. That bench printed no split of its noise estimate, so those four lines come from
runs by hand of the same decks at tt, the kick run at code 534 where the bench's own ran at 542.

========================== ============== ==============
Part (CPU seconds)         Before         Now
========================== ============== ==============
Fit: DAC                   18.7           18.8
Fit: ring                  116.0          97.0
Fit: pump                  13.0           11.0
Fit: detectors             25.8           27.8
Fit: drift                 11.3           11.5
Noise: band search         33.7           none
Noise: kicks               126.2          78.6
Noise: ringnoise           19.8           16.2
Noise: receiver            21.6           13.8
cpu_minutes                6.40           4.59
Model runs, Python         not printed    0.09 min CPU,
                                          0.10 min wall
========================== ============== ==============

The fit's decks did not change, and its spread between the two runs is the shared machine's. The
noise estimate's ring now runs at the band and code of the model's trimmed run at ratio 16, so the
search run is gone, and it takes 12 kicks in place of 20 and a receiver run of three kicks a node
and five instants. Its ring decks thus run 6.8 ns at tt in place of 12.3 ns. doc/noise.rst gives
the change in jitter_ps that each count makes.

The six runs of this revision (``signoff sim signoff/nelqa.toml model --corner X -j 1``, one corner
at a time, the code of commit 005f84a, schematic) printed these figures. Every figure other than
jitter_ps was the same as in Results, and the jitter_ps of that table is given beside the new one.
The last three lines are those of the runs at wscale 1.

================================ ============= ============= =============
Figure                           tt            ss            ff
================================ ============= ============= =============
jitter_ps, before and now        0.947, 0.954  0.876, 0.858  1.227, 1.258
jitter_ps at wscale 2            0.944, 0.950  0.878, 0.858  1.278, 1.283
cpu_minutes                      4.59          4.81          5.20
cpu_minutes at wscale 2          4.99          5.41          5.08
Fit (CPU minutes)                2.77          2.92          3.16
Noise estimate (CPU minutes)     1.82          1.89          2.04
Model runs, Python (CPU minutes) 0.09          0.09          0.08
================================ ============= ============= =============

The six runs add up to 30.1 CPU minutes, against 40.3 for this bench in the clean-clone CI run of
commit 600e4ea, and about twice the 15 minutes planned. The fit is now about three fifths of the
cost, and the ring's sweep is its largest part. That sweep cannot be shortened without moving the
fit: in the tt run at commit 0c79854 the half period read from the sweep's own crossings was still
up to 0.23% from its settled value half a period after a band step, where a segment's window
begins. At ff the drift deck (at −10 °C) takes
about 25 CPU seconds more than at tt, because its operating point fails both gmin stepping methods
and is found by source stepping.

The supply drift adds one segment of the ring at the other supply to the fit's drift stage, which
took 17.1 CPU seconds in the run at tt under Results (largest effective step). The segmented DAC's
table, cells and kicks will add the cost of the dac bench's code at nominal and one operating
point a seed, which no run has measured yet.

Results
-------

The runs below are ``signoff sim signoff/nelqa.toml model -j 6`` at commit 97b1310, each corner
with its own fit of the final blocks (20 pF bias filter, 112-fin pump). The model code and blocks are
those of the clean-clone CI run of commit 600e4ea, which printed the same row figures. Every figure
is from the model, with the model's parameters fitted from the schematic blocks, and jitter_ps is an
estimate from .noise and impulse sensitivity on the schematic with BSIM-CMG's default flicker,
because the kit's model cards set no noise parameters.

================================ ============= ============= =============
Figure                           tt            ss            ff
================================ ============= ============= =============
bw_mhz, 40 lines (6 to 14)       7.86–11.33    6.53–9.17     8.70–12.65
peaking_db, 40 lines (≤ 2)       0.16–0.54     0.34–1.04     0.09–0.28
trim_us, 5 lines (≤ 40)          8.26          8.26          8.26
coldstart_us, 32 lines (≤ 4)     1.61–2.02     1.61–2.16     1.62–1.77
relock_us, 20 lines (≤ 4)        0.86–2.69     0.64–1.56     0.66–2.66
jitter_ps (≤ 4)                  0.947         0.876         1.227
Trimmed pump code                0, 3, 0, 0, 4 3, 7, 5, 7, 7 0, 0, 0, 0, 1
Trimmed k                        −9, −8, −9,   −8, −8, −8,   −10, −9, −9,
                                 −9, −8        −8, −7        −9, −9
trim_at_limit                    clear         clear         clear
σe in the model (ps)             1.32–1.41     1.30–1.41     1.34–1.37
σe self-measured (ps)            1.25–1.70     1.66–2.50     0.94–1.50
cpu_minutes                      4.91          5.22          4.76
================================ ============= ============= =============

Those runs printed no estimate with flicker ×10. The model bench on the committed parameters of
this revision (``make noise``, whose records are ``model/corners/*_noise.json``) gave jitter_ps of
0.954, 0.858 and 1.258 ps at tt, ss and ff, and jitter_flicker10_ps of 1.244, 1.143 and 1.517 ps,
with every other row figure as in the table. Trimmed settings are listed for ratios 12 to 16 in
order. With doubled wire loads (wscale 2, the
stretch rows) the same runs gave bw_mhz from 7.84 (tt), 6.44 (ss) and 8.70 MHz (ff), coldstart_us
up to 2.03, 2.36 and 1.75, relock_us up to 2.48, 2.11 and 2.66, and jitter_ps of 0.944, 0.878 and
1.278 ps.

On the largest effective step in reach, ``signoff sim signoff/nelqa.toml model --corner tt -j 1`` at
commit 711d451 (model, with its own fit of the schematic blocks and the first-cut DAC, whose kicks
and per-seed cells it does not measure) printed every figure of the table above beside the lock code
unchanged, the trimmed settings included, and 40 further lines of each of bw_mhz and peaking_db.
Its fit gave a supply drift of 69.2% a volt at band 3 and mid-code, so temperature and supply move
the ring by −2.73 to +3.09% and the lock code's reach spans two or three bands at every ratio:

================================ ===================== =====================
Figure, tt                       Beside the lock code  Largest step in reach
================================ ===================== =====================
Effective step (LSB)             0.964–0.968           2.280–2.373
bw_mhz, 40 lines each            7.855–11.334          8.289–12.068
peaking_db, 40 lines each        0.157–0.540           0.370–1.240
bw_mhz at wscale 2               7.841–11.287          8.350–11.928
================================ ===================== =====================

The largest steps are carries into a unit line of the nominal table (code 255 to 256 at ratio
12). cpu_minutes was 4.23, and 4.83 at wscale 2. The model bench on the committed ss file
(``python3 -m model.bench --corner ss --parameters model/corners/ss.json``, whose reach follows
temperature alone because that file predates the supply drift) finds carries of 4.30 to 4.54 LSB in
reach and prints peaking_db of 1.41 to 3.94 on them, over the row's 2 dB in 21 of its 40 lines and
at every ratio, while beside the lock code every figure is that of the table above. That is the case
of T2 in doc/design_review.rst, and it stays until the segmented DAC replaces the first cut.

The acquisition raises its step again at each cycle slip (doc/logic.rst), which brought the cold
start and relock at ss that had not locked within their limits inside them. The pump's β of 0.28 at
code 0 keeps every line at ss above 6 MHz (doc/failures.rst).

The trim's tables come from the fit at tt (doc/logic.rst). At ss the self-measured σe reads high and
at ff low, with the corners' own Ceq and γ, so the trim takes pump code 7 at three ratios at ss and
code 0 at four at ff. The model's σe of 1.3 to 1.4 ps comes from the plant's period jitter of
0.77 ps a cycle alone, with no detector-side noise.

Interface for the PHY
---------------------

``model/phy.py`` loads a corner's committed parameters and runs the loop with the logic, a
reference cycle at a time, from reset or from a saved state. ``pip install .`` in a clone installs
the model as the package nelqa (pyproject.toml), with the parameter files, their jitter records and
the trim tables (``model/trim_tables.svh``, a link to ``rtl/trim_tables.svh``) as package data, so
that ``from nelqa import phy`` works from any folder. From the repository's root the same module
is ``model.phy``. The package needs numpy and scipy, and matplotlib for its plots.

==================================== ===========================================================
Call                                 Result
==================================== ===========================================================
``phy.load(corner)``                 Corner with ``parameters``, ``fitted`` and ``path``; a name
                                     (tt, ss, ff) or the path of a parameter file
``corner.jitter()``                  The jitter record beside the parameter file (CORNER_noise.json)
                                     or None; a record made from another version of the file raises
                                     ``phy.StaleRecord``
``phy.Loop(corner, seed, jitter,     Plant and logic from reset. jitter is the period jitter a
ramp, offset, phase_error)``         cycle (s, default 0.77 ps), ramp a temperature ramp (K/s),
                                     offset a relative shift of the ring, phase_error the error at
                                     the first reference edge (s)
``loop.run(cycles)``                 Trace of phase_error (s, positive when fb lags), band, code,
                                     pcode, k, lock, trim_done, trim_at_limit, state and pen, one
                                     entry a cycle
``loop.write(address, data)``        Register write, taken at the next rising edge
                                     (``phy.RATIO``, ``phy.CONTROL`` and the other addresses of
                                     doc/logic.rst)
``loop.state()``,                    Copy of the whole loop, and a loop resumed from one, with a
``phy.Loop.resume(state, seed)``     fresh noise seed when given
``loop.response(cycles)``            Bandwidth (Hz), peaking (dB) and σe (s) at the setting in force
``loop.sigma_estimate``              The logic's latest self-measured σe (s)
``trace.lock_cycle()``,              First cycle of the lock flag, and first of 32 cycles within
``trace.settle_cycle()``             10 ps, counted from reset release
==================================== ===========================================================

.. code-block:: python

    from nelqa import phy

    loop = phy.Loop("tt", seed=3)
    trace = loop.run(4000)
    print(trace.lock_cycle() * 4e-9, trace.phase_error[-1], trace.code[-1])
    loop.write(phy.RATIO, 12)
    again = phy.Loop.resume(loop.state(), seed=4).run(2000)

``make model`` runs ``python3 -m model.phy`` at tt from ``model/corners/tt.json``: a cold start to
lock and the first trim, printing the time to lock and to within 10 ps, the trimmed setting, the
bandwidth and peaking there and both values of σe, and the jitter estimate of the record
``model/corners/tt_noise.json``, and drawing the lock transient. The record is written by ``make
noise`` (the model bench on the committed parameters) and holds the figures of the model bench's
trimmed setting at ratio 16, tied to the parameter file by its SHA-256, so a record of another
version of the file is not printed. Its run of this revision (model, tt, seed 1) settled within
10 ps after 1.70 µs, flagged lock after 2.45 µs and trimmed 8.26 µs later to pump code 2 and
k = −9 with trim_at_limit clear, at 8.56 MHz and 0.25 dB, with σe 1.34 ps in the model and 1.51 ps
self-measured, and printed the recorded jitter estimate of 0.954 ps (1.244 ps with flicker ×10).

.. image:: plots/model_lock_tt.png

``make model-bench`` prints the model's reference cycles a CPU second beside the transistor
loop's measured cost for the same response. The cost is that of the loop bench's two ten-cycle
transistor runs at tt in the clean-clone CI run of commit 33e3d96, 26.82 CPU minutes for 20 cycles
at a 1.999 ps step, or 80.5 CPU seconds a cycle (doc/loop_bringup.rst). On this revision the model
ran 15,300 reference cycles a CPU second (tt, logic included, on the shared machine), so an
11-cycle step response takes 0.72 ms in the model against 14.8 CPU minutes on transistors.

Open points
-----------

The model's plant has no detector-side noise and no pump pulse shape beyond the held β, and the
agreement with the transistor loop on a phase step is the loop bench's row, not this bench's. The
bench's fit takes 2.3 to 3.0 CPU minutes at each corner, because the ring's sixteen bands each need
a settled half period with the real loads, and the noise estimate about 1.9 more (Cost). The integral
coefficient given to the noise estimate uses the model's σe, which holds the plant's period jitter
alone, while the estimate's own tracking error is two to three times that, so its integral path is
stronger than the trimmed loop's would be.
