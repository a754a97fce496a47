# digbiquad

digbiquad is a switched-capacitor, second-order Butterworth low-pass filter for SKY130. It runs from a 10 MHz clock with its -3 dB point at 1.0 MHz, and drives the sampling ADC of a motor-control current-sense channel. The filter is a single-ended Fleischer-Laker biquad of two integrators built around one OTA design. The OTA is a two-stage amplifier with current-buffer compensation: its compensation capacitor returns from the output through a separately biased common-gate NMOS into the first-stage output node, so the capacitor carries no feedforward current and the amplifier has no right-half-plane zero. Its output stage is class AB. The PMOS source takes its gate from the first-stage output through a 1.5 pF capacitor, so it sources several times its 300 uA quiescent current while the output rises, and a 0.25 pF switched capacitor refreshes that gate each cycle from a diode of the source's own unit, which sets the quiescent current.

```
                 +--------+  p1 p1e p2 p2e and complements
   clk --------->| clkgen |------------------------------> every switch, trk/trkb
                 +--------+
                 +--------+  vbt vbp vbn vcasn vcg
   iref -------->|  bias  |------------------------------> both OTAs
                 +--------+
                 +--------+  clamps on iref and the bias lines
   pd ---------->| pdown  |------------------------------> parks v1 and vout at vsg
                 +--------+
          C1 (p2)            C2 (p1)
   vin --||--+----[int1]--v1--||--+----[int2]--+--- vout ---> ADC switch + 2 pF
             |    CA             |   CB, C4   |
             +--------||---------|------------+
                   C3 (p1 -> p2)
```

Every block is a SPICE subcircuit on the kit's nfet_01v8, nfet_01v8_lvt, pfet_01v8, res_high_po and cap_mim_m3_1, written by hand except the capacitor arrays, which `ip/caps.py` writes. Every leaf cell is drawn by a Magic script in `layout/`: the OTA (with its capacitors), the bias cell, the capacitor arrays, the switch `tgate`, the plate switch `nswitch`, the clock generator `clkgen` and the power-down cell `pdown`. Every filter bench simulates their extracted netlists, with parallel fingers and units merged. The wiring between the cells is not drawn yet and is simulated as estimated loads on the phase lines, pd, pddb and holdn1 (ip/digbiquad.spice) and on the network's nodes.

A power-down pin, pd, which the specification does not ask for, stops the bias and parks both integrator outputs at vsg. The cell `pdown` lifts vbp and closes the parking switches at once, and about 2 ns later clamps the rest of the bias, while devices in each OTA lift its filtered bias vbpf and the class-AB gate and another holds its first-stage output low, so that the output stage lets go. pdown holds both virtual grounds at vcm in power-down, and after pd falls it keeps the outputs parked until the output stage's bias has nearly settled.

![Drawn OTA](doc/ota_layout.png)

The drawn OTA measures 97.9 x 129.5 um (12,702 um2) and the bias cell 131.0 x 148.1 um (19,412 um2), most of it the 7.2 pF line capacitors. The input pair is a common-centroid cross-quad, the mirror is interdigitated, the cascode row is one mirrored run whose two centroids lie 0.03 um apart, xm7's 30 fingers share one row with their unit diode xm11 in the middle (centroids 0.3 um apart), and xm12, vbo's current source, is a finger in the middle row of xm9, whose unit it is. Every row ends in dummies, and every block has its own guard ring with tap strips within 15 um of every device. xcb's g7 plate lies clear of the output bar, and the refresh clocks run on the outermost tracks, away from n1, na, g7 and the inputs. clkgen measures 32.3 x 25.0 um, with phase 2's chain a mirror image of phase 1's, and pdown 22.3 x 84.8 um, with the parking switches and virtual-ground holds at the edge that faces the integrators.

![int1's capacitor array](doc/caps_int1.png) ![int2's capacitor array](doc/caps_int2.png)

