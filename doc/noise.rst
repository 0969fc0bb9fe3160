Phase noise and jitter estimate
===============================

ngspice has no periodic noise analysis and its devices are silent in transient, so the integrated
jitter of NELQA is an estimate. It is built from three kinds of simulation on the schematic of one
corner: charge kicks in one transient give the ring's impulse sensitivity, ``.noise`` with the
ring's phases held at points of its cycle gives the device noise that reaches each phase, and
``.noise`` of the bias, DAC, pump and reference receiver gives the other sources. The sampled loop
model carries each source to the output, and the output timing spectrum is integrated from 10 kHz
to 100 MHz at 4.0 GHz. Every figure below is such an estimate and says which run made it. The kit's
model cards set no noise parameters, so every device's flicker noise is BSIM-CMG's default, and
each estimate is also given with that flicker ten times larger (Flicker).

The estimate is made by ``model/noise.py`` with deck text from ``benches/noise_decks.py``. The
model bench calls ``trimmed_estimate``, which runs ``estimate(header, netlist, gp, integral)`` with
signoff's ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and the gains of the model's trimmed setting.
By hand, ``python3 -m model.noise --corner tt`` builds the header from the corner and the netlist
from ``spice/``, and prints the table by source, ``jitter_ps``, ``jitter_flicker10_ps`` and
``cpu_minutes``.

Runs
----

The ngspice runs below take about 2 CPU minutes a corner in the model bench (doc/model.rst gives
the split by run). A transient that stops with "timestep too small" is repeated at 1.499 ps and
then at 0.999 ps, which costs more. Transients use a maximum step of 1.999 ps, trapezoidal
integration and KLU. The ``.noise`` runs use the default sparse solver, because KLU breaks
``.noise``.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - Run
     - Deck
     - Result
   * - search
     - Ring with its real loads, band stepped through bands 0, middle and last at mid-code, then
       one code step, in one transient of about 2.2 ns. Run by hand only, because the model
       bench gives the band and code of its trimmed run at ratio 16
     - Band whose code for 4.0 GHz lies nearest mid-code, and that code (1/f taken as a parabola in
       the band number, ln f as linear in the code)
   * - kicks
     - Same deck at that band and code. A clean cycle, then 12 triangular kicks of ±2 fC and 4 ps
       into ph0, 1.58 periods apart, then the code lowered by 1/16 of its range
     - Timing shift per charge against phase, the bias point of the clean cycle at 12 instants,
       Ictl, γ and the DAC step
   * - ringnoise
     - Ring, DAC, bias and pump with ph0 to ph7 and vctl held by sources at the voltages of each
       instant. CCVS in series sum the held currents, each weighted by the sensitivity of its
       phase at that instant
     - Per-device noise of the weighted sum at 12 instants, the noise current into vctl with the
       pump off, and the pump's own devices with UP and DN on
   * - receiver
     - ref_rx driven through 200 Ω with 25 ps edges every 0.3 ns, loaded by the PFD, the BBPD and
       10 fF of logic clock input. A clean edge, then kicks of 0.02 fC into each switching node,
       one an edge and three a node, then ``.noise`` with its nodes held at 5 instants through
       the edge
     - White edge jitter of clk_ref and its flicker coefficient

The ring's loads in the search and kick runs are eight phase_buf into 30 fF, div_buf on (ph0, ph4)
and three div_buf dummies on 2 fF, presc23 dividing by two, idac and bias with the filter in
circuit, and the idle pump. The swallow counter is left out to save about a sixth of the run, and
1 fF (the gate load of its 18 clock fins and wire) stands in for it on the prescaler output. Every
top net carries 0.15 fF·wscale.

The ring's sensitivity is measured on ph0 only. By the ring's symmetry the sensitivity of ph k is
that of ph0 delayed by k/8 of a cycle. Positive and negative kicks alternate so that a second-order
term shows as a difference between them, and the fit of the edge times takes a quadratic and a
cubic drift in time, because the bias filter settles over hundreds of nanoseconds.

