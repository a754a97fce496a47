# digbiquad

digbiquad is a switched-capacitor, second-order Butterworth low-pass filter for SKY130. It runs from a 10 MHz clock with its -3 dB point at 1.0 MHz, and drives the sampling ADC of a motor-control current-sense channel. The filter is a single-ended Fleischer-Laker biquad of two integrators built around one OTA design. The OTA is a two-stage amplifier with current-buffer compensation: its compensation capacitor returns from the output through a separately biased common-gate NMOS into the first-stage output node, so the capacitor carries no feedforward current and the amplifier has no right-half-plane zero.

```
                 +--------+  p1 p1e p2 p2e and complements
   clk --------->| clkgen |------------------------------> every switch, trk/trkb
                 +--------+
                 +--------+  vbt vbp vbn vcasn vcg
   iref -------->|  bias  |------------------------------> both OTAs
                 +--------+
          C1 (p2)            C2 (p1)
   vin --||--+----[int1]--v1--||--+----[int2]--+--- vout ---> ADC switch + 2 pF
             |    CA             |   CB, C4   |
             +--------||---------|------------+
                   C3 (p1 -> p2)
```

Every block is a SPICE subcircuit on the kit's nfet_01v8, pfet_01v8 and cap_mim_m3_1, written by hand except the capacitor arrays, which `ip/caps.py` writes. Nothing is drawn yet, so every figure below comes from the schematic.

## Results

Each figure is the worst over the corners that its row names (tt; ss at 1.71 V and -40 or 125 C; ff at 1.89 V and -40 or 125 C), from the schematic with junction areas and estimated wire loads. They come from the `signoff run signoff/digbiquad.toml` of 2026-12-25 on the design with xm10's 0.6/2 um filter resistor, in 7.5 minutes on 8 cores; a `make test` on a clean clone repeats it.

| Figure | Result | Limit | Worst at | Bench |
|---|---|---|---|---|
| Passband gain, 100 kHz, typical | +0.04 dB | ±0.3 dB | tt | filter |
| Passband gain, 100 kHz | +0.08 dB | ±0.3 dB | ss_cold | filter |
| -3 dB frequency | 0.992 to 1.001 MHz | 0.94 to 1.06 MHz | ss_cold | filter |
| Supply power, typical | 4.10 mW | 5.4 mW | tt | filter |
| OTA DC gain at 0.70 V out | 71.4 dB | 60 dB min | ff_hot | ota_ac |
| Phase margin, output integrator | 76.2 deg | 60 deg min | ff_hot | loop_out |
| Phase margin, input integrator | 76.8 deg | 60 deg min | ff_hot | loop_in |
| Settling to 0.1 % of a 0.5 V step | 34.2 ns | 40 ns max | tt | settle |
| Output offset, mean ± 3 sigma of 30 samples | -1.3 to +15.5 mV | ±20 mV | tt | offset |
| Integrated output noise (estimate) | 243 uV | 250 uV max | ff_hot | noise |
| OTA unity-gain bandwidth, p1 load (stretch) | 65 MHz | 100 MHz min | ss_hot | ota_ac |
| THD, 0.8 Vpp at 200 kHz, model | not built | -60 dB max | | model |
| Model -3 dB error | not built | ±3 % | | model |

Every binding row on transistors is met. The model rows have no model yet and stand in `signoff/pending`. The stretch row for the unity-gain bandwidth is not met: the 5 pF compensation capacitor that the noise row needs would take about 1.5 times the input pair's current to reach 100 MHz at ss_hot, which the power limit does not leave.

| Row of the project's own | Result | Limit | Worst at |
|---|---|---|---|
| Non-overlap gap of the two phases | 1.24 ns | 0.5 ns min | ff_cold |
| On-resistance of a signal-side switch, 0.3 to 1.1 V | 985 Ohm | 1 kOhm max | ss_cold |
| Reference current with the clock held and the outputs at a rail | 4.0 uA | 10 uA max | ff_hot |

Phase margin is the least over every 0 dB crossing of the loop gain, in both phases, with the output held at 0.30, 0.70, 0.95 and 1.10 V and v1 at its matching level. The gain margin beside it is at least 25.0 dB (loop_out) and 25.6 dB (loop_in). The noise figure is an estimate from .noise of each integrator with its switches held, plus kT/C of each switched capacitor, because ngspice has no periodic noise analysis. It has less than 3 % of margin at ff_hot.

The filtered bias lines settle about 5 us after power-up, so the filter and offset benches wait 60 and 50 clock cycles before they measure.

## Ports