The capacitor arrays measure 251.4 x 95.7 um (24,064 um2). They are two grids of separate 7 um MIM units, int1's CA, C1 and C3 (44 units) and int2's CB, C2 and C4 (35 units), placed from a table in the script so that each capacitor's centroid lies on its array's centre (C2 and C4 0.08 unit pitches off), inside a ring of dummy units on vss. Top plates leave in metal4 on the north edge and bottom plates in metal3 on the south edge, and the two kinds of wire meet only at right angles. `tgate` measures 19.2 x 16.1 um, with its signal NMOS in a p-well inside deep n-well and its PMOS in an n-well of its own, both wells switched, and `nswitch` 2.4 x 4.0 um. `make layout` holds every drawn cell to implant rules that the kit's KLayout deck, which signoff runs, does not check (`layout/implants.drc`): psdm and nsdm must enclose diffusion and tap by 0.125 um (psd.5a, nsd.5a; butted junctions are not excused, and no cell has one), must not overlap, and each tap's implant must match its well. `make layout` stops at any marker; in the `.ci/run` of 4b30018 no cell had one. Magic extracts tgate's switched wells as area capacitance only, about 5 and 6 fF against the kit's junctions of about 18 and 16 fF at mid-swing, so the rest of that well charge is not simulated.

The [datasheet](doc/datasheet.md) gives the pins, timing, power-up and electrical characteristics for the chip integrator.

## Results

Each figure is the worst over the corners that its row names (tt; ss at 1.71 V and -40 or 125 C; ff at 1.89 V and -40 or 125 C). Every leaf cell is its extracted layout. The figures come from the `.ci/run` of 2026-12-26 on a clean clone of commit e41482a, which ended in SIGNOFF PASS on `signoff/ota.toml` and `signoff/signal.toml` and in SIGNOFF OPEN on `signoff/digbiquad.toml`, whose only open item is the listed fault miss below. `doc/datasheet.md` gives every row's minimum, typical and maximum from the same run.

| Figure | Result | Limit | Worst at | Bench |
|---|---|---|---|---|
| Passband gain, 100 kHz, typical | -0.01 dB | ±0.3 dB | tt | filter |
| Passband gain, 100 kHz | -0.01 dB | ±0.3 dB | tt | filter |
| -3 dB frequency | 0.9971 to 0.9982 MHz | 0.94 to 1.06 MHz | ss_hot | filter |
| Supply power, typical | 4.39 mW | 5.4 mW | tt | filter |
| OTA DC gain at 0.70 V out | 68.6 dB | 60 dB min | ff_hot | ota_ac |
| Phase margin, output integrator | 74.7 deg | 60 deg min | ff_hot | loop_out |
| Phase margin, input integrator | 75.8 deg | 60 deg min | ff_hot | loop_in |
| Settling to 0.1 % of a 0.5 V step, worst of four | 31.7 ns | 40 ns max | ss_hot | settle |
| Output offset, mean ± 3 sigma of 30 samples | -5.1 to +3.5 mV | ±20 mV | tt | offset |
| Integrated output noise (estimate) | 226 uV | 250 uV max | ff_hot | noise |
| OTA unity-gain bandwidth, p1 load (stretch) | 79 MHz | 100 MHz min | ss_hot | ota_ac |
| Drawn OTA area (reported) | 12,702 um2 | | | layout |
| THD, 0.8 Vpp at 200 kHz, model | -76.2 dB | -60 dB max | ff_hot | model |
| THD, same, stretch | -76.2 dB | -66 dB max | ff_hot | model |
| Model -3 dB frequency against the transistors | +0.13 % | ±3 % | ff_cold | model |

Every binding row is met. `signoff/pending` holds one listed miss: the planted fault `xm6_two_fingers` is no longer caught by the thd row (see Model). The stretch row for the unity-gain bandwidth is not met: 100 MHz at ss_hot needs about 25 % more transconductance in the input pair with the 5 pF compensation capacitor that the noise row needs.

### Margin on the drawn leaf cells

The OTA's output stage was class A until this release, with xm7 at 450 uA on vbp, and the worst step (the rise to 1.1 V at ss_hot) spent about 8 ns slewing on that current. Its class-AB stage takes xm7's gate g7 from n1 through the 1.5 pF xcb, so that xm7 sources several times its 300 uA while the output rises, and refreshes g7 each cycle from vbo, the gate of xm7's own 2/1 um unit diode at 10 uA, through the 0.25 pF xcs (about 400 kOhm at 10 MHz) with a keeper of about 1 MOhm across the switches for the operating point. The lower quiescent current also lowered the power. The design targets for the drawn leaf cells, at every corner, against the clean run of the class-A stage (commit 641c0f8, another machine of this kind; the THD row compares `make thd` on f4c8004, whose circuit is 641c0f8's, and on e41482a, run on one machine in one session):