In the model bench the ring runs at the band and code of the model's trimmed run at ratio 16, the
setting at which the loop locks, and the count of kicks was set by the change it makes in
jitter_ps. The table gives the estimate from runs by hand of the schematic, each corner with the gp,
ki and pump code of its model bench run held fixed, for the search's setting and the loop's with 20
kicks and for the loop's with 12. The tt figure at the search's setting is the model bench's own
(commit 0c79854), and the others come from the receiver run of three kicks a node.

============================ ============= ============= =============
Figure                       tt            ss            ff
============================ ============= ============= =============
Search's band and code       3, 542        0, 645        9, 581
Loop's band and code         3, 534        0, 653        8, 443
jitter_ps, search, 20 kicks  0.947         0.8760        1.2270
jitter_ps, loop, 20 kicks    0.9545        0.8687        1.2542
jitter_ps, loop, 12 kicks    0.9539        0.8580        1.2578
Kick run, 20 and 12 kicks    126, 85       112, 82       125, 78
(CPU seconds)
============================ ============= ============= =============

Twelve kicks move the estimate by 0.1, 1.2 and 0.3% at tt, ss and ff. With 10 the phases fall on
only five points of the cycle (0.9636 ps at tt), and with 8 the kicks of one sign leave a gap of a
quarter cycle, which the fit refuses. The search's setting at ff lies in band 9, one band from the
loop's, so there the loop's setting moves the estimate by 2.2%. The receiver's three kicks a node
and five instants (six and ten before) cut its runs from 22 to 14 CPU seconds at tt. The reference
path they feed gave 0.026 ps in the model bench at tt before and 0.023 ps after, under 0.1% of the
variance either way.

Sources
-------

