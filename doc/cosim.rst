Logic co-simulation
===================

The logic that acts during the loop bench's runs is simulated by Icarus Verilog inside ngspice, through the XSPICE code model ``d_cosim``. The top module for those runs is ``loop_logic`` in ``benches/loop_logic.sv``, clocked by ``clk_log`` from the reference receiver. After reset it holds the loop for ``HOLD_CYCLES`` rising edges with the pump off, the PFD in reset, the bias filter bypassed and the accumulator at ``PRESET``. It releases all three on the falling edge after the last held rising edge, half a cycle from any edge that the PFD compares, so the first pair the PFD sees is a reference edge and its own fb edge. From then on the integral path (``integral``) steps by 2^k integer LSBs. k starts at ``K_START`` and is halved at each change of the retimed bang-bang decision until it reaches ``K``, as the sequencer's acquisition does. The sequencer also raises k by one at each cycle slip, which ``loop_logic`` leaves out, because its runs start 60 or 100 ps from lock and a slip would already fail the bench, which asks for one fb edge within half a period of every compared reference edge. The jitter estimator (``jitter_meter``) starts when k reaches ``K``, or ``METER_AFTER`` cycles into the run if that comes first, and the gearing stops then so that one k holds through the estimator's windows. Its sign input is the decision retimed on the falling edge, as in ``nelqa_logic``. The product's estimator raises any window below 64 cycles to 64, but the settle run of the loop bench meters only the end of its run in 16-cycle windows, so ``loop_logic`` lowers that floor to 16 cycles through the estimator's parameter ``MIN_WINDOW_LOG2``. Segments keep their own floor of 16 cycles. The estimator's products run on a ``multiplier`` of its own here, as ``nelqa_logic`` shares one with the trim. Its arithmetic runs a bit a cycle, so a window of one 16-cycle segment at k = −5 gives its result 74 to 78 cycles after its last sample, and of windows that follow each other about one in five gives a result (doc/logic.rst, "Jitter measurement and trim").

``loop_logic`` drives the DAC's lines as ``nelqa_logic`` does, through the same ``dac_decoder``: fine lines, thermometer unit lines and replica lines, each from a flip-flop of its own and moving on the edge that moves ``code_out``.

d_cosim holds every output at 0 while ngspice solves the operating point. The outputs are therefore chosen so that 0 is the state the sequencer leaves before the loop starts: ``code_out`` is the code with the preset code's bits inverted (``FLIP``), which the deck inverts again, the DAC lines likewise with the preset code's lines inverted by ``FLIP_FINE``, ``FLIP_UNIT`` and ``FLIP_REPLICA``, ``pen`` is high to enable the pump, and ``prst_n`` is high to release the PFD. The operating point is thus solved at the preset code with the pump off and the PFD in reset.

Compiling the logic
-------------------

The logic is compiled into a ``.vvp`` image in a run folder outside the repository. The deck finds that folder through the environment variable ``NELQA_COSIM_DIR``::

    export NELQA_COSIM_DIR=/tmp/nelqa_cosim
    mkdir -p $NELQA_COSIM_DIR
    iverilog -g2012 -s loop_logic -o $NELQA_COSIM_DIR/loop_logic.vvp \
        benches/loop_logic.sv rtl/integral.sv rtl/dac_decoder.sv rtl/jitter_meter.sv rtl/multiplier.sv

Parameters are set at compile time, for example ``-Ploop_logic.K=-5 -Ploop_logic.PRESET=22\'h1f4a00``. The loop bench compiles one image for each run in its run folder.

=============== ========== ====================================================
Parameter       Default    Meaning
=============== ========== ====================================================
PRESET          22'h200000 Accumulator start value, 10.12 fixed point
K               -3         Final integral step is 2^K integer LSBs, -12 to +2
K_START         K          First integral step, halved at each sign change
FLIP            0          Code bits inverted at ``code_out``
FINE_BITS       5          DAC fine lines; the unit lines are 2^(10 − FINE_BITS)
                           − 1, at most 32
FLIP_FINE       0          Fine lines inverted at ``dac_fine``
FLIP_UNIT       0          Unit lines inverted at ``dac_unit``
FLIP_REPLICA    0          Replica lines inverted at ``dac_replica``
PCODE           0          Pump code used to normalise the jitter estimate
WINDOW_LOG2     5          Estimator window of 2^WINDOW_LOG2 cycles, 5 bits
SEGMENT_LOG2    5          Segments of 2^SEGMENT_LOG2 cycles within a window,
                           5 bits, at least 16 cycles