| Design target | Target | Class A, 641c0f8 | Class AB, e41482a | Worst at |
|---|---|---|---|---|
| Settling, worst of four steps | 34 ns max | 38.5 ns | 31.7 ns | ss_hot |
| Supply power, typical | 4.6 mW max | 4.93 mW | 4.39 mW | tt |
| Noise | 235 uV max | 228 uV | 226 uV | ff_hot |
| Phase margin, both integrators | 65 deg min | 78.3 deg | 74.7 deg | ff_hot |
| Start-up | 5 us max | 3.15 us | 2.85 us | ss_cold |
| Wake | 5 us max | 3.73 us | 4.03 us | ss_hot |
| THD on transistors, held sample, tt and ff_hot | no worse | -82.6 and -75.6 dB | -83.4 and -80.1 dB | tt |

Every target is met. The THD target named tt and ff_hot only: at ss_cold the class-AB stage's held sample reads -65.9 dB (`make thd` on 26ae71b), 3.5 dB worse than the class-A stage's -69.5 dB (`make thd` on f4c8004, whose clkgen and pdown were still schematics). Wake at ss_hot grew from 3.53 to 4.03 us when xm7's gate came to be lifted together with n1's pull-down rather than on pddb, so that g7 is released only with n1 when the wake detector lets go.

The settle bench also prints int1's own settling, to 0.1 % of its largest step in p2 that stays in the signal range: 38.8 ns at ss_hot (19.8 to 38.8 ns over the corners). int1 is slower than int2, because its feedback factor while integrating is lower, and its output is sampled by C2 only at the end of the following p1. The same bench steps a lone OTA with int2's feedback factor, its own bias and the running refresh by 0.5 V, and follows its held output for 34 cycles: the output stage's slow tail, the doublet of the refresh's high-pass corner, moves it by 0.034 to 0.051 % of the step (ss_hot worst), under the 0.1 % that settling allows. Phase margin comes from the loop benches, which hold both refresh switches closed, so that g7 reaches vbo through about 10 kOhm and follows n1 above a few megahertz, against about 0.25 MHz with the clock running.

| Row of the project's own | Result | Limit | Worst at |
|---|---|---|---|
| Non-overlap gap of the two phases | 1.39 ns | 0.5 ns min | ff_cold |
| On-resistance of a signal-side switch, two drawn units, 0.3 to 1.1 V | 937 Ohm | 1 kOhm max | ss_cold |
| Current from vsg, vcm and vin with the clock held and the outputs at a rail | 5.0 uA | 10 uA max | ff_hot |
| Start-up after a 1 us power-up ramp, samples within 5 mV | 2.85 us | 10 us max | ss_cold |
| Output offset without mismatch | -1.6 mV | ±8 mV | ss_cold |
| Least saturation margin of a conducting OTA device, 0.3 to 1.1 V out | 62 mV | 50 mV min | ss_cold |
| Wake after power-down is released, samples within 5 mV | 4.03 us | 10 us max | ss_hot |
| Lowest virtual ground after power-down is released | -0.047 V | -0.3 V min | ss_cold |
| Supply power in power-down entered from the running filter, clock running, reference excluded | 79 uW | 100 uW max | ff_hot |
| Supply current in power-down, clock held low or high | 6.6 uA | 10 uA max | ff_hot |
| Outputs while power-down is entered in p1 or p2, 5 ns mean | 0.317 to 1.091 V | 0.3 to 1.1 V | ff_hot |
| Current into or out of vsg while power-down is entered | 0.61 mA | 1 mA max | ff_cold |
| Outputs from vsg in power-down, vin at 0.3 or 1.1 V | 0.30 mV | 10 mV max | ss_cold |
| Supply rejection, 10 mV on vdd, worst of 100 kHz to 1 MHz (stretch) | 29.6 dB | 40 dB min | ss_cold |

