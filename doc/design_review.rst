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
     - Built: pen and prst in cpump and pfd, held by the logic for the first eight cycles of the
       loop bench. Planned: the sequencer's assertion in the logic bench, and the cold-start and
       relock rows of the model.
   * - R2
     - serious
     - With the pump off, a count of 63.2 reads 64 in a quarter of starts, so about a tenth of
       targets land beyond a DAC of ±4.5%.
     - The search compares against 65, and the DAC span grows to about 18% of Ictl.
     - Built: the DAC span in idac, widened to 22.8% of Ictl because γ came out at 0.6 (see
       doc/failures.rst). Planned: band search and its sweep of target positions in the model
       (cold_start).
   * - R3
     - fatal
     - Short trim windows scatter J by up to 39%, and an integer-only DAC gives no linear restoring
       force below k = -3, so the trim always ends at its limit.
     - First-order ΣΔ on the fractional bits. J is taken at k = -3 over 2048 cycles, converted to
       σe through τc(gp), and k and β are set in one step.
     - Built: the ΣΔ in integral.sv and the estimator in jitter_meter.sv, each with its Icarus
       test, and the estimator acting in the loop bench. Planned: the trim and its runs in the
       model (trim_time).
   * - R4
     - serious
     - Bandwidth taken as gp·fref/2π misses the sampled loop, so the upper pump codes exceed
       14 MHz.
     - Bandwidth and peaking from the sampled transfer function with the integral path, β centred
       near 0.28 with a span of 1.45.
     - Built: the pump's β table (0.233 to 0.334). Planned: bandwidth and peaking rows of the model.
   * - R5
     - serious
     - A pump mirrored from vctl copies the diode it kicks, so UP and DN differ by 2.1 to 1.
     - The pump's unit current is mirrored from irep, a replica output of idac that the pump never
       loads.
     - Built: irep in idac and the pump's mirror from it, with UP and DN charge measured in the
       detector bench at tt. Planned: the detector bench over corners and model_agreement on a
       leading and a lagging step.
   * - R6
     - serious
     - ±20% R and C spread lifts the bottom of a 2.5 to 4.8 GHz range to 3.2 GHz at ff.
     - The tt range widens to about 2.2 to 5.0 GHz.
     - Built: the ring's bands, measured at tt. Planned: band_low, band_high and band_overlap at
       every corner and both temperatures, and the crossings.
   * - R7
     - serious
     - A lock detector that counts sign changes flags false loss of lock in lock.
     - Lock and loss of lock from cycle slips of the fb and reference counts.
     - Planned: lock_detect and its 1 ms run in the logic bench.
   * - R8
     - fatal
     - Single-ended buffers on the ring's 0.27 V swing move the duty to 42 or 58%.
     - phase_buf and div_buf switch at the crossing of (ph[k], ph[k+4]).
     - Built: both buffers, measured at tt. Planned: duty_low and duty_high under mismatch at every
       corner.
   * - R9
     - serious
     - Unfiltered bias and a 0.43 mA Ictl give about 4.5 ps of jitter.
     - nbias filtered at or below 1 MHz with the bypass fast, and Ictl near 1.5 mA.
     - Built: the filter and its bypass in bias, Ictl near 1.5 mA. Planned: jitter by source from
       .noise in the model.
   * - R10
     - serious
     - A miscount during a long UP pulse at the fastest band makes fb look slow, and the loop latches
       at full speed.
     - Acquisition at the lowest pump code, and the divider qualified at the fastest band with full
       DAC and UP held.
     - Built: the divider's count at 5.8 GHz at tt. Planned: divider_count at every corner.
   * - R11
     - serious
     - A full-cycle UP pulse shortens a half period close to the 100 ps of ratio_glitch.
     - The glitch bench drives the pump with full-cycle pulses while band and code step.
     - Planned: the glitch bench (ratio_glitch).
   * - R12
     - minor
     - The closed-loop run is estimated at 26 minutes, close to the 30-minute limit.
     - The loop bench's CPU time is measured and recorded, and the two-run method is used above 30
       minutes.
     - Built: the loop bench prints its CPU time, recorded in the README for tt. Planned: the
       two-run method.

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
     - Shown by a run of the loop bench's ring deck (band 3, code 512, tt, with its real loads): the
       ring moves -7.5% at -20 °C, +8.4% at 105 °C, -3.7% at 0.665 V and +3.2% at 0.735 V, against a
       DAC half span of about 6.5%. The bias current rises with temperature and the ring follows it.
       Still open: a bias with a flatter temperature law, band search against 66 with recentring, and
       a drift row, listed as ring-drift and rtl-band-search.
   * - S2
     - serious
     - A slow ramp of 4 LSB over a 16,384-cycle window adds 1.3 LSB² to a plain variance, so the
       background trim reads σe 50 times too high and sets a loop with over 5 dB of peaking.
     - The estimator takes the variance within short segments about each segment's own mean and
       averages them, so a slow trend drops out. The model tabulates the segment's bias.
     - Built: the segmented variance in jitter_meter.sv, with a ramp case in its Icarus test.
       Planned: a drift ramp in the trim and peaking runs of the model.
   * - S3
     - serious
     - In lock, fb and clk_ref edges coincide, so the Gray count crossing into the clk_ref domain is
       sampled just as it changes and the running difference flickers, holding off the lock flag.
     - The Gray count is captured on the falling edge of clk_ref, half a cycle from the aligned fb
       edge, with both delays held well under half a cycle.
     - Planned: lock_detect and its bench with the counter and clock-tree delays.