MIN_WINDOW_LOG2 4          Floor of WINDOW_LOG2, 4 to 16 (6 in the product)
HOLD_CYCLES     8          Rising edges held after reset
METER_AFTER     0          Cycles into the run at which the estimator starts
                           at the latest (0: only when k reaches K)
=============== ========== ====================================================

Model and instance
------------------

The model line names the Icarus shim and the image, relative to the working directory of ngspice::

    .model loop_logic d_cosim simulation="ivlng" sim_args=["loop_logic.vvp"] delay=50p

The shim takes the top module's ports in declaration order, the inputs into the first vector and the outputs into the second, and places every bus MSB first. The instance in ``benches/cosim_smoke.sp`` is therefore::

    alogic [d_clk d_bb d_rst_n] [d_code9 ... d_code0 d_fine4 ... d_fine0 d_unit30 ... d_unit0
    + d_replica4 ... d_replica0 d_pen d_prstn d_fast d_jcode23 ... d_jcode0 d_var23 ... d_var0 d_valid
    + d_acc21 ... d_acc0] loop_logic

====== ========== ========================= ===========
Vector Elements   Port                      Direction
====== ========== ========================= ===========
first  0          clk                       input
first  1          bb                        input
first  2          rst_n                     input
second 0 to 9     code_out[9:0], [9] first  output
second 10 to 14   dac_fine[4:0]             output
second 15 to 45   dac_unit[30:0]            output
second 46 to 50   dac_replica[4:0]          output
second 51         pen                       output
second 52         prst_n                    output
second 53         fast                      output
second 54 to 77   j_code[23:0]              output
second 78 to 101  variance[23:0]            output
second 102        valid                     output
second 103 to 124 acc[21:0]                 output
====== ========== ========================= ===========

No port of the top module may be wider than 32 bits, because the shim passes one 32-bit word for each port. Verilator is not used here since its ``vlnggen`` wrapper reorders ports.

The following behaviour of ngspice and ``d_cosim`` is easy to miss:

- ngspice lowercases netlist lines, quoted model strings included, so a path in ``sim_args`` only survives if it is lower case. The deck therefore gives a bare file name and changes to ``$NELQA_COSIM_DIR`` in its control section before the transient.
- An image that cannot be opened is reported as ``Unable to open input file`` followed by ``mismatched XSPICE/co-simulator input counts``, and ngspice can then hang instead of exiting. Run the deck under a timeout and reject a log that contains either message.
- ``d_cosim`` delays every output by its ``delay`` parameter, 1 ns unless set, and the XSPICE bridges switch in 1 ns unless told otherwise. The deck sets 50 ps for the logic, about a flip-flop's clock-to-output delay, 20 ps edges on ``dac_bridge`` and 1 ps on ``adc_bridge``.
- ``d_cosim`` starts every input and output at 0. The flip-flops are reset by a falling edge of ``rst_n``, so the deck's ``rst_n`` starts high and falls at 60 ps. An ``rst_n`` held low from time 0 leaves the logic unknown until the first rising clock edge.
- Every bridged output costs CPU time at every time step, so only ``code_out``, ``pen`` and ``prst_n`` are bridged to analog nodes in the loop bench (the smoke deck also bridges ``fast``). The estimator outputs, the accumulator and the code stay digital and are printed with ``eprint``.

Smoke deck
----------

``benches/cosim_smoke.sp`` clocks ``loop_logic`` at 250 MHz through 200 Ω with 25 ps edges and runs 115 reference cycles at a maximum step of 1.999 ps. ``bb`` comes through 200 Ω as well and is high for 10 cycles and low for 6 in every 16, changing a nanosecond after a rising edge. The deck is run from any directory once the image is compiled::

    printf 'set num_threads=1\n' > $NELQA_COSIM_DIR/.spiceinit
    SPICE_USERINIT_DIR=$NELQA_COSIM_DIR ngspice -b benches/cosim_smoke.sp

