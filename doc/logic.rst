Loop logic
==========

The logic of NELQA runs on clk_ref at 250 MHz and closes the digital side of the loop. It brings the
loop up from reset, finds the ring's band by counting fb, runs the integral path, flags lock and
loss of lock from cycle slips, measures the jitter from the accumulator and trims the pump code and
the integral step from that measurement. It decodes the code into the fine, unit and replica lines
of a segmented DAC. The idac in spice/ is binary: its code0 to code4 take dac_fine[4:0] and its
code5 to code9 take dac_replica[4:0], and dac_unit is left open while the binary idac is in the
blocks. The top module is ``nelqa_logic`` in ``rtl/nelqa_logic.sv``. Every module is synthesisable
SystemVerilog, every flip-flop has an asynchronous reset, and rtl/ holds no initial block.

============= ===============================================================================
Module        Function
============= ===============================================================================
sequencer     Start-up, band search, acquisition with step gearing, lock, trim and ratio change
band_search   Binary band search and the one-band walk after a ratio change, both by counting fb
fb_counter    Gray-coded fb edge counter in the fb domain, captured on the falling edge of clk
lock_detect   Lock and loss of lock from the running difference of fb and reference edges
integral      Accumulator with step ±2^k, bb retimed on the falling edge, first-order ΣΔ to the DAC
dac_decoder   Binary code and DAC lines (fine, unit, replica), each in a flip-flop of its own
jitter_meter  Variance of the accumulator about each segment's line, and J = Var / (2^k·β)
multiplier    Sequential radix-4 multiplier shared by jitter_meter and trim
trim          Conversion of J to σe, choice of pump code and k, trim_done and trim_at_limit
registers     8-bit register port with the settings, overrides, status and the jitter estimate
============= ===============================================================================

Ports
-----

============================ ========= =====================================================
Port                         Direction Function
============================ ========= =====================================================
clk                          in        clk_log from ref_rx, 250 MHz
rst_n                        in        Asynchronous reset, active low
fb                           in        Divider output, counted in its own clock domain
bb                           in        Bang-bang decision, 1 when fb lags, taken on the
                                       falling edge
reg_write                    in        Write strobe, sampled on the rising edge of clk
reg_address[4:0]             in        Register address
reg_write_data[7:0]          in        Write data
reg_read_data[7:0]           out       Read data of the addressed register, combinational
band[BAND_BITS-1:0]          out       Capacitor band of the ring
dac_fine[FINE_BITS-1:0]      out       DAC fine lines, bit j of the code (idac code0 to code4)
dac_unit[UNITS-1:0]          out       DAC unit lines, thermometer: unit k is 1 when the code
                                       is at least 2^FINE_BITS·(k + 1) (left open with the
                                       binary idac)
dac_replica[UPPER_BITS-1:0]  out       Bits FINE_BITS and up of the code, one a line (idac
                                       code5 to code9)
pcode[2:0]                   out       Pump code, design β = 0.233·1.0545^pcode
s[2:0]                       out       Swallow count, ratio − 12
pen                          out       Pump enable
prst                         out       PFD held in reset
fast                         out       Bias filter bypassed
bias_enable                  out       Bias on
lock                         out       Lock flag
loss_of_lock                 out       Sticky loss-of-lock flag
trim_done                    out       First trim finished
trim_at_limit                out       The trim's k was clipped to the floor or the top
============================ ========= =====================================================

UNITS is 2^(10 − FINE_BITS) − 1 and UPPER_BITS is 10 − FINE_BITS, so the default FINE_BITS of 5 gives
5 fine lines, 31 unit lines and 5 replica lines. Every output to the analog blocks (band, the DAC
lines, pcode, s, pen, prst, fast and bias_enable) comes from a flip-flop.

fb reaches the logic from the swallow counter, which drives the PFD and the BBPD as well. The
spe_detector figures hold for fb loaded by the PFD and BBPD alone; a logic input on fb moves the
bbpd's decision point towards fb leading.

DAC lines
---------

dac_decoder takes the next value of the code and decodes it into the line flip-flops on the same edge
that loads the binary code register, so the lines move on the edge the accumulator moves and the
integral path keeps its one cycle of delay. Each line has a flip-flop of its own. A change of one code
therefore toggles at most one unit line, and no binary word of several bits reaches a segmented DAC
with skew. The binary code register is kept for the readback of CODE_NOW. The split between fine and
unit lines is the parameter FINE_BITS, and the decoder and the ports follow it without change.

