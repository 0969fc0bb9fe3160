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

## Set-up

The kit, ngspice, Icarus Verilog and `signoff` must be installed; `make` installs the Python packages
of requirements.txt (numpy, scipy, matplotlib, pytest, cocotb, all from PyPI). Two commands set up and
run everything on a fresh machine:

```
make model
make test
```

The first runs the loop model at tt from the committed parameters in model/corners/tt.json: a cold
start to lock and the first trim, printing the lock time, the trimmed bandwidth and peaking, and the
jitter estimate recorded beside the parameters in model/corners/tt_noise.json, and drawing the lock
transient into doc/plots/model_lock_tt.png. It takes a few seconds. `make noise` writes the jitter
records, and where a record is missing or was made from another version of the parameter file the
jitter line says so in place of a figure. The second builds the device tables, runs the unit tests
and the whole sign-off, and prints the open items.

The loop model also installs as the Python package nelqa, with the committed parameters of every
corner: `pip install .` in a clone installs it with numpy and scipy, after which `from nelqa import
phy` works from any folder. Its plots need matplotlib as well (`pip install ".[plot]"`).

`signoff` is a required tool. It is the project's sign-off command, and its last line is the verdict:
only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the list
of open items in signoff/pending, which `make test` prints. CI runs `.ci/run`, which installs what it
uses and calls `make test`.

## Results

The figures below come from the clean-clone CI run of commit b81acbb (`bash .ci/run` with an empty
HOME on this 8-core machine, 22 December 2026), on the present blocks. It took 23.2 minutes of wall
time, and the benches' own cpu_minutes add up to 120.3 minutes (loop 52.6, ring 19.4, detector 15.3,
phases 13.0, model 10.4, divider 3.1, glitch 2.1, logic 2.0, the fault's logic run 2.3), within the
plan's budget of 75 minutes, 360 CPU minutes and 200 for the loop bench. The run's verdict was
SIGNOFF OPEN, with lock_tt, lock and peaking on the open list beside the flow's rows and its power
goal. Worst figure of each row at each corner (a range where the row has a lower and an upper
limit):

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| band_low | ≤ 3.0 GHz | 2.276 | 2.293 | 2.775 | schematic, ring bench, -20 and 105 °C | met |
| band_high | ≥ 4.0 GHz | 5.400 | 4.287 | 5.262 | schematic, ring bench, -20 and 105 °C | met |
| band_overlap | ≥ 3% | 20.3 | 17.2 | 24.4 | schematic, ring bench, -20 and 105 °C | met |
| drift_margin (project) | ≥ 1% | 3.48 | 3.39 | 3.51 | schematic, ring bench, -20 and 105 °C | met |
| starts_from_rest (project) | ≥ 1 | 1 | 1 | 1 | schematic, ring bench, 3 seeds at each corner and temperature (all 16 by `make ring-starts`) | met |
| phase_spacing | ≤ 2.5 ps | 0.852 | 0.950 | 0.822 | schematic, phases bench, 16 seeds, 4.0 GHz | met |
| duty_low | ≥ 48% | 49.43 | 49.43 | 49.10 | schematic, phases bench, 16 seeds, 3.0 and 4.0 GHz | met |
| duty_high | ≤ 52% | 50.23 | 50.26 | 50.04 | schematic, phases bench, 16 seeds, 3.0 and 4.0 GHz | met |
| ratio_glitch | ≥ 100 ps | 103.4 | 110.9 | 102.3 | schematic, glitch bench | met |
| spe_detector | ≤ 5 ps | 2.03 | 3.48 | 1.49 | schematic, detector bench, 16 seeds | met at tt, ss and ff; missed at ss, 0.665 V, -20 °C (a range crossing): the bbpd's fixed delay dummies centre the decision at the three sign-off corners alone, and there its flip moves towards fb leading, beyond 5 ps under mismatch |
| pump_balance (project) | ≤ 10% | 5.66 | 6.39 | 6.07 | schematic, detector bench, 16 seeds | met |
| divider_count | 0 | 0 | 0 | 0 | schematic, divider bench | met |
| lock_tt | ≥ 1 | 0 | | | schematic, loop bench | missed: integral coefficient 34% above the model |
| lock | ≥ 1 | 0 | 1 | 0 | schematic, loop bench | missed at tt and ff: integral coefficient 34% and 49% above the model |
| spe_loop | ≤ 5 ps | 0.498 | 0.985 | 0.434 | schematic, loop bench, settle run | met |
| model_agreement | ≤ 20% | 1.07 | 0.42 | 2.28 | schematic, loop bench, transistor runs | met |
| power | ≤ 20 mW | 7.09 | | | schematic, loop bench, transistor runs | met |
| bandwidth | 6 to 14 MHz | 7.95–11.94 | 6.70–12.77 | 8.79–12.59 | model fitted from the schematic, model bench | met |
| peaking | ≤ 2 dB | 1.23 | 4.28 | 0.33 | model fitted from the schematic, model bench | missed at ss: 22 of the 40 lines on the first-cut DAC's largest effective step within the lock code's reach exceed 2 dB; the 40 lines beside the lock code reach 1.01 dB |
| trim_time | ≤ 40 µs | 8.94 | 8.94 | 8.94 | model fitted from the schematic, model bench | met |
| jitter | ≤ 4 ps | 0.98 | 0.85 | 1.28 | estimate from .noise and impulse sensitivity on the schematic with BSIM-CMG's default flicker, model bench (flicker ×10: 1.28, 1.14, 1.55) | met |
| cold_start | ≤ 4 µs | 1.94 | 2.13 | 1.81 | model fitted from the schematic, model bench | met |
| relock | ≤ 4 µs | 2.68 | 1.56 | 2.66 | model fitted from the schematic, model bench | met |
| logic_bench | 0 | 0 | | | RTL in Icarus around the model, logic bench | met |
| logic_reset | 0 | 0 | | | RTL in Icarus, logic bench | met |
| slack_slow, slack_fast, route_clean | | | | | flow | not built |