With the default parameters the hold ends on the falling edge after the eighth rising edge. From the next rising edge (41 ns) the accumulator steps by 512 raw units (1/8 LSB) a cycle, up for 10 cycles and down for 6, so its mean rises by 1 LSB in 32 cycles, and ``code`` follows it from the same edge. The estimator starts a cycle after the integral path, so its windows take their last samples at 169, 297 and 425 ns. ``valid`` follows the first 95 cycles later, once its arithmetic has run, and the next two end while that window is worked and give none, so the deck runs for 600 ns. Every window holds 20 positive signs of 32 (62.5%) and is kept. Its variance about the line is 19.36 in units of 1/256 LSB², which the estimator truncates to 19, and J = 19.36 · 2³ / 0.233 gives ``j_code`` 664. The mean code from 211 to 339 ns lies 1.031 LSB above that from 83 to 211 ns, 1 LSB from the accumulator and the rest from the ΣΔ residue, which differs at the ends of the two spans. The expected values below were worked out by hand from the RTL, except the valid pulse, which is the first window's last sample plus the 95 cycles that Icarus gave for its arithmetic. The simulated ones were printed by the deck with the logic only and no transistors in the netlist, at commit bc4c0b4 and, for the valid pulse of the serial arithmetic, at the commit that brought it.

================================= ====================== ======================
Quantity                          Expected               Simulated
================================= ====================== ======================
pen and prst_n rise, fast fall    39.075 ns              39.076 ns
code at 39, 203 and 399 ns        512, 512, 514          512, 512, 514
Rise of mean code in 32 cycles    1.031 LSB              1.031 LSB
valid pulse                       549.065 ns             549.066 ns
variance                          19                     19
j_code                            664                    664
================================= ====================== ======================

With the parallel products of the estimator's first version, the result reached ``valid`` 9 cycles after a window's last sample, so in the settle run of the loop bench its one window ended with little to spare. A copy of the smoke deck with the settle run's parameters at tt (a hold of one cycle, ``K_START`` +2, ``K`` −5, pump code 7, 16-cycle windows and ``METER_AFTER`` 55 of 79 cycles) and ``bb`` held high, so that the gearing never reaches ``K``, was run by hand at commit 984f222. It raised ``valid`` at the 80th rising edge after the release (329.07 ns), which in the settle run lay half a cycle before its transient ends. The sequential multiplier put ``valid`` 26 to 28 cycles after a 16-cycle window's last sample, so such a run completed a window only when the estimator started at least 45 cycles before the transient ended. With the serial arithmetic, ``loop_logic`` with the settle run's parameters and random decisions raised ``valid`` for a kept window 90 to 94 rising edges after the estimator started (Icarus, 100 seeds), so a run completes a window only when the estimator starts at least 95 cycles before the transient ends. Where the gearing reaches ``K`` early, windows follow each other and about one in five gives a result, 85 cycles apart.

The CPU time (user and system) of 100 reference cycles at a 1.999 ps maximum step, about 203,000 time points, was measured with ``/usr/bin/time`` on the deck as it stood before the DAC lines and the multiplier (100 cycles, 84 outputs) and on two variants of it, three runs each. It has not been measured again on the present deck.

========================================== ==============
Deck                                       CPU time
========================================== ==============
Sources and input bridges, no d_cosim      2.9 to 3.0 s
Smoke deck, 13 outputs bridged             11.0 to 12.2 s
All 84 outputs bridged                     29.6 to 34.4 s
========================================== ==============

The co-simulation thus costs 0.08 to 0.09 s of CPU per reference cycle, or 39 to 46 µs per time step, about half of it system time spent switching between the ngspice and Icarus threads. The spread comes from other jobs sharing the machine. Each further bridged output adds 0.25 to 0.33 s per 100 cycles.

Testbenches
-----------

The Icarus testbenches in ``tests/rtl/`` are self-checking and end with a line ``checks N failures M``. ``python3 tests/rtl/run_icarus.py`` compiles and runs all of them in a temporary folder and exits nonzero on any failure, and ``pytest tests/test_rtl.py`` does the same, adds the smoke deck, and checks that a missing or garbled summary, an unknown testbench and a source that fails to compile are refused.

=================== =============== ======= =========
Testbench           Module          Checks  Failures
=================== =============== ======= =========
integral_tb.sv      integral        21892   0
jitter_meter_tb.sv  jitter_meter    100488  0
loop_logic_tb.sv    loop_logic      398     0
=================== =============== ======= =========

Icarus 13 can return 1 from ``$isunknown`` on a concatenation of known signals once it has been evaluated before, so the testbenches detect unknown bits with the reduction XOR instead.