Sequence
--------

After reset the sequencer holds the loop idle for one cycle and then runs through the states below.
The pump is off and the PFD held in reset in every state but acquisition and lock, which keeps the
proportional path out of every fb count.

=========== ==== ==== ==== =================================================== =========================
State       pen  prst fast Action                                              Exit
=========== ==== ==== ==== =================================================== =========================
idle        0    1    0    Bias off, accumulator at mid-code                   run set
bias        0    1    1    Bias on with its filter bypassed, 64 cycles         after 64 cycles
search      0    1    0    Binary band search with the DAC at mid-code         search done
acquire     1    0    0    Integral path from k = +2, halved at each sign      lock, loss, time-out,
                           change down to k = −5, doubled at each cycle slip   ratio change, band
                           up to k = +2                                        override cleared
locked      1    0    0    Trim, then the background estimate                  loss, ratio change, band
                                                                               override cleared
walk        0    1    0    One band at a time toward the new ratio's target    walk done
=========== ==== ==== ==== =================================================== =========================

The gearing tells a sign change at a phase zero from one at a cycle slip by the fb count. A loop that
is still slipping changes sign twice a slip, once at the wrap of the phase, so halving the step at
every change would bring k to −5 within a few slips, long before the frequency is reached. A cycle
in which lock_detect sees a count other than one (``slip``) therefore doubles the step again, and a
sign change in the same cycle is ignored.

A loss of lock in acquisition or lock starts a new band search. A ratio change in acquisition or
lock starts a walk, and one during a search restarts the search. Clearing run returns the sequencer
to idle from any state.

Acquisition has a time-out of ACQUIRE_CYCLES (2048) cycles from entering it. A walk ends in a new
acquisition, so it restarts the count. A loop that slips through every cycle keeps the bang-bang
accumulator near mid-code and never reaches a DAC end, so without the time-out it could acquire for
ever with the pump on. When the time-out passes, the sequencer raises ``expired`` for a cycle, which
sets loss_of_lock as a loss does, and starts a new search.

A count taken while the band is overridden measures the override, not the search's band. With the
band override set, a search therefore gives way to acquisition on the overridden band at once, a walk
likewise, and a transition that would start a search (the end of the bias wait, a loss, a time-out)
starts acquisition instead. A ratio change with the override set starts acquisition again. Clearing
the override starts a new search from acquisition or lock. A walk always starts from the band the
search last chose, never from an override.

Each search and walk carries a tag, a bit that the sequencer toggles when it starts one. band_search
returns the tag with its done, and the sequencer accepts only a done whose tag matches. band_search
also drops a search or walk as soon as the sequencer leaves the state that started it (its enable is
low outside search and walk), so a run cleared and set again in mid-search cannot let the old
search's done end the new one.

Band search
-----------

Each step of the search sets a band, waits 8 cycles and counts fb over 64 reference cycles. The band
reaches the ring through an output flip-flop one cycle after band_search sets it, inside the 8 cycles
of settling. The
count is the difference of two captures of the Gray-coded counter, so an fb edge that meets the
capture moves it by one count at most. A count of 66 or more means that the band is too fast at
mid-code. The search is a binary search for the fastest band whose count is below 66: with a result
r starting at 0, each bit from the top tries band r + 2^bit − 1 and adds 2^bit to r when that band
is too fast. Four band bits take 4 × 72 cycles (1.15 µs). The band width is the parameter BAND_BITS,
and the search and the walk take a fifth bit without change.

Ratio change
------------

A ratio change applies the new swallow count at once and walks the band one step at a time toward
the new target, counting at mid-code at every band. The frequency moves monotonically. Where loading
mid-code already moves the ring toward the new target, the DAC is reloaded on entering the walk.
Otherwise it is reloaded together with the first band step, or with the second when the code sits
more than STEP_CODES (256) from mid-code, the codes of about one band step. A walk down stops at the
first band whose count is below 66, as the search would. A walk up stops at the first band whose
count reaches 64, so it passes the search's choice by one band at most, and the DAC covers that.
Acquisition then starts from k = +2 as after a search.

