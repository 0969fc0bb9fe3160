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

Corners, model and logic
------------------------

The blocks, benches, model and logic at three corners were read again with their netlists and a
clean-clone CI run, short DAC, pump and divider decks at tt and ss, the model's bandwidth and peaking
recomputed by hand from its committed parameters, 32 further mismatch seeds on the phases and
detector benches at tt, ss and ff, random register sequences in the RTL and the model, and a generic
synthesis of the logic. The table carries the faults forward. T13 to T17 come from working the
revised fixes by hand. Status is that of this revision.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, status
   * - T1
     - fatal
     - idac switches a bit by connecting its source's drain to vctl, so an off drain falls to vss and
       every code change draws its charge from vctl: +1.1 ps of phase at tt at the ΣΔ's 535/536
       toggle, about +6 ps at a borrow from bit 5 and +11 ps at 511/512. The low bits' gate jumps 11
       to 37 mV at each change and recovers in about 1.7 ns, so the LSB current depends on the code's
       history. The transistor runs' integral coefficient is 42% (tt) and 54% (ff) above the model's,
       and lock_tt and lock are missed.
     - Current steering: every bit's current flows at all times, to vctl or to a dump node held at
       vctl's level, switched make-before-break, with every cell on one low-impedance gate (T13).
       The DAC's charge at a code change becomes a term of the model's plant.
     - Built in the model: the plant adds the DAC's charge at each kind of code change from the
       corner's parameters, the loop bench's model runs carry it, and the fit takes the charges from
       the dac bench's measurement code through one interface (doc/model.rst). Planned: that
       measurement code, the DAC bench's step_error_lsb (kicks folded in) and kick_ps at every corner
       (T14), and rows lock_tt and lock.
   * - T2
     - serious
     - The low bits' mirror leaves every carry into bit 5 at 2.1 to 2.6 LSB at tt and 4.4 to 5.3 LSB
       at ss. The model bench takes the loop gain from the step beside the lock code, but drift
       carries the lock code across such steps. Sitting on one, 17 of 40 settings at ss exceed 2 dB
       of peaking (worst 3.7 dB), and the self-measured σe reads 0.45 ps against 1.8 ps, so the trim
       falls to k = -10.
     - Every one-code step between 0 and 2 LSB over 16 seeds at every corner (equal unary upper
       cells sized for matching). Bandwidth and peaking are also judged at the largest local step
       within the lock code's reach, and the trim tables are built on the local step.
     - Built: the model bench prints bandwidth and peaking beside the lock code and on the largest
       effective step within the lock code's reach over temperature, supply and the seeds, so the
       rows take the worse, and the trim tables take Ceq on the local step (doc/model.rst, DAC
       steps). On the first-cut DAC's committed ss file the largest step in reach is 4.3 to 4.5 LSB
       and 21 of the 40 peaking lines on it exceed 2 dB (up to 3.94 dB). Planned: step_error_lsb over
       16 seeds, and the self-measured σe against the model's at a carry.
   * - T3
     - serious
     - pump_balance is given as a 16-seed figure, but the detector bench computes the pump's charge
       at seed 0 alone. Under the bench's own draws the held UP and DN currents at tt differ by up
       to 12.0% (pump code 7) and 10.1% (code 0) at single seeds, against 10%.
     - The pump's pulsed charge is measured under every seed and the worst taken. The replica,
       amplifier and mirror devices are sized for matching where a seed fails.
     - Built: the detector bench runs one pulse train of every width and both pump codes under each
       seed and prints each seed's updn_error_pct, and the pump's mirror, replica, amplifier and sinks
       are sized for matching. Worst of 16 seeds 5.66, 6.39 and 6.07% at tt, ss and ff (signoff sim of
       the detector bench, commit 0a949e6).
   * - T4
     - serious
     - Out of lock, loss of lock comes only from 64 cycles at a DAC end, and a slipping loop keeps
       the bang-bang accumulator near mid-range, so acquisition can last for ever with the pump on
       and no flag. After a band override set during the search and cleared in acquisition, the RTL
       sat 50,000 cycles at band 0, code 370 with the ring 17.6% fast, and 6 of 50 random register
       sequences in the model never relocked.
     - An acquisition time-out of 2,048 cycles, restarted by a walk, flags loss of lock and starts
       a new search. A search never starts from or ends on an overridden band, and clearing a band
       override starts one.
     - Built: the logic bench's override case (band 15 forced in the search and cleared in
       acquisition ends in lock; band 0 forced flags loss of lock 2,049 cycles into acquisition) and
       200 seeded random register sequences, printed as random_sequence_misses (0 at commit 763f909).
   * - T5
     - serious
     - A slip of one count in lock is never flagged. The difference stays at ∓1 for 20,000 cycles
       while lock holds.
     - A change of one count that persists for three cycles is a slip, while a capture error undoes
       itself the next cycle.
     - Built: slips of +1, −1 and +2 counts flagged after 6, 7 and 5 cycles, and 250,000 cycles of
       lock under model noise with no flag, in the logic bench.
   * - T6
     - serious
     - Clearing run 221 cycles into a search and setting it the next cycle lets the old search's
       done start acquisition during the new one (1 of 300 offsets). The pump then runs through 287
       counting cycles and the band steps under acquisition.
     - band_search aborts when run drops, and the sequencer accepts only the done of the search it
       started.
     - Built: 81 run-toggle offsets through the search, every cycle from 215 to 225 among them, in
       the logic bench. With the old acceptance rule the same case fails at offset 221.
   * - T7
     - moderate
     - model/logic.py reads trim_enable after the register edge and the RTL before it, so after
       CONTROL toggles the trim in lock the model's accumulator differs from the RTL's by 124
       fractional LSB for the rest of the run (42 of 200 random sequences differ somewhere).
     - The model's logic follows the RTL's order.
     - Built: 1,134 register bits compared every cycle between the RTL and the model on 200 seeded
       random sequences, printed as twin_differences (0 at commit 763f909).
   * - T8
     - moderate
     - Writing the DAC code override in two bytes puts 511 or 0 on the DAC for two cycles, and band,
       code and pcode reach the analog blocks through combinational multiplexers.
     - Multi-byte settings take effect on the last byte's write, and every output to the analog
       blocks comes from a flip-flop.
     - Built: the code override moved across the byte boundary up and down (0x1ff to 0x200, 0x1ff to
       0x300 to 0x2ff), a CODE_LOW write alone changing nothing; band, pcode, s and the DAC lines come
       from flip-flops.
   * - T9
     - serious
     - The detector bench stopped with "timestep too small" at ref_in at ff on 2 of 32 seeds outside
       1 to 16, in an edge run whose skew other seeds passed. The bench has no retry, so such a seed
       stops sign-off. It is the same class as the bbpd tail's stop at ff that the settle run avoids
       with a 1.499 ps step.
     - The cause is found and mended in the circuit (a node with no capacitance switching in one
       step), and seeds 17 to 64 then run once at ff.
     - Built: the bbpd's tail, which held only its wire and fell 0.4 V within one step, carries
       0.5 fF for its diffusion. ``make detector-seeds`` at ff over seeds 17 to 64 (commit b98b423):
       no seed stops, worst static phase error 1.89 ps (seed 26), worst updn_error_pct 8.41%
       (seed 54).
   * - T10
     - moderate
     - The kit's model cards set no noise parameters, so the jitter estimate (0.95 ps at tt) rests on
       BSIM-CMG's default flicker. With flicker ×10 it is 1.24 ps, and with ×100 2.81 ps.
     - Every jitter figure says so, and the estimate with flicker ×10 is given beside it.
     - Built: the model bench prints jitter_flicker10_ps beside jitter_ps at every corner, from the
       same ``.noise`` runs with every device's 1/f part scaled (doc/noise.rst), and the bench's
       output, the README, doc/model.rst and doc/noise.rst name the default flicker beside every
       jitter figure.
   * - T11
     - serious
     - The logic synthesises to 38,026 generic cells and 1,491 flip-flops, mostly parallel 42- to
       67-bit products in jitter_meter and trim that are needed once a segment. The flow's synthesis
       did not finish on it (ABC ran over 30 minutes on one core), and a narrowed copy of 15,700
       cells took 28 minutes through routing.
     - One shared sequential multiplier.
     - Built: the shared multiplier (12,518 cells on this machine's synthesis, commit 76ca82b), then
       jitter_meter's segment arithmetic a bit a cycle on it, 8,849 cells and 1,175 flip-flops
       (doc/logic.rst, "Synthesis"). The flow's cell count and area have not been taken.
   * - T12
     - minor
     - doc/model.rst gave gp as 1 − (1 + β)^−γ for a lagging edge while model/loop.py uses
       f_up/f − 1 (0.142 against 0.164 at tt). ``make model-bench`` divided by an estimated 37 s a
       cycle though measured costs of 57 to 80 s existed, ``make model`` printed no jitter estimate
       though the README said it did, and the README's PHY example ran only from the repository's
       root.
     - One formula, measured costs, and a model that installs as a package.
     - Built: doc/model.rst gives the code's gp, which the transistor runs fit within 0.2 to 2.5%;
       ``make model-bench`` takes 80.5 CPU seconds a cycle from the loop bench's transistor runs;
       ``make model`` prints the jitter record beside the parameters; pyproject.toml installs the
       package nelqa, which tests/test_model_package.py installs and runs from a temporary folder.
       The twin imports the model relatively and reads the trim tables beside its own module.
   * - T13
     - fatal
     - A separate low-bit mirror (a 2-fin source, an 8-fin PMOS pair and a 60-fin diode) gives the
       31 low LSB a shared gain error of 10.7% σ, 3.3 LSB at every carry into the upper cells. In 300
       sets of 16 seeds every set fails a 0-to-2 LSB step (median worst 7.5 LSB off). With every bit
       on one gate, 8-LSB unary cells need about 3 fins per LSB (3,100 fins, 15 pF of gate), while
       32-LSB cells need 9,700 fins and 154 pF, which the bias wait cannot charge, and their gate
       leakage through the 100 kΩ filter resistor would drop tens of mV on nbias.
     - Every cell on one gate, small unary cells (or a lower gm/ID where headroom allows), the gate
       capacitance counted as filter capacitance, leakage and the bias wait checked, and nbias
       driven at low impedance after the filter if needed, with its noise in the budget.
     - Planned: step_error_lsb over 16 seeds at every corner, Ictl with the bypass on and off, and
       starts_from_rest.
   * - T14
     - serious
     - A low-bit kick of 0.2 ps each way, both in the direction of the first-cut DAC's, changes the
       local step by (q↑ + q↓)/c = 0.47 LSB at ss (c = 0.85 ps a code), so σe reads 32% low to 89%
       high against the trim's 25%, and a 1 ps carry kick turns a 2-LSB step into 4.35 LSB.
     - One row on the effective step s ± (q↑ + q↓)/c, within 0 to 2 LSB at every code and seed and
       used by the model's worst-step check, and q↑ + q↓ at a low-bit toggle at most 0.1 ps.
     - Built in the model: the effective step s ± Q at every code and seed, its largest within the
       lock code's reach judged by the rows bandwidth and peaking. Planned: step_error_lsb and kick_ps
       on the DAC bench.
   * - T15
     - serious
     - A replica diode at mid-code holds the dump node 81 mV below vctl at code 0 and 122 to 156 mV
       above it at codes 960 to 1000, because the dump carries the complement of the switched
       current (0 to 0.675 mA). Every code change then moves a cell's common node, and the
       make-before-break overlap passes current between dump and vctl, always in the same
       direction.
     - An amplifier holds the dump node at vctl (0.34 V at ss to 0.42 V at ff), its offset bounded
       through the kick row.
     - Planned: kick_ps and step_error_lsb at codes near both ends.
   * - T16
     - serious
     - Binary code lines reach idac from the logic's flip-flops with skew. 1 ps of skew between
       code[9] and code[8:0] at 511/512 shows code 0 or 1023 for that time, 0.14 ps of phase a
       picosecond, so 7 ps breaks the carry kick, and a rise 5 ps slower than the fall gives -0.7 ps
       both ways.
     - Thermometer decoding in the logic before the flip-flops, one flip-flop a unary line, so a
       one-code change toggles one cell.
     - Built in the logic: rtl/dac_decoder.sv loads each line into its own flip-flop on the edge
       that loads the code. Planned: step_error_lsb at 511/512 with the lines' skew applied on the
       DAC bench.
   * - T17
     - serious
     - CI already takes 278 to 314 CPU minutes against the 180 planned. A DNL sweep of 1,024 codes ×
       16 seeds × 3 corners as DC points costs 10 to 57 CPU minutes, kicks at every carry both ways
       and every seed about 9 CPU hours, and a DAC of 450 devices raises every loop deck's cost by
       at least 60%.
     - DNL from each cell's current at one operating point a seed, kicks at nominal for one change
       of each kind, the budget restated from measured costs (75 minutes on 8 cores, 360 CPU
       minutes, the loop bench at most 200), and the DAC's added devices weighed against the loop's
       cost.
     - Planned: each bench's cpu_minutes and the CI time in the README.
