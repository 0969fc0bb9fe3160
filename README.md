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

LOOP_SECTION