Lock and loss of lock
---------------------

fb_counter counts fb edges in the fb domain in Gray code. The count is captured on the falling edge
of clk, half a cycle from the fb edge that lock aligns with the rising edge, and decoded on the
rising edge. The delay of the counter and of the clock trees must stay well under half a cycle for
this to hold. lock_detect keeps the running difference of fb edges and reference cycles. Lock is
flagged after two consecutive 64-cycle windows with no change of the difference, once the last
256-cycle block held 25 to 75% positive signs. Lock is lost when the difference moves two counts
from its value at lock, when it stays one count from that value for three cycles, or when the
accumulator stays at either end for 64 cycles, which also ends an acquisition that cannot succeed. A
capture that meets an fb edge moves the difference by one for a single cycle and undoes itself the
next, so only an offset that holds is a slip. In lock the fb edge sits half a cycle from the capture,
and an offset of one that holds three cycles needs a phase error near 2 ns. The loss sets the sticky
flag loss_of_lock.

Jitter measurement and trim
---------------------------

jitter_meter takes the accumulator every cycle and, in segments of 2^segment_log2 samples, forms the
variance about the segment's least-squares line, so a slow ramp of the accumulator drops out. A
segment whose share of positive signs lies outside 25 to 75% is dropped, and the window's variance
is the mean over the kept segments (a bit-serial division when some are dropped). Windows run from
64 to 65,536 cycles and segments from 16 to 16,384. The output j_code is J = Var / (2^k·β) in units
of 1/256 LSB, and kept gives the number of kept segments. A window with none kept gives no estimate.

The integral path moves the accumulator by exactly 0 or ±2^k a cycle, so the meter keeps its sums in
steps of 2^k and forms them by adding alone. With u the offset from the segment's first sample in
steps, it keeps u and u², and a cycle later S1 = Σu, S2 = Σu² and W, the sum of the running S1, from
which the trend term C = 2·Σ i·u − (L − 1)·S1 = (L − 1)·S1 − 2·W. A segment in which the accumulator
moved by anything else (a saturated accumulator, or k changed in mid-segment through the override) or
strayed more than 2^19 raw LSB from its first sample is dropped.

A finished segment waits in job registers while the next one accumulates, and its arithmetic then
runs a bit a cycle, least significant bit first, with s = k + 12 the step's exponent in raw LSB:

1. C and |C| are formed from S1 and W. Where |C| reaches 2^24, a second pass takes its leading 24
   bits (short) and the number d of bits dropped, otherwise short is |C|. The shared multiplier forms
   S1² meanwhile, and then X = 3·short² as (3·short)·short.
2. One pass adds 4^s·L·S2 − 4^s·S1² − T1 − T2 − T3 into the window's sum in raw units, where term m of
   the slope, ⌊X·4^(s + d − m·segment_log2)⌋, is X read 2·(s + d − m·segment_log2) bits lower, so
   each operand is read a bit a cycle at its own offset and no value is shifted.
3. In the window's last segment the same pass writes the sum's bits from window_log2 +
   segment_log2 up into the quotient, which is the mean when every segment was kept. Otherwise a
   restoring division by the kept count reads the sum from its top bit down to 2·segment_log2.
4. The multiplier forms the mean by 1/β, and j_code, the product over 2^(k + 28), is read from it a
   bit a cycle and saturated at 2^24 − 1.

The passes run over the bits that can be set: |C| stays below L³, so C takes 3·segment_log2 + 1 bits,
and the window's sum stays below 2^(window_log2 + 3·segment_log2 + 2s) and below 2^(window_log2 +
segment_log2 + 38), because a kept segment's variance in raw units stays below 2^38. The results are
the same numbers as those of the meter of commit 76ca82b, which kept 68- to 70-bit values and shifted
them in parallel, bit for bit. There is no rounding that meter did not have.

The result of a window of one 16-cycle segment at k = −5 follows its last sample by 74 to 78 cycles,
that of one 2048-cycle segment at k = −5, the trim's first window, by 147 to 174, and that of a
65,536-cycle window in four segments at k = −9 by about 200. A segment's arithmetic waits while the
one before it is still being worked, and a segment that ends in that time is lost and its window
gives no result. Segments of 128 cycles or more never lose one. Of 16-cycle windows that follow each
other, as the loop bench meters them, about one in five gives a result, 85 cycles apart.