| Port | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, 0 V |
| clk | input | 10 MHz CMOS clock, 50 % duty |
| iref | input | 10 uA reference current, sunk by the IP |
| vsg | input | 0.70 V signal ground |
| vcm | input | 0.40 V OTA input common mode |
| vin | input | 0.3 to 1.1 V |
| vout | output | 0.3 to 1.1 V, valid at the falling edge of trk |
| trk, trkb | output | track phase for the ADC sampling switch (p1e and its complement) |

The ADC's sampling switch must stay under 1 kOhm over 0.3 to 1.1 V at every corner, and its sampling capacitor (2 pF) must start each track phase at vsg. A transmission gate with its bulks at the rails cannot meet this at the slow, cold corner. A gate like `tgate`, with its wells tied to the driven terminal and two units in parallel, does (985 Ohm at ss_cold). The benches model the ADC that way, and reset the capacitor to vsg inside p2 (`bench/adc.spice`).

## Cells

| Cell | File | Ports |
|---|---|---|
| ota | ip/ota.spice | vdd vss inp inn out vbt vbp vbn vcasn vcg |
| bias | ip/bias.spice | vdd vss iref vbt vbp vbn vcasn vcg |
| clkgen | ip/clkgen.spice | vdd vss clk p1 p1b p1e p1eb p2 p2b p2e p2eb |
| tgate | ip/tgate.spice | vdd vss a b en enb (a is the driven terminal) |
| nswitch | ip/nswitch.spice | vss a b en (plate switches, both ends near vcm) |
| caps | ip/caps.spice | vss and the top (t) and bottom (b) plates of CA, CB, C1 to C4 |

`ip/digbiquad.spice` holds the top level, the two integrators (`biquad`) and their capacitors and switches (`network`), which the integrator benches share. `ip/caps.spice` is written by `ip/caps.py` from the unit counts that `model/design.py` derives: CA 24, CB 9, C1 10, C2 13, C3 10 and C4 13 units of about 102 fF, whose rounded design falls 3 dB at 1.0003 MHz.

## Set-up and use

The project needs ngspice, Python 3 with numpy and pytest, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which runs the benches over the corners and mismatch and holds each figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

```
python3 -m pip install -r requirements.txt
make test
```

`make test` runs the Python tests, then `signoff run` on each configuration in `signoff/`, and prints the pending list. Other targets:

| Target | Run |
|---|---|
| `make filter` | the whole filter at tt, with its figures |
| `make sim BENCH=settle CORNER=ss_hot` | one bench at one corner |
| `make corners BENCH=loop_out` | one bench at every corner |
| `make mismatch` | the offset bench over its 30 mismatch samples at tt |
| `make design` | the capacitor ratios, the rounded units and the noise gains |
| `make caps` | rewrites `ip/caps.spice` |

## Benches

Every bench is a plain ngspice deck in `bench/` and instantiates the real cells. Sources reach the IP through 100 Ohm (vin, vsg, vcm) or 50 Ohm with 0.2 ns edges (clk), and iref comes from 10 uA with 1 MOhm in parallel. The measurements in `analysis/` (tone gains by sine fit, the -3 dB interpolation, settling time, loop-gain margins and the noise sum) have their own tests under `tests/`.

| Bench | What it runs | CPU time at tt (one signoff sim run) |
|---|---|---|
| filter | whole filter, eight summed coherent tones, 200 samples after 60 cycles | 377 s |
| offset | whole filter with vin at vsg, 50 cycles, one mismatch sample a run | 46 s a sample |
| settle | both integrators, clock and ADC, a 0.5 V step of vout in p1 | 164 s |
| ota_ac | bias and OTA open loop with int2's p1 load | 2.6 s |
| loop_out | int2 held in each phase, Tian's double injection, four output levels | 6.7 s |
| loop_in | int1 the same way, with C2 into int2 | 8.1 s |
| noise | .noise of each held integrator and kT/C | 3.5 s |
| switch | a tgate unit and a signal-side pair over 0.3 to 1.1 V | 1.8 s |
| clkgen | clock generator with its switch loads | 37 s |
| static | whole filter with the clock held, outputs driven to each rail | 8.6 s |

A whole `signoff run` of the configuration, with the offset bench's 30 samples and the planted fault, took 7.5 minutes on 8 cores, and `.ci/run` on a clean clone about 10 minutes.

The planted fault `tests/faults/cc_to_first_stage.patch` returns Cc to the first-stage output, a plain Miller capacitor. The faults check applies it to a copy and requires the pm_out row to fail.

## Documents

- `doc/design_review.rst`: the findings of the design review, with their fixes and the runs that cover them.
- `doc/failures.rst`: each design failure met, with its cause and fix.