Every source is turned into the one-sided spectrum of a timing rate dτ/dt at the oscillator, or of
the reference edge timing at the detector.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Source
     - Spectrum
     - Path to the output
   * - ring thermal
     - Mean over the 12 instants of the white part of the weighted sum (taken at the carrier, so
       that the band switches' capacitive coupling counts)
     - oscillator
   * - ring flicker
     - Per device, the square of the mean of its 1/f amplitude signed by the sensitivity of the
       phase it drives. The header and diode reach no phase directly and are taken at their rms,
       an upper bound
     - oscillator
   * - bias and dac
     - Noise current into the held vctl from bias, DAC and the ring's diode, times (γ/Ictl)²
     - oscillator
   * - pump
     - Noise current of the pump's devices with UP and DN on, times (γ/Ictl)², gated by the
       35 ps minimum PFD pulse: d times the white floor and d² times the rest, d = 35 ps·fref
     - oscillator
   * - reference path
     - 2σ²/fref from the receiver's white edge jitter σ, plus its flicker coefficient over f
     - reference
   * - bang-bang
     - Quantization of the decision, (π/2 − 1)·σe² spread flat to fref/2, solved together with σe
     - integral path input
   * - sigma-delta
     - First-order shaped quantization of the DAC's fractional code, one DAC step of timing a
       cycle being γ·Ilsb/(Ictl·fref)
     - once-a-cycle increment

The loop is the loop model's own: ``SampledLoop`` of ``model/transfer.py`` with
L(z) = (gp + ki·z^(1−d)/(z − 1))/(z − 1) and d = 1, so a decision at edge n reaches the DAC code at
edge n + d (doc/model.rst, Linearised loop). ki is the integral coefficient of the linearised
bang-bang gain, Tref·γ·2^k·√(2/π)/(Ceq·σe). The transfers to output timing are L/(1 + L) for the
reference, 1/(1 + L) applied to the free-running spectrum S/(2πf)² for the oscillator,
−(ki·z^(1−d)/(z − 1))/((z − 1)(1 + L)) for the integral path input, and 1/((z − 1)(1 + L)) for a
once-a-cycle increment. σe is the rms of the sampled detector error over 0 to fref/2.

Flicker
-------

ngspice reports every device's contribution to a ``.noise`` output with its parts, the 1/f part
among them (``onoise_DEVICE_1overf``). The estimate with flicker ×10 (``jitter_flicker10_ps``) takes
the spectra of the same runs and raises every 1/f part ten times before the loop: for the current
into vctl from bias, DAC and diode, and for the pump, the sum of those parts is added nine times
more, and for the ring and the reference receiver the 1/f coefficient of the fit (white plus a/f)
is multiplied by ten. gp and ki stay at the trimmed setting, and σe and the bang-bang term are solved
again. No simulation is added, and the second pass costs a few milliseconds of Python. The sum of
the 1/f parts must exist and must not exceed any device's total, or the estimate stops.

Results
-------

The model bench prints ``jitter_ps`` and ``jitter_flicker10_ps`` from ``trimmed_estimate()`` of this
module, with gp and ki at the setting that the model's trim chose at ratio 16 and the fitted
parameters of the corner. Its runs on this revision are listed in doc/model.rst. The table below
comes from the model bench on the committed parameters of this revision (``make noise``, one corner
at a time), whose jitter records are ``model/corners/tt_noise.json``, ``ss_noise.json`` and
``ff_noise.json``. Each pair gives the estimate with BSIM-CMG's default flicker and with every
device's flicker ×10.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13

   * - Figure
     - tt
     - ss
     - ff
   * - Band, code, pump code, k
     - 3, 534, 4, −8
     - 0, 653, 7, −7
     - 8, 443, 1, −9
   * - gp, ki
     - 0.209, 2.47e-3
     - 0.190, 3.60e-3
     - 0.198, 1.41e-3
   * - bias and dac (ps)
     - 0.809, 1.122
     - 0.681, 0.999
     - 1.152, 1.420
   * - ring thermal (ps)
     - 0.389, 0.389
     - 0.448, 0.448
     - 0.366, 0.366
   * - sigma-delta (ps)
     - 0.289, 0.289
     - 0.233, 0.233
     - 0.323, 0.323
   * - ring flicker (ps)
     - 0.058, 0.183
     - 0.060, 0.189
     - 0.056, 0.178
   * - pump (ps)
     - 0.115, 0.116
     - 0.095, 0.096
     - 0.099, 0.100
   * - bang-bang (ps)
     - 0.057, 0.074
     - 0.065, 0.086
     - 0.057, 0.069
   * - reference path (ps)
     - 0.023, 0.023
     - 0.024, 0.024
     - 0.023, 0.023
   * - jitter_ps, jitter_flicker10_ps
     - 0.954, 1.244
     - 0.858, 1.143
     - 1.258, 1.517
   * - cpu_minutes
     - 1.32
     - 1.79
     - 1.79

Flicker ×10 raises the estimate by 21 to 33%, most of it through the bias and DAC (0.81 to 1.12 ps
at tt) and much of the rest through the ring's own flicker, which grows by √10. Against the 4 ps
limit and the 3 ps stretch figure the estimate holds with a wide margin either way. The committed
plots ``doc/plots/phase_noise_tt.png``, ``phase_noise_ss.png`` and ``phase_noise_ff.png`` are still
those of the older runs of the table below, at the search's setting and the lowest pump code; ``make
noise`` draws them again at the model bench's setting, with the total at flicker ×10 dashed, and
names the setting and the run in each title.

The table below comes from ``python3 -m model.noise --corner NAME`` on the schematic of the revision
before the range redesign (first-cut bias and DAC) and two cycles of integral delay, with
gp = γ·0.233 (the lowest pump code) and ki = (gp/4)² (ζ = 2).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13

   * - Figure
     - tt
     - ss
     - ff
   * - Band, code
     - 3, 542
     - 0, 639
     - 9, 581
   * - Carrier (GHz)
     - 4.010
     - 3.987
     - 4.004
   * - γ, Ictl (mA)
     - 0.618, 1.483
     - 0.525, 1.276
     - 0.662, 1.870
   * - gp, ki
     - 0.144, 1.30e-3
     - 0.122, 9.4e-4
     - 0.154, 1.49e-3
   * - Sensitivity of ph0, mean and rms (s/C)
     - -43, 89
     - -51, 113
     - -36, 71
   * - bias and dac (ps)
     - 1.15
     - 1.05
     - 1.32
   * - ring thermal (ps)
     - 0.45
     - 0.62
     - 0.38
   * - sigma-delta (ps)
     - 0.28
     - 0.24
     - 0.31
   * - ring flicker (ps)
     - 0.08
     - 0.11
     - 0.07
   * - bang-bang (ps)
     - 0.07
     - 0.06
     - 0.08
   * - pump (ps)
     - 0.06
     - 0.05
     - 0.08
   * - reference path (ps)
     - 0.02
     - 0.02
     - 0.02
   * - jitter_ps
     - 1.27
     - 1.25
     - 1.41
   * - σe (ps)
     - 1.29
     - 1.27
     - 1.43
   * - At the highest pump code, β = 0.334 (ps)
     - 0.95
     - 0.97
     - 1.00
   * - CPU of ngspice (minutes)
     - 3.14
     - 2.65
     - 2.72

The estimate is 1.25 to 1.41 ps at the lowest pump code, against the specification's limit of 4 ps
and its stretch figure of 3 ps. Bias and DAC still give 71 to 87% of the variance. The table below
splits that share by device group, from the same runs' ``.noise`` of the vctl current weighted by
the loop as the estimate weights it.

.. list-table::
   :header-rows: 1
   :widths: 30 13 13 13

   * - Group (ps)
     - tt
     - ss
     - ff
   * - filter resistor (100 kΩ)
     - 0.80
     - 0.64
     - 1.08
   * - rest of the bias
     - 0.22
     - 0.18
     - 0.28
   * - DAC
     - 0.57
     - 0.60
     - 0.49
   * - ring's diode
     - 0.55
     - 0.55
     - 0.50

The bias's own part is therefore 0.83 ps at tt, 0.66 ps at ss and 1.11 ps at ff. Above the filter's
corner the resistor's noise voltage at nbias goes as 1/(R·C²), so the ff corner, with R and C both
20% low, carries the most. The DAC and the ring's diode set a floor of about 0.7 to 0.8 ps that the
filter does not touch. The committed plots of phase noise by source, ``doc/plots/phase_noise_tt.png``,
``phase_noise_ss.png`` and ``phase_noise_ff.png``, come from these runs. No run in this table had
to be repeated at a shorter step.

Before the bias was given its 20 pF filter and its larger core (see the bias notes in
doc/failures.rst), the same command at tt gave 4.25 ps, of which bias and DAC 4.22 ps. In that run
the filter resistor gave 3.60 ps and the rest of the bias 2.04 ps.

Approximations
--------------

The estimate rests on these approximations, beyond those of the device models:

- The kit's model cards carry no noise parameters, so BSIM-CMG's default flicker coefficients
  apply. With every device's flicker ten times larger the estimate rises by 21 to 33% (Results).
- Device noise is frozen at 12 instants of the cycle with the phases held (the cyclostationary
  approximation), and the ring's sensitivity is linear between 12 kicks.
- The flicker of devices that reach no phase directly (the ring's header) is taken at its rms over
  the cycle, which bounds it from above.
- The continuous output spectrum is taken as the free-running spectrum times the sampled error
  transfer, which is approximate near fref/2.
- The phase buffers, the divider and the detectors' own input stages add edge jitter that is not
  counted here, nor is the reference source's own phase noise.