Once lock is flagged the presets hold (pump code 0, k = −5) and one window of 2048 cycles, in a
single segment, is measured. trim converts J to σe with

    σe = J · 2·√(2/π)·Tref / (τc · Ceq)

refers it to the preset code, and sets the pump code from the table of the best code against σe.
k is then the largest value with ζ ≥ 2 at that code, where

    2^k ≤ γ·β²·Ceq·σe / (16·√(2/π)·Tref)

and where that asks for k below the floor of −10, the pump code rises until the floor gives ζ ≥ 2.
Where σe lies beyond the table's range, the end code (0 or 7) is taken without a flag, because it is
the setting nearest the optimum and k still gives ζ ≥ 2 there. trim_at_limit is set only when k must
be clipped, that is when even the top pump code cannot bring ζ to 2 at the floor (too little noise for
the integral path to damp) or when k would lie above +2. The trim's products (J by the scale, σe by
the referral, and σe by the gain of each code it tries) take their turns on the shared multiplier,
about 12 cycles each. The first trim ends about 2230 cycles (8.9 µs) after lock. In the background
the meter then runs windows of 65,536 cycles in four segments at the trimmed setting, and the
setting follows when σe, referred to the preset code, moves by more than 25% from the value it was
set from.

The tables are written by ``python3 -m tools.trim_tables`` into ``rtl/trim_tables.svh`` from the
fitted parameters of ``model/corners/tt.json``, and must be generated again whenever that file is
fitted again (a unit test fails while they differ). The generator takes γ and Ceq as means over the
lock codes of ratios 12 to 16 in the bands the search picks, Ceq as the integral path sees it at
each lock code (Ictl over the LSB beside it, with the DAC's kicks folded in where the file holds
them, doc/model.rst), and β of each pump code as the mean of its pulsed UP and DN shares. The include
of this revision was generated from the tt fit with Ceq from the median LSB of each lock code's
32-code block: γ = 0.617, Ceq = 2269 and β = 0.281 to 0.379. On the same file the generator now gives
Ceq = 2274, and the include follows at the corners' next fit.
jitter_meter divides by the design β (0.233·1.0545^pcode), so the tables' scale carries the ratio of
the pump's own β to it. τc and the ratio of σe to the
ring's period jitter are measured on the loop's equations run per cycle (the proportional path as a
pole at 1 − gp, the accumulator stepping 2^k, and one cycle of delay on the integral path as in
``integral``, where a decision reaches the DAC code at the rising edge after its retiming), at both
operating points: the first window at k = −5, and the trimmed loop at ζ = 2.38 in the background's
segments. σe is referred between codes and between the two operating points through that ratio, with
the period jitter held fixed. The best code minimises the output jitter of a ring-driven tracking
error plus a white detector-side noise, set so that the detector side gives the jitter budget's
1.28 ps (pump and PFD 1.0 ps, reference path 0.8 ps) at the middle code. With these tables the best
code lies inside 0 to 7 for σe = 1.355 to 2.010 ps at the preset code, and the end codes serve the
rest.

Registers
---------

Writes take effect on the rising edge of clk with reg_write high. A write of an illegal value is
refused, the setting in force is kept and an error flag is set. Error flags and loss_of_lock are
sticky and are cleared by writing 1 to their bit of STATUS. The code override is written low byte
first: a CODE_LOW write is held and changes nothing, and the CODE_HIGH write moves the override to the
new value in one step, so the DAC never shows a code made of an old and a new byte. The DAC takes an
override one cycle after the write. Multi-byte values are read one byte at a time and are not
captured together.

======= ============== ====== ======== =========================================================
Address Name           Access Reset    Content
======= ============== ====== ======== =========================================================
0x00    CONTROL        rw     0x07     [0] run, [1] trim enable, [2] background enable
0x01    RATIO          rw     16       Ratio N, 12 to 16; another value sets the ratio error
0x02    OVERRIDE       rw     0x00     [0] band, [1] code, [2] pump code, [3] k from the registers
0x03    BAND           rw     0        Band override
0x04    CODE_LOW       rw     0x00     DAC code override, bits 7 to 0, held until CODE_HIGH is
                                       written
