# NELQA

NELQA is an eight-phase hybrid clock PLL for the PHY of a wide stacked-memory interface. It multiplies a
250 MHz reference by N = 12 to 16 and delivers eight phases of 3.0 to 4.0 GHz at 45° spacing, on the
ASAP7 predictive FinFET kit at 0.7 V ±5%, from -20 to 105 °C. An analog proportional path (PFD and a
small charge pump) kicks the ring oscillator's control node at every reference edge, and a digital
integral path (sampling bang-bang detector, accumulator and first-order ΣΔ) sets a current DAC that
holds the ring on frequency. The variance of the accumulator at lock estimates the jitter, and the
logic uses that estimate to trim the loop.

```
ref_in ──► ref_rx ──┬──────────────► pfd ──up/dn──► cpump ──±β·Ictl──┐        (pen, prst from the logic)
 (200 Ω source,     │                 ▲                ▲ irep         ▼
  25 ps edges)      ├──────────────► bbpd ──bb──► logic ──code──► idac ──► vctl ──► ring ──► ph[7:0] ──► phase_buf ──► PHY, 30 fF a phase
                    │                 ▲           (clk_ref)        band ─────────────┘  │
                    │                 └──── fb ◄── swallow ◄── presc23 ◄── div_buf ◄───┘ (ph0, ph4)
                    └──► clk_log to the logic
```

## Results

RESULTS_TABLE

## Set-up

Two commands set up and run everything on a fresh machine with the ASAP7 kit, ngspice, Icarus
Verilog and signoff installed. The first runs the closed loop at the typical corner and prints the
lock result. The second builds the device tables, runs the unit and logic tests and the whole
sign-off, and prints the open items.

```
make loop
make test
```

`signoff` is a required tool. It is the project's sign-off command, and its last line is the verdict:
only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the list
of open items in signoff/pending, which `make test` prints. CI runs `.ci/run`, which installs the
Python packages of requirements.txt and calls `make test`.

## Blocks

Each analog block is one hand-written SPICE subcircuit in spice/, sized from the device tables in
tables/ (`make tables` rebuilds them from ngspice sweeps). Every local net carries 0.15 fF·wscale, and
the ideal resistors and capacitors scale with rscale and cscale of the corner.

| Block | Ports | Function |
|---|---|---|
| ref_rx | vdd vss ref_in clk_ref clk_log | Reference receiver, with a separate stage for the logic clock |
| pfd | vdd vss ref fb prst up dn | NAND phase-frequency detector with a reset delay, held in reset by prst |
| cpump | vdd vss up dn pen irep vctl pcode0 pcode1 pcode2 | Sinks (up) or sources (dn) β·Ictl at vctl, unit current from irep, off while pen is low |
| bbpd | vdd vss ref fb bb | Sampling bang-bang detector, ref sampled at the rising edge of fb |
| idac | vdd vss nbias vctl irep code0 ... code9 | 10-bit current DAC sinking Ictl from vctl, with the 1:8 replica output irep |
| bias | vdd vss en fast nbias | Resistor-defined reference with start-up, filtered nbias, fast bypasses the filter |
| ring | vdd vss vctl band0 ... band3 ph0 ... ph7 | Four pseudo-differential stages on a PMOS header mirrored 1:4 from the diode at vctl, 4-bit capacitor bank |
| phase_buf | vdd vss inp inn out | Switches at the crossing of (ph[k], ph[k+4]) and drives 30 fF |
| div_buf | vdd vss inp inn out | phase_buf's input stage, feeding the prescaler from (ph0, ph4) |
| presc23 | vdd vss clk mc out | TSPC dual-modulus 2/3 prescaler |
| swallow | vdd vss clk s0 s1 s2 fb mc | Program counter P = 6 and swallow counter S, N = 2P + S |

Buses are written as numbered ports, LSB first. swallow has the output mc, which drives presc23's
modulus input, added to the plan's port list, because the swallow counter decides the modulus.

The logic is SystemVerilog in rtl/ on the reference clock.

| Module | Function |
|---|---|
| integral | Accumulator of 10 integer and 12 fractional bits, step ±2^k, bb retimed on the falling edge of the clock, first-order ΣΔ into the DAC code |
| jitter_meter | Variance of the accumulator over a window (2048 cycles by default), taken within segments about each segment's mean, and the normalised estimate J = Var / (2^k·β) as a code |

## Loop bench

`benches/loop.py` is the command of the sign-off bench `loop`. It reads the corner's header and
netlist from signoff ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), or builds its own from spice/ when run by
hand. It first measures the ring with its real loads (DAC, bias, pump, eight phase buffers into 30 fF,
div_buf and its three dummies, prescaler) at four bands and three codes, and interpolates the lock code
for N = 16. The whole transistor deck then runs twice from that code. The first pass holds the pump
off and gives the loop's own frequency and the phase of fb, which refines the code. The second pass
starts with fb lagging the reference by 60 ps and runs 48 reference cycles after the hold.

In both passes the logic acts through d_cosim (Icarus): `benches/loop_logic.sv` holds the pump off
(pen low) and the PFD in reset (prst high) for six reference cycles, then runs integral.sv at k = -6
and jitter_meter.sv over 32-cycle windows. The code, pen and prst reach the blocks through real
inverters on their own supply. The reference enters ref_rx through 200 Ω with 25 ps edges, and the
run starts after the bias wait, with the bias filter settled and its bypass open. The ring is started
from a running state (.ic on its phases) so that both passes start it alike.

The bench prints:

| Figure | Meaning |
|---|---|
| locked | 1 when the last 32 cycles all count 16 ring periods and lie within 10 ps |
| static_phase_error_ps | Magnitude of the mean phase error over those 32 cycles, at the detector inputs |
| power_mw | Mean power of the vdda supply (analog blocks and phase buffers) over those cycles |
| estimator_j | The jitter meter's J of its last window. The run is noiseless, so J shows the deterministic limit cycle of the bang-bang path, not random jitter |
| settle_cycles | First cycle after the hold from which every error lies within 10 ps |
| lock_band, lock_code | Band and mean DAC code of the run |
| cpu_minutes | CPU time of the bench's ngspice runs |

It also saves `loop_phase_error.png` (phase error per reference cycle) in its run folder, which
`make loop` copies to doc/plots/loop_phase_error_tt.png.

![phase error per reference cycle at tt](doc/plots/loop_phase_error_tt.png)

The loop bench takes CPU_TIME at tt, over the 30 minutes that the specification allows a closed-loop
run at one corner. The two-run method (settling with behavioural oscillator and dividers fitted at
the corner, and ten cycles on transistors started in lock) is the remedy, and is listed in
signoff/pending. The bring-up of the loop, from behavioural stand-ins to transistors, is in
doc/loop_bringup.rst.

## Documents

| Document | Content |
|---|---|
| doc/design_review.rst | Faults found in the plan before design, their fixes and the tests that cover them |
| doc/failures.rst | Design failures met while designing the blocks, with their causes and fixes |
| doc/loop_bringup.rst | The loop closed on behavioural stand-ins and the swaps to transistors |
| doc/cosim.rst | How the logic is compiled and run inside ngspice |

The Python packages are numpy, matplotlib and pytest, all served by PyPI.
