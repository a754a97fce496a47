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

The drawn OTA measures 105.2 x 129.5 um (13,628 um2) and the bias cell 131.0 x 148.1 um (19,412 um2), most of it the 7.2 pF line capacitors. The input pair is a common-centroid cross-quad, the mirror and the two vbp-family sources are interdigitated, the cascode row is one mirrored run whose two centroids lie 0.03 um apart, every row ends in dummies, and every block has its own guard ring with tap strips within 15 um of every device.

![int1's capacitor array](doc/caps_int1.png) ![int2's capacitor array](doc/caps_int2.png)

The capacitor arrays measure 251.4 x 95.7 um (24,064 um2). They are two grids of separate 7 um MIM units, int1's CA, C1 and C3 (44 units) and int2's CB, C2 and C4 (35 units), placed from a table in the script so that each capacitor's centroid lies on its array's centre (C2 and C4 0.08 unit pitches off), inside a ring of dummy units on vss. Top plates leave in metal4 on the north edge and bottom plates in metal3 on the south edge, and the two kinds of wire meet only at right angles. `tgate` measures 19.2 x 16.1 um, with its signal NMOS in a p-well inside deep n-well and its PMOS in an n-well of its own, both wells switched, and `nswitch` 2.4 x 4.0 um. Magic extracts tgate's switched wells as area capacitance only, about 5 and 6 fF against the kit's junctions of about 18 and 16 fF at mid-swing, so the rest of that well charge is not simulated.

The [datasheet](doc/datasheet.md) gives the pins, timing, power-up and electrical characteristics for the chip integrator.

## Results

Each figure is the worst over the corners that its row names (tt; ss at 1.71 V and -40 or 125 C; ff at 1.89 V and -40 or 125 C). The OTA, bias cell, capacitor arrays, tgate and nswitch are their extracted layouts, and the clock generator and power-down cell their schematics with junction areas and estimated wire loads, so signoff labels every row whose bench holds those two "met on the schematic". The figures come from the `.ci/run` of 2026-12-26 on a clean clone of commit 641c0f8, which ended in SIGNOFF PASS on all three configurations, and `doc/datasheet.md` gives every row's minimum, typical and maximum from the same run.

| Figure | Result | Limit | Worst at | Bench |
|---|---|---|---|---|
| Passband gain, 100 kHz, typical | -0.01 dB | ±0.3 dB | tt | filter |
| Passband gain, 100 kHz | -0.01 dB | ±0.3 dB | ss_hot | filter |
| -3 dB frequency | 0.9990 to 1.0003 MHz | 0.94 to 1.06 MHz | ff_cold | filter |
| Supply power, typical | 4.93 mW | 5.4 mW | tt | filter |
| OTA DC gain at 0.70 V out | 69.7 dB | 60 dB min | ff_hot | ota_ac |
| Phase margin, output integrator | 78.3 deg | 60 deg min | ff_hot | loop_out |
| Phase margin, input integrator | 79.3 deg | 60 deg min | ff_hot | loop_in |
| Settling to 0.1 % of a 0.5 V step, worst of four | 38.5 ns | 40 ns max | ss_hot | settle |
| Output offset, mean ± 3 sigma of 30 samples | -7.3 to +5.6 mV | ±20 mV | tt | offset |
| Integrated output noise (estimate) | 228 uV | 250 uV max | ff_hot | noise |
| OTA unity-gain bandwidth, p1 load (stretch) | 82 MHz | 100 MHz min | ss_hot | ota_ac |
| Drawn OTA area (reported) | 13,628 um2 | | | layout |
| THD, 0.8 Vpp at 200 kHz, model | -75.8 dB | -60 dB max | ff_hot | model |
| THD, same, stretch | -75.8 dB | -66 dB max | ff_hot | model |
| Model -3 dB frequency against the transistors | -0.20 % | ±3 % | ff_hot | model |

Every binding row is met, and `signoff/pending` is empty. The stretch row for the unity-gain bandwidth is not met: 100 MHz at ss_hot needs about 25 % more transconductance in the input pair with the 5 pF compensation capacitor that the noise row needs, and the 0.47 mW left under the power limit does not buy it. The model's THD now meets its stretch row at every corner, since the model integrates the inverse gain (see Model). Two design targets of the OTA are missed: noise reads 228 uV against a target of 225 uV, and settling 38.5 ns against 36 ns, both at the hot corners. The drawn arrays and switches took the settling figure from 37.6 ns, with estimated loads, to 38.5 ns, part of it the settle bench's step capacitor, which grew from 11 to 12 units with the drawn units (see Benches). Noise fell from 231 to 228 uV.