0x05    CODE_HIGH      rw     0x02     DAC code override, bits 9 and 8; the write sets the
                                       override to these bits and CODE_LOW's
0x06    PCODE          rw     0        Pump code override
0x07    K              rw     −5       k override, two's complement, −12 to +2; another value
                                       sets the k error
0x08    STATUS         r, w1c 0x00     [0] lock, [1] loss of lock (a loss or the acquisition
                                       time-out), [2] trim_done, [3] trim_at_limit,
                                       [4] ratio error, [5] k error, [6] value error
0x09    STATE          r               Sequencer state: 0 idle, 1 bias, 2 search, 3 acquire,
                                       4 locked, 5 walk
0x0a    BAND_NOW       r               Band in force
0x0b    CODE_NOW_LOW   r               DAC code in force, bits 7 to 0
0x0c    CODE_NOW_HIGH  r               DAC code in force, bits 9 and 8
0x0d    PCODE_NOW      r               Pump code in force
0x0e    K_NOW          r               k in force, two's complement
0x0f    SIGMA_LOW      r               Latest σe estimate in fs at the setting in force, bits 7 to 0
0x10    SIGMA_MIDDLE   r               Bits 15 to 8
0x11    SIGMA_HIGH     r               Bits 19 to 16
======= ============== ====== ======== =========================================================

The value error is set by a nonzero reserved bit in CONTROL, OVERRIDE, CODE_HIGH or PCODE, a band
beyond BAND_BITS, and a write to a read-only or unused address.

Parameters
----------

============ ============== ====================================================================
Module       Parameter      Value and meaning
============ ============== ====================================================================
nelqa_logic  BAND_BITS      4, width of the band code
nelqa_logic  FINE_BITS      5, DAC fine lines, the other code bits go to unit lines
nelqa_logic  BIAS_CYCLES    64, length of the bias wait, fast high throughout, passed to the
                            sequencer
sequencer    ACQUIRE_CYCLES 2048, acquisition time-out, counted from entering acquisition
sequencer    K_START        +2, k at the start of acquisition
sequencer    K_PRESET       −5, k at the end of the gearing and through the first trim window
sequencer    STEP_CODES     256, DAC codes of about one band step
band_search  SETTLE_CYCLES  8, cycles between a band change and its count
band_search  THRESHOLD      66, count of a band too fast at mid-code
band_search  UP_THRESHOLD   64, count at which a walk up stops
trim         K_FLOOR        −10, lowest k, set by a drift of 10 °C a millisecond
============ ============== ====================================================================

Verification
------------

The Icarus testbenches in tests/rtl/ are self-checking and are run by ``tests/rtl/run_icarus.py``
and by pytest. logic_reset_tb closes the whole logic around a small behavioural loop written in the
testbench, asserts reset at several clock phases in every state of the sequencer and during a
register write, and counts every unknown output bit after the first reset. The counts below are
from the run of this revision.

=================== =========================================================== =======
Testbench           What it checks                                              Checks
=================== =========================================================== =======
integral_tb         Steps, saturation, retiming of bb, ΣΔ mean, code_next       43585
jitter_meter_tb     Variance about the line against a reference model on walks, 147953
                    dropped segments (lopsided, irregular steps, offsets beyond
                    2^19), the division, windows up to 2^16, both window
                    floors, a window with a lost segment
multiplier_tb       Products of every operand length, cycles a digit, client 0  6011
                    first, an abandoned request
dac_decoder_tb      Every code up and down at 5, 4 and 3 fine bits, one unit    925500
                    line a code step, random jumps, reset code
band_search_tb      Search against counted bands at 4 and 5 band bits, walks    49756
                    and lead steps, the abort and the tags
lock_detect_tb      Gray count at the capture edge, lock timing, capture        11649
                    errors, slips of one and two counts, DAC end, lopsided
                    signs
registers_tb        Reads, writes, refused values, sticky flags, the code       337
                    override across a byte, band_released, the time-out flag
sequencer_tb        Bias wait of 64 and of 300 cycles, gearing and slips, walk  36599
                    loads and lead, time-out and its restart by a walk, the
                    band override, stale dones, reset in each state
