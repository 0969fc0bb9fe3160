Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the requirements and the
plan. Each finding below comes with its failing case worked through by hand, the fix taken into the
plan, and the test or run that covers it. Status says whether that test or run exists now (built) or
belongs to a later part (planned, and listed in signoff/pending).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, status
   * - R1
     - fatal
     - Band search and the ratio-change walk count fb while the pump still kicks vctl, so the
       proportional path alone holds the count at 64 and the search ends up to 20% off.
     - cpump has the enable pen and pfd the held reset prst, both driven by the logic. The pump is
       off through the bias wait and every count.
     - Built: pen and prst in cpump and pfd, the sequencer holding the pump off in every count,
       checked in every counting window of the logic bench's relock case, and the model's rows
       cold_start and relock.
   * - R2
     - serious
     - With the pump off, a count of 63.2 reads 64 in a quarter of starts, so about a tenth of
       targets land beyond a DAC of ±4.5%.
     - The search compares against 65, and the DAC span grows to about 18% of Ictl.
     - Built: band_search compares against 66 (S1), the DAC span is about 46% of Ictl at
       mid-code, and the model bench's cold_start runs 32 target positions through a band step.
   * - R3
     - fatal
     - Short trim windows scatter J by up to 39%, and an integer-only DAC gives no linear restoring
       force below k = -3, so the trim always ends at its limit.
     - First-order ΣΔ on the fractional bits. J is taken at k = -3 over 2048 cycles, converted to
       σe through τc(gp), and k and β are set in one step.
     - Built: the ΣΔ in integral.sv, the estimator in jitter_meter.sv and the trim in trim.sv,
       each with its Icarus test, the estimator acting in the loop bench's settle run, and
       trim_time in the model bench.
   * - R4
     - serious
     - Bandwidth taken as gp·fref/2π misses the sampled loop, so the upper pump codes exceed
       14 MHz.
     - Bandwidth and peaking from the sampled transfer function with the integral path, β centred
       near 0.28 with a span of 1.45.
     - Built: the pump's β table and the model bench's bandwidth and peaking at every ratio and
       pump code after the trim, from the sampled transfer function with the integral path.
   * - R5
     - serious
     - A pump mirrored from vctl copies the diode it kicks, so UP and DN differ by 2.1 to 1.
     - The pump's unit current is mirrored from irep, a replica output of idac that the pump never
       loads.
     - Built: irep in idac and the pump's mirror from it, the detector bench's pump_balance at
       every corner with 16 seeds, and model_agreement on a leading and a lagging step.
   * - R6
     - serious
     - ±20% R and C spread lifts the bottom of a 2.5 to 4.8 GHz range to 3.2 GHz at ff.
     - The tt range widens to about 2.2 to 5.0 GHz.
     - Built: band_low, band_high and band_overlap from the ring bench at every corner and both
       temperature ends. Planned: the crossings.
   * - R7
     - serious
     - A lock detector that counts sign changes flags false loss of lock in lock.
     - Lock and loss of lock from cycle slips of the fb and reference counts.
     - Built: lock_detect, and the logic bench's 1 ms of lock under model noise with a forced slip
       that is flagged.
   * - R8
     - fatal
     - Single-ended buffers on the ring's 0.27 V swing move the duty to 42 or 58%.
     - phase_buf and div_buf switch at the crossing of (ph[k], ph[k+4]).
     - Built: both buffers, and duty_low and duty_high from the phases bench with 16 seeds at
       every corner.
   * - R9
     - serious
     - Unfiltered bias and a 0.43 mA Ictl give about 4.5 ps of jitter.
     - nbias filtered at or below 1 MHz with the bypass fast, and Ictl near 1.5 mA.
     - Built: the filter (20 pF since the noise estimate showed the bias's share) and its bypass,
       Ictl near 1.5 mA, and jitter by source from .noise and impulse sensitivity in the model
       bench (doc/noise.rst).
   * - R10
     - serious
     - A miscount during a long UP pulse at the fastest band makes fb look slow, and the loop latches
       at full speed.
     - Acquisition at the lowest pump code, and the divider qualified at the fastest band with full
       DAC and UP held.
     - Built: divider_count at every corner, clocked at the fastest setting the ring reaches
       there.
   * - R11
     - serious
     - A full-cycle UP pulse shortens a half period close to the 100 ps of ratio_glitch.
     - The glitch bench drives the pump with full-cycle pulses while band and code step.
     - Built: the glitch bench (ratio_glitch) at every corner.
   * - R12
     - minor
     - The closed-loop run is estimated at 26 minutes, close to the 30-minute limit.
     - The loop bench's CPU time is measured and recorded, and the two-run method is used above 30
       minutes.
     - Built: the two-run loop bench at every corner, which prints its CPU time and its split
       (doc/loop_bringup.rst).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, status
   * - S1
     - serious
     - The band search compares against 65, so it can keep a band whose mid-code is 5% slow. The
       DAC then has about 1% left for temperature and supply drift at a fixed band, and nothing
       recentres the band.
     - The search compares against 66 so the target lands mid-band, the DAC span covers half a band
       step plus the drift at a fixed band, and the drift becomes a row.
     - Fixed. A run of the first loop's ring deck (band 3, code 512, tt) showed the case: -7.5% at
       -20 °C and +8.4% at 105 °C against a DAC half span of about 6.5%. The bias now has a nearly
       flat temperature law, band_search compares against 66, and the DAC span is about 46%. The
       ring bench's row drift_margin (min 1%) applies the search's landing spread to each band and
       takes the drift to the other temperature end and either supply end at every corner. No
       recentring is built, because the DAC holds that drift at a fixed band.
   * - S2
     - serious
     - A slow ramp of 4 LSB over a 16,384-cycle window adds 1.3 LSB² to a plain variance, so the
       background trim reads σe 50 times too high and sets a loop with over 5 dB of peaking.
     - The estimator takes the variance within short segments about each segment's own mean and
       averages them, so a slow trend drops out. The model tabulates the segment's bias.
     - Fixed. The segments remove mean and slope and drop a segment with a lopsided sign share,
       with a ramp case in jitter_meter's Icarus test. The model bench's trim and peaking runs and
       the logic bench's temperature case run under a ramp of 10 °C a millisecond.
   * - S3
     - serious
     - In lock, fb and clk_ref edges coincide, so the Gray count crossing into the clk_ref domain is
       sampled just as it changes and the running difference flickers, holding off the lock flag.
     - The Gray count is captured on the falling edge of clk_ref, half a cycle from the aligned fb
       edge, with both delays held well under half a cycle.
     - Fixed. fb_counter captures the Gray count on the falling edge of clk_ref, and
       lock_detect_tb runs fb edges aligned with the rising edge and near the falling edge.
   * - S4
     - serious
     - The even-stage ring has a static state with ph[k] equal to ph[k+4]. At power-up the bias raises
       the ring from zero with every node equal, so a ring with weak cross-coupling can stay there at
       some corner or seed, and band search then counts nothing.
     - The cross-coupled pairs are sized so that the static state is unstable, and a start-up case
       ramps the bias from zero and also starts from both static states, at every corner and seed.
     - Already handled by the ring's sizing. The ring bench's row starts_from_rest ramps the bias
       from zero with the bypass held and starts from both static states, at every corner and both
       temperature ends. CI runs three seeds at each of these six, together all 16, and
       ``make ring-starts`` runs all 16 at each into doc/ring_starts.rst.

Review of the first transistor loop
-----------------------------------

The first loop was read again with its netlists, benches and documents, with the CI run of the loop at
three corners and short runs of the ring and loop decks. The table carries its findings forward.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, status
   * - L1
     - fatal
     - The bias current comes from an ideal resistor in a beta multiplier and rises 30 to 41% from -20
       to 105 °C at a fixed code. On the ring deck the top of the range at ss and -20 °C is 3.97 GHz
       and the bottom at ff and 105 °C is 3.46 GHz.
     - Cover 3.0 to 4.0 GHz with 3% to spare at every corner and both temperature ends, take the
       resistor spread out of the ring current, and widen the band set as the corners show.
     - Built: the bias's nearly flat law, the wider DAC and ring front end, and band_low, band_high
       and band_overlap from the ring bench at every corner and both temperature ends.
   * - L2
     - fatal
     - At a fixed band and code the ring moves -7.5% and +8.4% from 25 °C to the temperature ends, more
       than the DAC's half span of about 6.8%, so a band found at one end loses lock before the other.
     - A bias whose temperature law cancels most of the ring's, a wider DAC, and the drift margin as a
       row.
     - Built: the ring bench's row drift_margin at every corner and both temperature ends.
   * - L3
     - serious
     - The loop bench started at the exact lock code, so the proportional path alone held the error
       under 4 ps and a frozen or inverted integral path still read as locked.
     - The settle run starts about 0.5% off the lock code, where a dead integral path leaves an error
       near 150 ps.
     - Built: the settle run at every corner, started 0.5% off the lock code, and the fault
       integral_freeze, caught by the logic bench.
   * - L4
     - serious
     - About 50 top nets of the loop deck had no wire load, and the ring and detector benches used
       light loads or ideal sources in place of the next stage.
     - Every top net carries 0.15 fF·wscale and every block is loaded by its real next stage.
     - Built: every bench of the corners loads each block with its real next stage and every top
       net with 0.15 fF·wscale.
   * - L5
     - serious
     - The pump was characterised on a 160-fin diode at 0.27 V, while the ring's diode sits near 0.375
       V behind at least 96 fF of header gate, so the DN switch's overdrive and the UP/DN ratio differ
       in the loop.
     - The detector bench puts the ring's own diode, header and idac on vctl.
     - Built: the detector bench with the ring's diode, header and idac on vctl.
   * - L6
     - serious
     - The divider bench clocked at the tt figure of 5.8 GHz at every corner, while the fastest band
       with full DAC and UP held reaches about 7 GHz or more at ff.
     - The divider is clocked through div_buf at the fastest frequency measured at that corner.
     - Built: divider_count at every corner, at 4.0 GHz and at the fastest setting measured there.
   * - L7
     - serious
     - The start-from-rest deck bypassed the bias filter for 12 ns, too short for the 3 pF filter, and
       at ss -20 °C the ring stayed at rest.
     - The bypass is held through the whole bias wait, and start from rest is a row at every corner and
       seed.
     - Built: starts_from_rest in the ring bench, with the bypass held through the bias wait.
   * - L8
     - serious
     - README.md held placeholders and a plot that was not committed, and two documents gave cycle
       counts that the bench no longer used.
     - Every figure in the documents comes from a named run of the code as it stands.
     - Built: the README's results table from the last CI run, and the documents' figures named by
       their runs.
   * - L9
     - serious
     - signoff ran the all-transistor loop at three corners at 70 to 100 CPU minutes each, so CI took
       86 to 100 minutes on 8 cores and would not finish on 2.
     - The two-run method at every corner, a 1.999 ps step with KLU, only the measured vectors saved,
       and a CPU budget of about 180 minutes with every bench printing its own.
     - Built: the two-run loop bench, and CI time and the benches' CPU recorded in the README.
   * - L10
     - minor
     - The loop deck's operating point was solved with the logic's outputs at 0, and the ring then ran
       about 200 ppm faster than on the ring deck at the same code.
     - Runs start from an operating point that matches the sequencer's order.
     - Built: the loop bench's decks hold the logic's outputs, the divider's state and the bypass
       as the sequencer leaves them, through the operating point.
   * - L11
     - serious
     - The band search's 64-cycle count reads one count either side of the truth, so the target lands
       from -3.0% to about +5.4% off the chosen band's mid-code, and a hold margin sized on half a band
       step fails after a full temperature swing.
     - drift_margin_pct applies the search rule with its count error to each band, each direction taken
       through f ∝ I^γ, and the DAC span grows to match.
     - Built: drift_margin with the search rule, and the model's cold start over 32 target
       positions.
   * - L12
     - serious
     - A trimmed k of -10 slews too slowly for a fast temperature ramp, so the proportional path holds
       a large error with the lock flag up, and a variance about the segment mean reads the ramp as
       jitter.
     - Temperature is taken to move at most 10 °C a millisecond, k has a floor at which the step slews
       twice that drift, and segments remove mean and slope and drop those with a lopsided sign share.
     - Built: k's floor in trim, the segments' slope removal and sign share in jitter_meter, and the
       logic bench's temperature ramp.
   * - L13
     - serious
     - At ζ of 2 to 2.83 the accumulator's correlation time is 114 to 229 cycles, so a 2048-cycle
       confirming window scatters J by a third or more and the first window at k = -3 sits where the
       estimator's formula fails.
     - The first window runs at k = -5, k and β are set from it in one step, and background windows
       span at least 200 correlation times.
     - Built: the first window at k = -5, trim_time in the model bench, and the trim cases of the
       logic bench.
   * - L14
     - serious
     - Ten transistor cycles of a 30 ps step decay to a few picoseconds, so a wrong gp or a frozen
       integral path still agreed within 20%, while a start one LSB off the lock code could fail a
       correct loop's sign check.
     - 100 ps steps, leading and lagging, judged on half their difference, with gp and the integral
       coefficient fitted to it within 20% of the model's.
     - Built: the loop bench's transistor runs with ±100 ps steps and the row model_agreement at
       every corner. The check caught a real gap at tt and ff (integral coefficient 42% and 54%
       above the model's). Its cause is the DAC drawing charge from vctl at each code change, and
       a steered DAC brought it to 3% at tt in a run by hand, but it is not in the blocks yet, so
       lock_tt and lock stay open (doc/failures.rst). The settle run at ff runs through at a
       1.499 ps step.
   * - L15
     - serious
     - A 150-cycle settle run with 407 transistors and 288 start-up runs would take about 140 CPU
       minutes, past the budget before any other bench.
     - The settle run starts near the lock code without the phase buffers, start-up runs end once
       oscillation is established, and longer sweeps are recorded make targets.
     - Built: cpu_minutes of every bench, recorded in the README, the ring bench's start runs
       ending once oscillation is established, and its full seed sweep of starts as
       ``make ring-starts``.
   * - L16
     - serious
     - At ss the whole loop deck's operating point failed at internal nodes of the bbpd's gate-load
       dummies, whose drain, source and bulk sat on one rail.
     - Load dummies get a defined operating point, and every block deck reaches its operating point at
       every corner before it joins a loop deck.
     - Built: the bbpd's dummies are wired as inverters, and a bbpd deck reaches its operating point at
       tt, ss and ff with no singular node. The loop bench's runs reach their operating point at ss
       (doc/failures.rst, loop bench).