The integral coefficient's gap comes from the DAC, which draws the charge of the bits it turns on
from vctl at each code change. The model has no such term. A DAC that steers its off bits into vdd
closed the gap to 3% at tt in a run by hand, but it is not in the blocks yet (doc/failures.rst, loop
bench).

The stretch rows of that run: jitter_stretch (≤ 3 ps) met at every corner; ref_spur not measured,
because the transistor runs are a step response, not a settled lock. With doubled wire loads every
_w2 row was met except spe_detector_w2 (7.04 ps at tt, 9.83 ps at ss, 3.98 ps at ff, against 5 ps).

Figures from the model come from the sampled loop (model/loop.py with the logic of model/logic.py)
whose parameters the model bench fits at the corner from the transistor blocks; figures from the
schematic come from transistor simulations in ngspice. Every run is noiseless in transient, so the
loop bench's estimator_j shows the deterministic limit cycle of the bang-bang path, not random jitter;
the jitter row is an estimate from .noise and impulse sensitivity (doc/noise.rst). The kit's model
cards set no noise parameters, so the estimate rests on BSIM-CMG's default flicker. With every
device's flicker ten times larger it reads 1.28, 1.14 and 1.55 ps at tt, ss and ff (the same run's
jitter_flicker10_ps).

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
| idac | vdd vss nbias vctl irep code0 ... code9 | 10-bit current DAC sinking Ictl from vctl, span about 46% of Ictl at mid-code, with the 1:8 replica output irep |
| bias | vdd vss en fast nbias | Reference with a nearly flat temperature law (a beta multiplier and a threshold-referenced loop summed 3:5), 20 pF filter on nbias, fast bypasses the filter |
| ring | vdd vss vctl band0 ... band3 ph0 ... ph7 | Four pseudo-differential stages on a PMOS header mirrored from the diode at vctl, 4-bit capacitor bank |
| phase_buf | vdd vss inp inn out | Switches at the crossing of (ph[k], ph[k+4]) and drives 30 fF |
| div_buf | vdd vss inp inn out | phase_buf's input stage, feeding the prescaler from (ph0, ph4) |
| presc23 | vdd vss clk mc out | TSPC dual-modulus 2/3 prescaler |
| swallow | vdd vss clk s0 s1 s2 fb mc | Program counter P = 6 and swallow counter S, N = 2P + S |

Buses are written as numbered ports, LSB first. swallow has the output mc, which drives presc23's
modulus input, added to the plan's port list, because the swallow counter decides the modulus.

swallow's fb drives the PFD and the BBPD, and the logic counts it in its own clock domain. The
spe_detector figures hold for fb loaded by the PFD and BBPD alone; a logic input on fb moves the
bbpd's decision point towards fb leading.

The logic is synthesisable SystemVerilog in rtl/ on the reference clock, with nelqa_logic as its top.
doc/logic.rst gives its ports, sequence, register map and tests. Its DAC outputs are dac_fine[4:0],
dac_unit[30:0] and dac_replica[4:0]. idac's code0 to code4 take dac_fine[4:0] and its code5 to code9
take dac_replica[4:0], bit for bit, and dac_unit is left open while the binary idac is in the blocks.

| Module | Function |
|---|---|
| sequencer | Start-up, band search, acquisition with step gearing and a time-out of 2,048 cycles, lock, trim and ratio change, the pump off in every count |
| band_search | Binary band search against 66 counts at mid-code, and the one-band walk after a ratio change, each dropped when its run ends |
| fb_counter | Gray-coded fb edge counter, captured on the falling edge of clk_ref |
| lock_detect | Lock and loss of lock from cycle slips of the fb and reference counts, a one-count slip once it has held three cycles |
| integral | Accumulator of 10 integer and 12 fractional bits, step ±2^k, bb retimed on the falling edge, first-order ΣΔ into the DAC code |
| dac_decoder | The DAC's lines from the next code, each from its own flip-flop: five fine bits, 31 thermometer unit lines and the replica's five upper bits |
| jitter_meter | Variance of the accumulator about each segment's line (mean and slope removed), and J = Var / (2^k·β) |
| trim | σe from J, choice of pump code and k, trim_done and trim_at_limit |
| multiplier | One sequential multiplier that jitter_meter and trim take in turn, once a segment |
| registers | 8-bit register port with the settings, overrides, status and the jitter estimate |