trim_tb             Code and k against the loop equations, end codes beyond the 5002
                    table, the flag at the floor, background follow
logic_reset_tb      Reset in every state, unknown outputs (0)                   9492
loop_logic_tb       The loop bench's co-simulation top (Logic co-simulation),   1125
                    its DAC lines flipped and not
=================== =========================================================== =======

The meter of this revision was also run beside the one it replaces (jitter_meter.sv of commit
76ca82b), each on a multiplier of its own, in a testbench under build/ that is not committed: 300
random windows of 2^4 to 2^16 samples, in one segment or in segments of 128 to 16,384, at k = −12 to
+2 and every pump code, as walks with holds, drifts, lopsided signs and irregular steps. All 300
read the same variance, j_code and kept (237 with a nonzero j_code), and so did the 47 windows that
jitter_meter_tb checks, run through the old meter as well.

The cocotb bench in tests/cocotb/ runs the logic in Icarus and closes it around the loop model's
plant (``model.loop.Plant``) with the committed parameters of ``model/corners/``, a period jitter
of 0.77 ps a cycle unless a case says otherwise. The plant runs 1 ns after each rising edge of clk
on the outputs that edge set, drives bb straight to the logic, and places the cycle's fb edges
before and after the falling edge as the model's logic counts them, so the RTL and
``model/logic.py`` see the same loop. Where a case says so, the Python logic runs beside the RTL on
the same decisions and fb edges, and every cycle's outputs must agree. The harness counts every cycle
in which the pump is on while band_search counts and every cycle in which the DAC lines differ from
the decoded binary code. The table lists the run ``signoff sim signoff/nelqa.toml logic --corner tt``
at commit 763f909 (RTL in Icarus around the model, no transistor), which printed failures = 0,
unknown_outputs = 0, random_sequence_misses = 0, twin_differences = 0 and cpu_minutes = 4.48.

================================ ======================================================== ============
Case                             Result                                                   Checks
================================ ======================================================== ============
start_up_tt, _ss, _ff            Within 10 ps after 430, 504 and 443 cycles, lock flag    13 each, all
                                 after 612; trim done 2234 cycles after lock at pump      passed
                                 codes 2, 6 and 0, k = −9, −8 and −9; σe read 1.53, 1.87
                                 and 1.25 ps against 1.53, 1.62 and 1.50 ps in the plant;
                                 trim_at_limit clear; the Python logic agreed with the RTL
                                 in every cycle
relock_every_ratio_pair          All 20 ordered pairs relock within 10 ps after 213 to    109, all
                                 516 cycles, the walk one band at a time, pump off in     passed
                                 every count, the Python logic in agreement
temperature_ramp                 70,000 cycles at 10 °C a millisecond after the trim:     16, all
                                 lock held, worst error 6.4 ps, pump code 0, k = −9,      passed
                                 background σe 1.41 ps against 1.41 ps in the plant
calibration_cannot_succeed       No period jitter: σe read 0.03 ps, trim_at_limit set (k  10, all
                                 = −10, pump code 7), lock held 3000 cycles               passed
lock_one_millisecond             250,000 cycles (1 ms) of lock with no flag; slips of +1, 22, all
                                 −1 and +2 counts flagged after 6, 6 and 5 cycles, a new  passed
                                 search each time and lock again; the first window read
                                 1.75 ps against 1.53 ps and took pump code 4, k = −8
band_override_through_the_search Band 15 forced 100 cycles into the search: acquisition   9, all
                                 on band 15 at once; override cleared 300 cycles later: a passed
                                 new search, lock on band 3 after 547 cycles
acquisition_time_out             Band 0 forced (ring far too fast): codes 444 to 508      9, all
                                 while slipping, loss_of_lock 2049 cycles into            passed
                                 acquisition, acquisition again on the band; lock 551
                                 cycles after the override was cleared
run_toggled_through_the_search   run cleared at 81 offsets from 0 to 288 cycles into a    328, all
                                 search (every cycle from 215 to 225) and set the next    passed
                                 cycle: each new search ran its full 288 cycles, no band
                                 step and no count in acquisition
code_override_across_a_byte      0x1ff to 0x200 and back, 0x1ff to 0x300 and 0x300 to     17, all
                                 0x2ff: CODE_LOW alone moved nothing, CODE_HIGH moved the passed
                                 code in one step