| Drawn cell alone (`signoff/signal.toml`) | Result | Limit | Worst at |
|---|---|---|---|
| Capacitor ratio error of a, b, c and e | 0.12 % | 0.5 % max | ss_cold, ss_hot |
| Signal switch, two tgate units, 0.3 to 1.1 V | 937 Ohm | 1 kOhm max | ss_cold |
| Plate switch nswitch at 0.40 V | 938 Ohm | 1 kOhm max | ss_hot |
| Non-overlap gap of clkgen under the network's switch and wire loads | 1.39 ns | 0.5 ns min | ff_cold |
| Parking switch of pdown at 0.70 V, pd high | 1.14 kOhm | 2 kOhm max | ss_cold |

The capacitor arrays' ratios are read by charge transfer into ideal virtual grounds on the extraction. Each top plate also carries capacitance to everything but its own capacitor, which `bench/caps.sp` prints beside the ratios (clean run of e41482a, the same at every corner, because signoff does not scale extracted wiring): 63 fF on CA's top plate (vg1), 53 and 38 fF on C1's and C3's, 38 fF on CB's (vg2), 35 and 38 fF on C2's and C4's. About 36 fF of CA's is to vss, and 14 and 7.5 fF to C1's and C3's top-plate wires, which sit beside it. That is more than the plan's budget of 20 fF a virtual ground, and it is simulated in every bench.

Phase margin is the least over every 0 dB crossing of the loop gain, in both phases, with the output held at 0.30, 0.70, 0.95 and 1.10 V and v1 at its matching level. The noise figure is an estimate from .noise of each integrator with its switches held, plus kT/C of each switched capacitor, because ngspice has no periodic noise analysis. int2 is read across the ADC's capacitor and int1's hold phase across C2, where they are sampled. int1's integrating phase is read at its output, which counts its noise above the loop's bandwidth and so reads high. The weights come from the sampled-data recurrences of the rounded capacitor set (`make design`). The supply power is specified at the typical corner; at ff_hot (1.89 V) it reads 4.65 mW.

The power-down rows are the project's own, for a mode beyond the specification. The pdentry bench runs the filter with vin at 1.08 V, where v1 sits near 0.32 V and vout near 1.08 V, and raises pd in the middle of p1, and in a second run in the middle of p2. A third run raises it in p1 with vin at 0.32 V, where the two outputs swap ends. It reads both outputs through a 5 ns running mean for 0.5 us, because every switch edge kicks them for about a nanosecond (the running filter's own edges reach 1.19 V at ff_hot), and the largest current into or out of vsg, whose 1 mA limit is what parking both outputs from the ends of the range through their switches (0.55 kOhm at tt) draws, a tenth of a volt across the 100 Ohm source. It then reads the supply power with the clock running and the supply current with the clock held low and then high. The wake bench enters power-down from the filter running for half a microsecond with vin at 1.1 V, holds it for 1 us with the clock running, then releases it, and reads the ADC's samples as the powerup bench does and the lowest voltage on either virtual ground. It then holds pd with vin at 0.3 V, and the park row takes the larger offset from vsg of the two levels. The supply figures exclude the reference current and the ADC stand-in, which have a supply of their own in those benches. With the clock running nearly all of the power-down figure is the clock generator driving the switch gates, which the clkgen bench of the same run puts at 51.6 uW at tt against 52.7 uW here.

The supply-rejection bench sums 10 mV tones at 100, 300, 700 and 1000 kHz on vdd, with vin at vsg, and fits them in the ADC's held samples. It needs reltol=1e-4, because at the default tolerance the samples scatter by about as much as the tones. The rejection is 42.3 dB at tt and 29.6 dB at ss_cold, over the 40 dB target at tt, ss_hot and ff_cold and under it at ss_cold and ff_hot (38.5 dB), so 100 mV of supply ripple gives tones of 0.6 to 3.3 mV at the output. A rail filter or regulator ahead of the IP is the datasheet's advice.

The settling bench steps int2 by 0.5 V through a 12-unit capacitor and the network's own switches. That capacitor loads int2's virtual ground with 1.2 pF that the filter does not have, so the figure is pessimistic by a few nanoseconds. The shortest benches of each block were also run at the crossings of the specification's ranges that the corners do not cover, on this release's circuit (commit 5eb8961) with every cell drawn and extracted, and every row holds there (`doc/crossings.rst`, `make crossings`; 20 minutes on 8 cores with `--jobs 8`).

## Ports