The current buffer of each OTA runs at 280 uA (xm9 and xm10, 28 units), down from 320 uA, which the margins allowed once every row was met. At tt the supply power fell from 5.07 to 4.92 mW, and at ss_hot settling rose from 37.0 to 37.6 ns on the estimated loads of that time. The slowest step in every run is the rise to 1.1 V, which xm7's 450 uA limits, so neither xm7 nor the input pair's tail has current to spare.

| Row of the project's own | Result | Limit | Worst at |
|---|---|---|---|
| Non-overlap gap of the two phases | 1.26 ns | 0.5 ns min | ff_cold |
| On-resistance of a signal-side switch, two drawn units, 0.3 to 1.1 V | 937 Ohm | 1 kOhm max | ss_cold |
| Current from vsg, vcm and vin with the clock held and the outputs at a rail | 5.1 uA | 10 uA max | ff_hot |
| Start-up after a 1 us power-up ramp, samples within 5 mV | 3.15 us | 10 us max | ss_hot |
| Output offset without mismatch | +1.9 mV | ±8 mV | ss_hot |
| Least saturation margin of a conducting OTA device, 0.3 to 1.1 V out | 65 mV | 50 mV min | ss_cold |
| Wake after power-down is released, samples within 5 mV | 3.73 us | 10 us max | ss_hot |
| Lowest virtual ground after power-down is released | +0.144 V | -0.3 V min | ss_cold |
| Supply power in power-down entered from the running filter, clock running, reference excluded | 81 uW | 100 uW max | ff_hot |
| Supply current in power-down, clock held low or high | 6.9 uA | 10 uA max | ff_hot |
| Outputs while power-down is entered in p1 or p2, 5 ns mean | 0.318 to 1.090 V | 0.3 to 1.1 V | ss_cold, ff_hot |
| Current into or out of vsg while power-down is entered | 0.63 mA | 1 mA max | ff_cold |
| Outputs from vsg in power-down, vin at 0.3 or 1.1 V | 0.32 mV | 10 mV max | ss_cold |
| Supply rejection, 10 mV on vdd, worst of 100 kHz to 1 MHz (stretch) | 29.2 dB | 40 dB min | ss_cold |

| Drawn cell alone (`signoff/signal.toml`) | Result | Limit | Worst at |
|---|---|---|---|
| Capacitor ratio error of a, b, c and e | 0.12 % | 0.5 % max | ss_cold, ss_hot |
| Signal switch, two tgate units, 0.3 to 1.1 V | 937 Ohm | 1 kOhm max | ss_cold |
| Plate switch nswitch at 0.40 V | 938 Ohm | 1 kOhm max | ss_hot |

The capacitor arrays' ratios are read by charge transfer into ideal virtual grounds on the extraction. Each top plate also carries capacitance to everything but its own capacitor, which `bench/caps.sp` prints beside the ratios (clean run of 641c0f8, the same at every corner, because signoff does not scale extracted wiring): 63 fF on CA's top plate (vg1), 53 and 38 fF on C1's and C3's, 38 fF on CB's (vg2), 35 and 38 fF on C2's and C4's. About 36 fF of CA's is to vss, and 14 and 7.5 fF to C1's and C3's top-plate wires, which sit beside it. That is more than the plan's budget of 20 fF a virtual ground, and it is simulated in every bench.

Phase margin is the least over every 0 dB crossing of the loop gain, in both phases, with the output held at 0.30, 0.70, 0.95 and 1.10 V and v1 at its matching level. The noise figure is an estimate from .noise of each integrator with its switches held, plus kT/C of each switched capacitor, because ngspice has no periodic noise analysis. int2 is read across the ADC's capacitor and int1's hold phase across C2, where they are sampled. int1's integrating phase is read at its output, which counts its noise above the loop's bandwidth and so reads high. The weights come from the sampled-data recurrences of the rounded capacitor set (`make design`). The supply power is specified at the typical corner; at ff_hot (1.89 V) it reads 5.37 mW.

The power-down rows are the project's own, for a mode beyond the specification. The pdentry bench runs the filter with vin at 1.08 V, where v1 sits near 0.32 V and vout near 1.08 V, and raises pd in the middle of p1, and in a second run in the middle of p2. A third run raises it in p1 with vin at 0.32 V, where the two outputs swap ends. It reads both outputs through a 5 ns running mean for 0.5 us, because every switch edge kicks them for about a nanosecond (the running filter's own edges reach 1.19 V at ff_hot), and the largest current into or out of vsg, whose 1 mA limit is what parking both outputs from the ends of the range through their 0.6 kOhm switches draws, a tenth of a volt across the 100 Ohm source. It then reads the supply power with the clock running and the supply current with the clock held low and then high. The wake bench enters power-down from the filter running for half a microsecond with vin at 1.1 V, holds it for 1 us with the clock running, then releases it, and reads the ADC's samples as the powerup bench does and the lowest voltage on either virtual ground. It then holds pd with vin at 0.3 V, and the park row takes the larger offset from vsg of the two levels. The supply figures exclude the reference current and the ADC stand-in, which have a supply of their own in those benches. With the clock running nearly all of the power-down figure is the clock generator driving the switch gates, which the clkgen bench of the same run puts at 53.6 uW at tt against 54.5 uW here.