## Benches

Every bench is a command bench of signoff/nelqa.toml, its script beside its deck in benches/ (the model
bench in model/). Each reads the corner from signoff ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) or builds its
own header and netlist from spice/ when run by hand, draws the mismatch of seeds 1 to 16 itself where
its rows ask for it, and prints its own cpu_minutes.

| Bench | Runs at | Rows |
|---|---|---|
| ring | tt, ss, ff at -20 and 105 °C, wscale 1 and 2, starts from rest at three seeds a run (all 16 in `make ring-starts`) | band_low, band_high, band_overlap, drift_margin, starts_from_rest |
| phases | tt, ss, ff at 3.0 and 4.0 GHz, 16 seeds | phase_spacing, duty_low, duty_high |
| glitch | tt, ss, ff | ratio_glitch |
| detector | tt, ss, ff, 16 seeds | spe_detector, pump_balance |
| divider | tt, ss, ff | divider_count |
| loop | tt, ss, ff | lock_tt, lock, spe_loop, model_agreement, power |
| model | tt, ss, ff | bandwidth, peaking, trim_time, jitter, cold_start, relock |
| logic | once | logic_bench, logic_reset |

The loop bench runs the specification's two runs at each corner. The settle run closes the loop with
the ring and divider behavioural, fitted at the corner, and every other block but the phase buffers
as transistors, with the logic acting through d_cosim (Icarus). It starts 0.5% off the lock code with
k = +2 geared down and a 60 ps phase error, and must settle and hold within 10 ps for 32 reference
cycles. Two runs of ten reference cycles on all transistors then start in lock with a 100 ps step,
leading in one and lagging in the other, and are judged on half their difference: N ring cycles in
every cycle, a correction of the right sign, and gp and the integral coefficient within 20% of the
model's. locked needs both runs. doc/loop_bringup.rst records the runs, the CPU split and the last
run of the whole loop on transistors (`make loop-full`).

![settle run at tt](doc/plots/loop_settle_tt.png)

A planted fault, tests/faults/integral_freeze.patch, freezes the integral path in rtl/integral.sv; the
logic bench catches it (signoff's fault integral_freeze).

## Loop model

The model is the PHY's daily tool. It runs the loop a reference cycle at a time from a corner's fitted
parameters, with the logic written out register for register, and needs no simulator:

```python
from nelqa import phy

loop = phy.Loop("tt", seed=3)
trace = loop.run(4000)
print(trace.lock_cycle() * 4e-9, trace.phase_error[-1], trace.code[-1])
loop.write(phy.RATIO, 12)
```

From the repository's root without installing, `from model import phy` loads the same module.
`make corners` fits tt, ss and ff again from the transistor blocks and writes model/corners/*.json,
and `make noise` then writes the jitter records and phase noise plots of the new parameters.
`make model-bench` prints the model's reference cycles a CPU second beside the transistor loop's
measured cost, 80 CPU seconds a reference cycle in the loop bench's transistor runs at tt. doc/model.rst
describes the fit, the sampled loop and its results.

## Make targets

| Target | Action |
|---|---|
| model | The loop model at tt from the committed parameters, with its lock transient |
| test | Device tables, unit tests and the whole sign-off, then the open items |
| tables | Device tables of the kit's transistors at tt, ss and ff |
| corners | Fit of the model's parameters at tt, ss and ff from the transistor blocks |
| noise | Jitter records and phase noise plots of the committed parameters at tt, ss and ff, at the model bench's setting (about 2.5 CPU minutes a corner) |
| loop | The loop bench at tt under signoff sim, and its settle plot |
| loop-full | The whole loop on transistors at tt, 64 reference cycles (about an hour of CPU) |
| model-bench | The model's speed against the transistor loop |
| ring-plots | Tuning curves from the last signoff sim of the ring bench |
| ring-starts | The ring's starts from rest at every seed, corner and temperature end, into doc/ring_starts.rst (about 75 CPU minutes) |

## Documents

| Document | Content |
|---|---|
| doc/design_review.rst | Faults found in the plan and in the first loop, their fixes and the tests or runs that cover them |
| doc/failures.rst | Design failures met while designing the blocks and benches, with their causes and fixes |
| doc/loop_bringup.rst | The loop bench's runs, its CPU, and the whole loop on transistors |
| doc/model.rst | The fitted loop model, its benches and the PHY interface |
| doc/ring_starts.rst | The ring's starts from rest at every seed, generated by `make ring-starts` |
| doc/noise.rst | Phase noise by source and the integrated jitter estimate |
| doc/logic.rst | The logic, its register map and its tests |
| doc/cosim.rst | How the logic is compiled and run inside ngspice |