| Port | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, 0 V |
| clk | input | 10 MHz CMOS clock, 50 % duty |
| pd | input | CMOS; high stops the bias and parks v1 and vout at vsg |
| iref | input | 10 uA reference current, sunk by the IP |
| vsg | input | 0.70 V signal ground |
| vcm | input | 0.40 V OTA input common mode |
| vin | input | 0.3 to 1.1 V |
| vout | output | 0.3 to 1.1 V, valid at the falling edge of trk |
| trk, trkb | output | track phase for the ADC sampling switch (p1e and its complement) |

The ADC must sample on its bottom plate. Its bottom-plate switch must open at the falling edge of trk, before its signal switch, and the ADC must convert the charge of its bottom node, which that edge fixes. The signal switch's channel and well charge then reach the top plate only, and not the converted charge. The signal switch must stay under 1 kOhm over 0.3 to 1.1 V at every corner, and both plates must start each track phase at vsg. A transmission gate with its bulks at the rails cannot meet the resistance at the slow, cold corner. A gate like `tgate`, with its wells tied to the driven terminal and two units in parallel, does (937 Ohm at ss_cold, drawn and extracted). The benches model the ADC that way (`bench/adc.spice`): 2 pF between the plates, the signal switch opened about 0.5 ns after trk by the ADC's own inverters, both plates reset to vsg inside p2, and the held sample read as v(top) - v(bottom) at the bottom-plate edge, the middle of trk's fall. After that edge the signal switch's charge still moves v(top) - v(bottom) through the bottom node's parasitic capacitance, which the converted charge does not see.

## Cells

| Cell | File | Ports |
|---|---|---|
| ota | ip/ota.spice | vdd vss inp inn out vbt vbp vbn vcasn vcg pd pdb sample share |
| bias | ip/bias.spice | vdd vss iref vbt vbp vbn vcasn vcg |
| clkgen | ip/clkgen.spice | vdd vss clk p1 p1b p1e p1eb p2 p2b p2e p2eb |
| tgate | ip/tgate.spice | vdd vss a b en enb (a is the driven terminal) |
| nswitch | ip/nswitch.spice | vss a b en (plate switches, both ends near vcm) |
| caps | ip/caps.spice | vss and the top (t) and bottom (b) plates of CA, CB, C1 to C4 |
| pdown | ip/pdown.spice | vdd vss pd pddb holdn1 iref vbt vbp vbn vcasn vcg v1 vout vsg vg1 vg2 vcm |

`ip/digbiquad.spice` holds the top level, the two integrators (`biquad`) and their capacitors and switches (`network`), which the integrator benches share. `ip/caps.spice` is written by `ip/caps.py` from the unit counts that `model/design.py` derives: CA 24, CB 9, C1 10, C2 13, C3 10 and C4 13 units of about 102 fF, whose rounded design falls 3 dB at 1.0003 MHz.

## Model

`model/digbiquad.sv` is a real-number SystemVerilog model of the two integrators, one charge transfer a phase. Each transfer ends at the charge balance of its virtual ground, where the OTA's input error at the new output level is the integral of the inverse of its incremental gain from vsg to that level, over a table of gain against output level. The output then slews toward that value at the OTA's slew rate and settles with the time constant of the OTA's unity-gain frequency and the phase's feedback factor, for the time that the phase leaves it. `model/digbiquad_tb.sv` runs it on a record of input samples under Verilator (`make model`).

`model/model.py` is the command bench `model`. At each corner it simulates the extracted OTA and bias with int2's p1 load for the gain at nine output levels from 0.3 to 1.1 V, the unity-gain frequency and the slower of the rising and falling slew rates, and the capacitor arrays for their values. It runs the model on a coherent 0.8 Vpp, 200 kHz output tone for thd_db, and on four tones (200 kHz and 0.8 to 1.2 MHz) for its -3 dB frequency. It then simulates the whole filter on transistors on the same tones, 50 samples after 30 cycles (`bench/tones.sp`), takes the -3 dB frequency the same way, and prints f3db_error_pct with every parameter that it handed the model. The time each phase leaves comes from that same transistor record: from the later rise of the phase and its early copy to the early copy's fall, the shorter of the two integrators' (46.4 ns at tt).