The supply-rejection bench sums 10 mV tones at 100, 300, 700 and 1000 kHz on vdd, with vin at vsg, and fits them in the ADC's held samples. It needs reltol=1e-4, because at the default tolerance the samples scatter by about as much as the tones. The rejection is 37.6 dB at tt and 29.2 dB at ss_cold, under the 40 dB target at every corner, so 100 mV of supply ripple gives tones of 1 to 3.5 mV at the output. A rail filter or regulator ahead of the IP is the datasheet's advice.

The settling bench steps int2 by 0.5 V through a 12-unit capacitor and the network's own switches. That capacitor loads int2's virtual ground with 1.2 pF that the filter does not have, so the figure is pessimistic by a few nanoseconds. The shortest benches of each block were also run at the crossings of the specification's ranges that the corners do not cover, on this release's circuit with the drawn cells extracted, and every row holds there (`doc/crossings.rst`, `make crossings`; 14 minutes on 8 cores with `--jobs 8`).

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

The model reads -75.8 to -86.9 dB of THD over the corners and falls 3 dB within 0.20 % of the transistors at every corner. On transistors with the drawn cells extracted (`make thd` at tt and ff_hot on commit ce533fd, gear integration with a 4 ns step limit, about 9 CPU minutes a corner) the ADC's held sample reads -82.6 dB at tt and -75.6 dB at ff_hot, and vout -79.2 and -74.7 dB. The model reads -82.2 and -75.8 dB at those corners, within 0.4 dB of the held sample.

| THD, 0.8 Vpp at 200 kHz | tt | ff_hot |
|---|---|---|
| model | -82.2 dB | -75.8 dB |
| transistors, held ADC sample (`make thd`) | -82.6 dB | -75.6 dB |
| transistors, vout | -79.2 dB | -74.7 dB |

Until the model integrated the inverse gain, it took the OTA's input error as the output level over the incremental gain there, which is about twice the static error at 0.3 V out, and it read -71.3 dB at tt and -63.7 dB at ff_hot. The planted fault `tests/faults/xm6_two_fingers.patch` draws and netlists the output-stage sink xm6 with two fingers in place of six. Mid-swing gain still meets its row, but near 0.3 V out xm6 leaves saturation and the gain falls to 40 dB at ff_hot, so the thd row must fail. In the clean run the faults check read -59.4 dB at ff_hot, with two corners over the limit. Before the model integrated the inverse gain it read -44.8 dB: the integral weighs the gain over the whole way from vsg, so a gain that falls only near the end of the swing costs less distortion, and the fault is now caught by 0.6 dB.

The filter has no synthesised logic, so it has no logic bench, flow or logic fault. The clock generator is transistor-level, because its non-overlap gap and edges are set by device sizes and loads that only a transistor simulation shows.

## Set-up and use

The project needs ngspice, Magic, Verilator with a C++ compiler, Python 3 with numpy and pytest, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which runs the benches over the corners and mismatch and holds each figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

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
| `make layout` | draws and extracts every leaf cell into `build/layout/` (also run by `make test`) |
| `make layout-png` | redraws `doc/ota_layout.png` and the two arrays' pictures, `doc/caps_int1.png` and `doc/caps_int2.png` |
| `make crossings` | the blocks' shortest benches at the crossings of the specification's ranges, outside CI; rewrites `doc/crossings.rst` |

## Benches

Every bench but margins is a plain ngspice deck in `bench/` and instantiates the real cells; margins is a command bench (`analysis/margins.py`) that runs the ota_ac circuit. Sources reach the IP through 100 Ohm (vin, vsg, vcm) or 50 Ohm with 0.2 ns edges (clk), and iref comes from 10 uA with 1 MOhm in parallel. The measurements in `analysis/` (tone gains by sine fit, the -3 dB interpolation, settling time, loop-gain margins and the noise sum) have their own tests under `tests/`.

