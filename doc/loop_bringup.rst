Loop bring-up
=============

The loop was first closed with behavioural stand-ins for every block (benches/behavioural/), to
choose the integral step and the pump code, and then each block was swapped for its transistors
in turn. Every run below is ``benches/loop.py`` at tt, noiseless, ratio 16, with the logic of
``benches/loop_logic.sv`` acting through d_cosim. The run finds the lock code on the ring, holds
the pump off for eight reference cycles, and starts with fb lagging by 60 ps. The figures are
printed by that script. ``locked`` asks that the last 32 of the cycles after the hold count 16 and
lie within 10 ps. The static phase error is the mean of those 32 cycles.

Behavioural stand-ins
---------------------

The stand-in ring is a PMOS diode on vctl whose current sets an XSPICE oscillator through
f = 4 GHz · (I / 1.5 mA)^0.7, followed by a Johnson counter for the eight phases. The stand-in
divider divides by 16 only. The stand-in DAC and pump are current sources with the planned
Ibase, Ilsb and β.

With every block behavioural and the pump at code 0 (β = 0.233), the proportional path took
14% of the error a cycle (gp of about 0.14). The integral step was chosen from these runs.

======= ============ ============= ============= =================== ===========
k       Cycles run   Settled after Locked        Static error (ps)   J
======= ============ ============= ============= =================== ===========
-3      40           not settled   0             5.29                13.12
-5      48           11            1             3.05                7.03
-6      48           11            1             0.70                5.71
-7      48           11            1             1.09                2.86
======= ============ ============= ============= =================== ===========

At k = -3 the accumulator winds up by about 3 LSB while the 60 ps error is pulled in, which
leaves fb 12 ps early for tens of cycles afterwards. From k = -5 down the windup is small and
the error settles within 11 cycles. k = -6 is used for the swaps below, close to the value the
trim is expected to choose for ζ ≥ 2. J in a noiseless run reflects the deterministic limit cycle
of the bang-bang path, not random jitter.

Swaps to transistors
--------------------

The blocks were swapped in three groups rather than one at a time, because each run with
transistors takes half an hour or more. All runs are at k = -6 and pump code 0. The power is that
of the vdda supply, which feeds the analog blocks and phase buffers (and the stand-ins in the
first two rows, so it is not comparable there).

=============================================== ======== ====== ============ ===== =======
Transistor blocks                               Settled  Locked Static error J     CPU
                                                after            (ps)               (min)
=============================================== ======== ====== ============ ===== =======
phase_buf, div_buf                              15       1      6.39         5.71  30.6
and ring, idac, bias, presc23, swallow          14       1      2.57         5.71  54.1
and ref_rx, pfd, cpump, bbpd (all transistors)  12       1      1.71         2.73  71.3
=============================================== ======== ====== ============ ===== =======

The static error of the first swap is the mean of 32 cycles that were still converging at the end
of the run (the last eight read 4.1 down to 1.7 ps). In the second swap the behavioural detectors
first stopped the transient at a falling reference edge, which turned out to be the 1 ps maximum
step meeting the reference source's breakpoints (see doc/failures.rst). The all-transistor run
above still held the pump off for eight cycles; the loop bench now holds it for six, which
shortens the run.