The model reads -76.2 to -87.7 dB of THD over the corners and falls 3 dB within 0.14 % of the transistors at every corner. It does not bound the transistors' THD. On transistors with the drawn cells extracted (`make thd` at each corner on commit 26ae71b, whose circuit is e41482a's, gear integration with a 4 ns step limit, about 9 CPU minutes a corner), distortion is worst at ss_cold, where the ADC's held sample reads -65.9 dB: inside the -60 dB limit, short of the model's -66 dB stretch target, and about 10 dB more than the model gives for any corner. The model reads 0.3 to 3.9 dB more distortion than the held sample at tt and the hot corners, and 3.5 dB less at ff_cold. The class-A stage (commit f4c8004) read -82.6 dB at tt and -75.6 dB at ff_hot, in the same session as e41482a's -83.4 and -80.1 dB. An intermediate commit, d61587c, whose OTA differed from e41482a's only in the power-down inverter's sizes and wiring, read -82.2 dB at tt, so the transistor figure moves by about 1 dB with small changes of the drawn cell.

| THD, 0.8 Vpp at 200 kHz | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| model, `.ci/run` of e41482a | -82.7 dB | -87.7 dB | -77.4 dB | -86.0 dB | -76.2 dB |
| transistors, held ADC sample (`make thd`) | -83.4 dB | -65.9 dB | -77.6 dB | -82.5 dB | -80.1 dB |
| transistors, vout | -78.9 dB | -65.5 dB | -76.2 dB | -85.9 dB | -77.6 dB |

Until the model integrated the inverse gain, it took the OTA's input error as the output level over the incremental gain there, which is about twice the static error at 0.3 V out. The planted fault `tests/faults/xm6_two_fingers.patch` draws and netlists the output-stage sink xm6 with two fingers in place of four, a slip in its finger count. Mid-swing gain still meets its row, but near 0.3 V out xm6 leaves saturation and the gain there falls by 6 to 10 dB. With the class-A stage the thd row caught it, by 0.6 dB (-59.4 dB at ff_hot). With the class-AB stage the model reads -67.9 dB at ss_hot and -67.2 dB at ff_hot with the fault, inside the -60 dB limit, so the thd row no longer catches it: the fault stays in `signoff/digbiquad.toml` with the thd row as its check, and stands in `signoff/pending` as a listed miss. The saturation row catches the same patch in a run outside CI (margins bench on commit e41482a with the patch applied): xm6's margin falls to 26 mV at ss_hot and 29 mV at ff_hot, against 50 mV. A second fault entry aimed at that row was tried and taken out again, because the three faults then shared the cores and the faults check grew from about 2.5 to 4.5 minutes.

The filter has no synthesised logic, so it has no logic bench, flow or logic fault. The clock generator is transistor-level, because its non-overlap gap and edges are set by device sizes and loads that only a transistor simulation shows.

## Set-up and use

The project needs ngspice, Magic, KLayout, Verilator with a C++ compiler, Python 3 with numpy and pytest, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which runs the benches over the corners and mismatch and holds each figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

```
python3 -m pip install -r requirements.txt
make test
```

`make test` builds the model, runs the Python tests, draws the layout, then runs `signoff run` on each configuration in `signoff/` and prints the pending list. `signoff/digbiquad.toml` holds every row of the specification and the project's own rows on the whole filter. `signoff/ota.toml` checks the drawn OTA and bias cell alone: DRC, LVS, the extracted gain row, and a planted layout fault (`tests/faults/ota_cg_gate_to_vcasn.patch`, xm8's gate strapped to vcasn) that LVS must catch. `signoff/signal.toml` checks the other drawn cells, each alone on its extraction: DRC, LVS, the capacitor ratio error (at most 0.5 %, `bench/caps.sp`), the on-resistance of two tgate units in parallel over 0.3 to 1.1 V (at most 1 kOhm, `bench/switch.sp`) and of nswitch at 0.40 V (at most 1 kOhm, `bench/nswitch.sp`), the clock generator's non-overlap gap under the network's switch and wire loads (at least 0.5 ns, `bench/clkgen.sp`), the on-resistance of a parking switch of pdown at 0.70 V (at most 2 kOhm, `bench/pdpark.sp`), and two planted layout faults that LVS must catch (`tests/faults/caps_c3_unit_on_c1.patch`, one unit of C3 with its top plate wired to C1's, and `tests/faults/pdown_xpk2_gate_on_pdb.patch`, the gate of vout's parking switch drawn on pdb in place of hold). Other targets:

| Target | Run |
|---|---|
| `make filter` | the whole filter at tt, with its figures |
| `make sim BENCH=settle CORNER=ss_hot` | one bench at one corner |
| `make corners BENCH=loop_out` | one bench at every corner |
| `make mismatch` | the offset bench over its 30 mismatch samples at tt |
| `make model` | builds the real-number model under Verilator into `build/model/` |
| `make thd CORNER=ff_hot` | THD of a 0.8 Vpp, 200 kHz tone on transistors at one corner (tt by default), outside CI |
| `make plots` | redraws the datasheet's plots from the last `signoff run` |
| `make datasheet` | rewrites `doc/datasheet.md` from the last `signoff run` |
| `make design` | the capacitor ratios, the rounded units and the noise gains |
| `make caps` | rewrites `ip/caps.spice` |
| `make layout` | draws every leaf cell into `build/layout/`, checks its implants and extracts it (also run by `make test`); `CELLS=ota` draws only the cells named |
| `make layout-png` | redraws `doc/ota_layout.png` and the two arrays' pictures, `doc/caps_int1.png` and `doc/caps_int2.png` |
| `make crossings` | the blocks' shortest benches at the crossings of the specification's ranges, outside CI; rewrites `doc/crossings.rst` |

## Benches

Every bench but margins is a plain ngspice deck in `bench/` and instantiates the real cells; margins is a command bench (`analysis/margins.py`) that runs the ota_ac circuit. Sources reach the IP through 100 Ohm (vin, vsg, vcm) or 50 Ohm with 0.2 ns edges (clk), and iref comes from 10 uA with 1 MOhm in parallel. The measurements in `analysis/` (tone gains by sine fit, the -3 dB interpolation, settling time, loop-gain margins and the noise sum) have their own tests under `tests/`.

| Bench | What it runs | CPU at tt, f4c8004 | CPU at tt |
|---|---|---|---|
| filter | whole filter, four summed coherent tones, 100 samples after 30 cycles | 98 s | 92 s |
| offset, systematic | whole filter with vin at vsg, 25 cycles; offset runs one mismatch sample a run | 30 s | 28 s |
| settle | both integrators, clock and ADC, four 0.5 V steps of vout in p1; a lone OTA's 0.5 V step held for 34 cycles | 108 s | 122 s |
| powerup | whole filter from 1 us supply and reference ramps, 10 us | 76 s | 74 s |
| ota_ac | bias and OTA open loop with int2's p1 load | 8.1 s | 8.2 s |
| margins | the ota_ac circuit at three output levels, every OTA device's saturation margin | 6.6 s | 6.8 s |
| loop_out | int2 held in each phase, Tian's double injection, four output levels | 11 s | 12 s |
| loop_in | int1 the same way, with C2 into int2 | 13 s | 15 s |
| noise | .noise of each held integrator, the unit capacitor and kT/C | 14 s | 14 s |
| switch | a tgate unit and a signal-side pair over 0.3 to 1.1 V | 1.5 s | 1.7 s |
| clkgen | clock generator with the network's switch and wire loads | 26 s | 24 s |
| static | whole filter with the clock held, outputs driven to each rail | 10 s | 12 s |
| wake | whole filter running for 0.5 us with vin at 1.1 V, in power-down for 1 us, then released, 9.5 us; the same to the release with vin at 0.3 V | 75 s | 75 s |
| pdentry | whole filter running, power-down entered in p1 (1.8 us) and in p2 (0.5 us) with vin at 1.08 V, and in p1 with vin at 0.32 V (0.5 us) | 66 s | 65 s |
| psrr | whole filter, four summed 10 mV tones on vdd, 100 samples after 30 cycles, reltol=1e-4 | 195 s | 206 s |
| model | OTA and capacitor simulations, the Verilator model, the whole filter on four tones for 8 us | 69 s | 68 s |