| Bench | What it runs | CPU at tt, b3aff52 | CPU at tt |
|---|---|---|---|
| filter | whole filter, four summed coherent tones, 100 samples after 30 cycles | 78 s | 86 s |
| offset, systematic | whole filter with vin at vsg, 25 cycles; offset runs one mismatch sample a run | 23 s | 26 s |
| settle | both integrators, clock and ADC, four 0.5 V steps of vout in p1 | 85 s | 86 s |
| powerup | whole filter from 1 us supply and reference ramps, 10 us | 69 s | 69 s |
| ota_ac | bias and OTA open loop with int2's p1 load | 7.0 s | 7.3 s |
| margins | the ota_ac circuit at three output levels, every OTA device's saturation margin | 6.6 s | 6.5 s |
| loop_out | int2 held in each phase, Tian's double injection, four output levels | 11 s | 13 s |
| loop_in | int1 the same way, with C2 into int2 | 13 s | 15 s |
| noise | .noise of each held integrator, the unit capacitor and kT/C | 15 s | 17 s |
| switch | a tgate unit and a signal-side pair over 0.3 to 1.1 V | 1.4 s | 2.1 s |
| clkgen | clock generator with its switch loads | 29 s | 29 s |
| static | whole filter with the clock held, outputs driven to each rail | 11 s | 12 s |
| wake | whole filter running for 0.5 us with vin at 1.1 V, in power-down for 1 us, then released, 9.5 us; the same to the release with vin at 0.3 V | 69 s | 82 s |
| pdentry | whole filter running, power-down entered in p1 (1.8 us) and in p2 (0.5 us) with vin at 1.08 V, and in p1 with vin at 0.32 V (0.5 us) | | 64 s |
| psrr | whole filter, four summed 10 mV tones on vdd, 100 samples after 30 cycles, reltol=1e-4 | | 207 s |
| model | OTA and capacitor simulations, the Verilator model, the whole filter on four tones for 8 us | | 68 s |
| caps, nswitch | each drawn cell alone (`signoff/signal.toml`) | | 2.4 s, 1.9 s |

Every time is the user CPU of one `signoff sim` run with one thread, measured on 2026-12-26 on one machine of this project's kind (8 cores of an AMD EPYC, 23 GB), four runs at a time, the benches of commit b3aff52 (OTA and bias drawn, the rest schematic) and of this release in the same session. The model bench of b3aff52 was not timed, because its Verilator model was not built in that copy. The wake bench was timed again alone once it began to enter power-down from the running filter, half a microsecond longer. The ratios hold only between runs on one machine, because machines of this kind differ in speed by about three times. The drawn arrays and switches cost up to a tenth more CPU in the benches that hold them; the psrr bench is the one large addition.

Magic extracts every finger of the drawn cells as a device of its own, about 300 in all against 13 in the schematic, which made the benches three to four times slower than on the schematic. `make layout` therefore extracts the flattened cells with Magic itself, with the same settings as signoff, and `layout/merge.py` merges parallel fingers into one device with a multiplier. Every node keeps its junction area and perimeter, and the multiplier also enters the kit's mismatch formulas, so a merged device varies as its fingers do together. The filter benches simulate that netlist (17 devices for the OTA, 7 for the 141 units of the capacitor arrays, 8 for a tgate) once signoff has matched it against the schematic, and `signoff/ota.toml` simulates Magic's unmerged extraction: both read the same gain and bandwidth. KLU as the linear solver takes a third to a half off the transient benches.

Before the model bench landed, a clean `.ci/run` took 30.1 CPU minutes and 5.1 minutes on 8 cores; the previous release's took 76.5 CPU minutes and 18.8 minutes on the same machine, while other runs shared it. The model bench and its planted fault added about 11 CPU minutes, and the wake bench about 5: the clean runs of commits e9501e9, e7dee7a and e5f3a99 took 46.5 to 49.6 CPU minutes and 8.6 to 9.1 minutes on 8 cores. With the signal path drawn, the pdentry bench (about 4 CPU minutes over five corners) and the psrr bench (about 17), the clean runs of commits 80ba765, f8a3115 and 641c0f8 took 74 to 83 CPU minutes and 13.5 to 14.6 minutes on 8 cores, with nothing else on the machine; the last also enters power-down with vin near the bottom of the range. On a machine with 2 cores and three times slower, a run would take about two hours, at CI's limit.

The planted fault `tests/faults/cc_to_first_stage.patch` returns Cc to the first-stage output, a plain Miller capacitor, in the schematic and the drawn OTA alike. The faults check applies it to a copy, redraws the layout and requires the pm_out row to fail; it reads 34.7 degrees at ff_cold. The planted fault `tests/faults/caps_c3_unit_on_c1.patch` wires the top plate of one C3 unit in the middle of int1's array to C1's track beside it, a slip of one stub; `signoff/signal.toml` requires LVS of the arrays to fail, and it does. A plain run of the ratio bench on that extraction reads 9.95 % at tt.

## Documents

- `doc/datasheet.md`: the datasheet for the chip integrator, generated by `doc/datasheet.py` from `doc/datasheet.in.md` and a run's specification table.

- `doc/design_review.rst`: the findings of the design review, with their fixes and the runs that cover them.
- `doc/failures.rst`: each design failure met, with its cause and fix.
- `doc/crossings.rst`: the blocks' shortest benches at the crossings of the specification's ranges, generated by `crossings/report.py`.
