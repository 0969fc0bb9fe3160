Logic co-simulation
===================

The logic that acts during a closed-loop transistor run is simulated by Icarus Verilog inside ngspice, through the XSPICE code model ``d_cosim``. The top module for that run is ``loop_logic`` in ``benches/loop_logic.sv``. After reset it holds the loop for ``HOLD_CYCLES`` reference cycles with the pump off (``pen`` low), the PFD in reset (``prst`` high), the bias filter bypassed (``fast`` high) and the accumulator at ``PRESET``. It then releases all three and runs the integral path (``integral``) with a step of 2^K integer LSBs and the jitter estimator (``jitter_meter``). The clock is ``clk_log`` from the reference receiver.

Compiling the logic
-------------------

The logic is compiled into a ``.vvp`` image in a run folder outside the repository. The deck finds that folder through the environment variable ``NELQA_COSIM_DIR``::

    export NELQA_COSIM_DIR=/tmp/nelqa_cosim
    mkdir -p $NELQA_COSIM_DIR
    iverilog -g2012 -s loop_logic -o $NELQA_COSIM_DIR/loop_logic.vvp \
        benches/loop_logic.sv rtl/integral.sv rtl/jitter_meter.sv

Parameters are set at compile time, for example ``-Ploop_logic.K=-5 -Ploop_logic.PRESET=22\'h1f4a00``.

============== ========== ================================================
Parameter      Default    Meaning
============== ========== ================================================
PRESET         22'h200000 Accumulator start value, 10.12 fixed point
K              -3         Integral step is 2^K integer LSBs, -12 to +2
PCODE          0          Pump code used to normalise the jitter estimate
WINDOW_LOG2    5          Estimator window of 2^WINDOW_LOG2 cycles, 64 at least
SEGMENT_LOG2   5          Segments of 2^SEGMENT_LOG2 cycles within a window, 16 at least
HOLD_CYCLES    8          Reference cycles held after reset
============== ========== ================================================

Model and instance
------------------

The model line names the Icarus shim and the image, relative to the working directory of ngspice::

    .model loop_logic d_cosim simulation="ivlng" sim_args=["loop_logic.vvp"] delay=50p

The shim takes the top module's ports in declaration order, the inputs into the first vector and the outputs into the second, and places every bus MSB first. The instance in ``benches/cosim_smoke.sp`` is therefore::

    alogic [d_clk d_bb d_rst_n] [d_code9 ... d_code0 d_pen d_prst d_fast d_jcode23 ... d_jcode0
    + d_var23 ... d_var0 d_valid d_acc21 ... d_acc0] loop_logic

====== ======== ========================= ===========
Vector Elements Port                      Direction
====== ======== ========================= ===========
first  0        clk                       input
first  1        bb                        input
first  2        rst_n                     input
second 0 to 9   code[9:0], code[9] first  output
second 10       pen                       output
second 11       prst                      output
second 12       fast                      output
second 13 to 36 j_code[23:0]              output
second 37 to 60 variance[23:0]            output
second 61       valid                     output
second 62 to 83 acc[21:0]                 output
====== ======== ========================= ===========

No port of the top module may be wider than 32 bits, because the shim passes one 32-bit word for each port. Verilator is not used here since its ``vlnggen`` wrapper reorders ports.

The following behaviour of ngspice and ``d_cosim`` is easy to miss:

- ngspice lowercases netlist lines, quoted model strings included, so a path in ``sim_args`` only survives if it is lower case. The deck therefore gives a bare file name and changes to ``$NELQA_COSIM_DIR`` in its control section before the transient.
- An image that cannot be opened is reported as ``Unable to open input file`` followed by ``mismatched XSPICE/co-simulator input counts``, and ngspice can then hang instead of exiting. Run the deck under a timeout and reject a log that contains either message.
- ``d_cosim`` delays every output by its ``delay`` parameter, 1 ns unless set, and the XSPICE bridges switch in 1 ns unless told otherwise. The deck sets 50 ps for the logic, about a flip-flop's clock-to-output delay, 20 ps edges on ``dac_bridge`` and 1 ps on ``adc_bridge``.
- ``d_cosim`` starts every input and output at 0. The flip-flops are reset by a falling edge of ``rst_n``, so the deck's ``rst_n`` starts high and falls at 60 ps. An ``rst_n`` held low from time 0 leaves the logic unknown until the first rising clock edge.
- Every bridged output costs CPU time at every time step, so only ``code``, ``pen``, ``prst`` and ``fast`` are bridged to analog nodes. The estimator outputs stay digital and are printed with ``eprint``.

Smoke deck
----------

``benches/cosim_smoke.sp`` clocks ``loop_logic`` at 250 MHz through 200 Ω with 25 ps edges, holds ``bb`` high and runs 100 reference cycles with a 1 ps maximum step. It is run from any directory once the image is compiled::

    printf 'set num_threads=1\n' > $NELQA_COSIM_DIR/.spiceinit
    SPICE_USERINIT_DIR=$NELQA_COSIM_DIR ngspice -b benches/cosim_smoke.sp

With the default parameters the accumulator rises by 512 raw units (1/8 LSB) every cycle, so the mean of ``code`` rises by 4 LSB in 32 cycles. The estimator's shortest window is 64 cycles, and with ``bb`` held high every segment has all its signs positive and is dropped, so the one window of the run reads zero. The table lists what the deck printed with the logic only and no transistors in the netlist.

============================== =========================== ================
Quantity                       Expected                    Simulated
============================== =========================== ================
pen rise, prst and fast fall   37.07 ns                    37.07 ns
code at 39, 203 and 399 ns     512, 517 or 518, 523 or 524 512, 517, 523
Rise of mean code in 32 cycles 4.0 LSB                     4.000 LSB
valid pulse                    329 ns                      329 ns
variance and j_code            0, every segment dropped    0, 0
============================== =========================== ================

The CPU time of 100 reference cycles at a 1 ps maximum step was measured with ``/usr/bin/time`` on this deck, repeated three times, and on two variants of it.

========================================== ==============
Deck                                       CPU time
========================================== ==============
Sources and input bridges, no d_cosim      1.9 s
Smoke deck, 13 outputs bridged             14 to 18 s
All 84 outputs bridged                     54 to 57 s
========================================== ==============

The co-simulation thus costs 0.12 to 0.16 s of CPU per reference cycle, or 30 to 40 µs per time step, about half of it system time spent switching between the ngspice and Icarus threads. The spread comes from other jobs sharing the machine. Raising ``queue_size`` to 8192 made no difference. Each further bridged output adds about 0.6 s per 100 cycles.

Testbenches
-----------

The Icarus testbenches in ``tests/rtl/`` are self-checking and end with a line ``checks N failures M``. ``python3 tests/rtl/run_icarus.py`` compiles and runs all of them in a temporary folder and exits nonzero on any failure, and ``pytest tests/test_rtl.py`` does the same, adds the smoke deck, and checks that a set of slips planted in copies of the sources is caught.

The testbenches of every logic module, and the checks each made in its last run, are listed in Loop logic, section Verification.

Icarus 13 can return 1 from ``$isunknown`` on a concatenation of known signals once it has been evaluated before, so the testbenches detect unknown bits with the reduction XOR instead.