Every time is the user CPU of one `signoff sim` run at tt with one thread for each ngspice run, measured on 2026-12-26 on one machine of this project's kind (8 cores of an AMD EPYC, 23 GB), four runs at a time, for the previous release (commit f4c8004, class-A output stage, clkgen and pdown from their schematics) and this one (commit e41482a) in the same session. The offset bench is timed as the systematic run, one sample; its 30 mismatch samples take about 30 times as long. The ratios hold only between runs on one machine, because machines of this kind differ in speed by about three times. The settle bench costs 13 % more for its lone OTA and its finer steps through int1's p2; the drawn clock generator and power-down cell cost about as much as their schematics did.

Magic extracts every finger of the drawn cells as a device of its own, about 300 in all against 13 in the schematic, which made the benches three to four times slower than on the schematic. `make layout` therefore extracts the flattened cells with Magic itself, with the same settings as signoff, and `layout/merge.py` merges parallel fingers into one device with a multiplier. Every node keeps its junction area and perimeter, and the multiplier also enters the kit's mismatch formulas, so a merged device varies as its fingers do together. The filter benches simulate that netlist (30 devices for the OTA, 7 for the 141 units of the capacitor arrays, 8 for a tgate, 68 for the clock generator and 27 for pdown) once signoff has matched it against the schematic, and `signoff/ota.toml` simulates Magic's unmerged extraction: both read the same gain and bandwidth. KLU as the linear solver takes a third to a half off the transient benches.

Before the model bench landed, a clean `.ci/run` took 30.1 CPU minutes and 5.1 minutes on 8 cores; the previous release's took 76.5 CPU minutes and 18.8 minutes on the same machine, while other runs shared it. The model bench and its planted fault added about 11 CPU minutes, and the wake bench about 5: the clean runs of commits e9501e9, e7dee7a and e5f3a99 took 46.5 to 49.6 CPU minutes and 8.6 to 9.1 minutes on 8 cores. With the signal path drawn, the pdentry bench (about 4 CPU minutes over five corners) and the psrr bench (about 17), the clean runs of commits 80ba765, f8a3115 and 641c0f8 took 74 to 83 CPU minutes and 13.5 to 14.6 minutes on 8 cores, with nothing else on the machine; the last also enters power-down with vin near the bottom of the range. On a machine with 2 cores and three times slower, a run would take about two hours, at CI's limit. On the machine of this release, in one session, the clean run of f4c8004 took 74.8 CPU minutes and 13.2 minutes on 8 cores. That of e41482a took 88.4 CPU minutes and 17.4 minutes: its settle bench runs 13 % longer, and three planted faults shared the cores, so that the xm6 fault, which the thd row no longer catches and which therefore runs the model bench at every corner, took 4 minutes. With the second xm6 entry taken out and each fault redrawing only the cell it patches, the clean run of 5eb8961, whose circuit is e41482a's, took 83.5 CPU minutes and 14.7 minutes on 8 cores, with SIGNOFF PASS on the OTA and signal configurations and SIGNOFF OPEN on the filter's, for the listed miss alone. A second clean run, of c11da18 (the same circuit and benches, with the crossings report and comments changed), took 103.3 CPU minutes and 17.5 minutes with the same verdicts: the same work took a quarter more CPU time than an hour earlier, so this machine's speed varied within the session, and the 15-minute goal was met on the faster of the two runs only.

The planted fault `tests/faults/cc_to_first_stage.patch` returns Cc to the first-stage output, a plain Miller capacitor, in the schematic and the drawn OTA alike. The faults check applies it to a copy, redraws the OTA and requires the pm_out row to fail; in the clean run of e41482a it read 30.9 degrees at ff_cold. The planted fault `tests/faults/caps_c3_unit_on_c1.patch` wires the top plate of one C3 unit in the middle of int1's array to C1's track beside it, a slip of one stub; `signoff/signal.toml` requires LVS of the arrays to fail, and it does. A plain run of the ratio bench on that extraction reads 9.95 % at tt.

## Documents

- `doc/datasheet.md`: the datasheet for the chip integrator, generated by `doc/datasheet.py` from `doc/datasheet.in.md` and a run's specification table.

- `doc/design_review.rst`: the findings of the design review, with their fixes and the runs that cover them.
- `doc/failures.rst`: each design failure met, with its cause and fix.
- `doc/crossings.rst`: the blocks' shortest benches at the crossings of the specification's ranges, generated by `crossings/report.py`.