illegal_register_writes          Five ratios, four k values and five other values refused 64, all
                                 and flagged, the setting and lock kept                   passed
reset_in_every_state             Reset in each of the six states, known outputs in reset, 19, all
                                 lock after release                                       passed
random_register_sequences        200 sequences from reset, seeds 1 to 200: 3 to 10 random figures, no
                                 writes over 800 cycles, then run set and the flags       checks
                                 cleared, judged by lock, loss_of_lock or trim_at_limit
                                 within 6000 cycles; every module's registers compared
                                 with model/logic.py in every cycle
================================ ======================================================== ============

The random sequences print two figures that have no row: random_sequence_misses, the sequences that
end neither in lock nor with a flag, and twin_differences, the sequences in which a register of
model/logic.py differs from the RTL's. Each miss is listed with its seed, and each difference with
its seed, its first register and the cycle. The register list is tests/cocotb/register_map.py, from
which the harness builds its vector at build time. The twin's fb count is exact where the RTL
captures Gray code, and the multiplier's product is compared when it is ready. The first 50 of these
sequences, run in the model alone through model/logic.py of commit bda8d31, before the acquisition
time-out, left 11 neither locked nor flagged.

The first window's estimate moves with the corner's own Ceq and γ and scatters between windows, so
in this run it read 0% at tt, +16% at ss and −17% at ff against the plant with tables from tt, and
+14% in the long tt case. The pump code chosen can then lie a code or two from the plant's optimum,
and k still gives ζ ≥ 2 there, so the flag stays clear. The estimates, pump codes and k are those of
commit f3671c2. The plant's σ and the later figures moved because the first trim now ends about 110
cycles later, which shifts the 2048 cycles over which the plant's σ is taken and the loop's path
after the trim.

Open points
-----------

The trim's tables rest on the fit at tt and on the detector-side noise above. The estimate's error at
the other corners comes from their own Ceq and γ, which the logic does not know, so the pump code
chosen there can lie a few codes from the optimum. The error cannot be taken out through the lock
code, because Ceq at mid-code itself differs by corner (2290 at tt, 2510 at ss, 2186 at ff in the
committed fits). The temperature ramp runs for 280 µs (2.8 °C), one background window, rather than
over the temperature range.

The logic, at 8,849 cells, is above the few thousand aimed at. The meter's sample path with its job
registers takes about 2,360 cells, of which the per-cycle sums (u, u², S1, S2 and W, 154 bits of
accumulators with their clears) take about 1,300, and the other modules take about 3,870 (the trim
990, the multiplier 914, the rest 1,970), so the logic holds about 6,200 cells before any segment
arithmetic. The OpenROAD flow has not been run on this revision.

Synthesis
---------

The cell counts are those of a generic synthesis (Yosys 0.69, TMPDIR=/tmp) of the whole logic::

    yosys -p "read_slang -I rtl rtl/*.sv --top nelqa_logic; synth -top nelqa_logic; stat"

and the modules' shares come from the same script with ``--keep-hierarchy`` added to read_slang,
whose sum lies a few percent above the flat count because no logic is shared across a boundary.

======================================== ============ ============
Revision                                 Cells        Flip-flops
======================================== ============ ============
Parallel products (commit bda8d31)       38,026       1,491
Shared sequential multiplier (76ca82b)   12,518       1,102
Serial segment arithmetic (this one)     8,849        1,175
======================================== ============ ============

The count of 76ca82b was taken on this machine when the serial arithmetic was started; the 12,435
given for that design before came from the trim tables as they stood earlier.

============== =============== ===============
Module         Cells, 76ca82b  Cells, this one
============== =============== ===============
jitter_meter   8,537           5,237
trim           1,063           990
multiplier     914             914
integral       547             547
lock_detect    348             348
registers      336             336
band_search    276             278
sequencer      237             241
dac_decoder    94              94
fb_counter     68              68
nelqa_logic    59              59
Sum            12,479          9,112
============== =============== ===============

Of jitter_meter's 5,237 cells about 2,360 are its sample path and job registers and the rest its
serial arithmetic. The serial passes read their operands through bit multiplexers and write the
window's sum, the quotient and short through one write port each, so no register wider than 68 bits
and no shifter remains.
