# digbiquad datasheet

digbiquad is a switched-capacitor, second-order Butterworth low-pass filter for SKY130. It runs from a 10 MHz clock, its -3 dB point is 1.0 MHz, and it drives the sampling ADC of a motor-control current-sense channel. Its passband gain is one, and its output is referred to a 0.70 V signal ground. The filter is a Fleischer-Laker biquad of two integrators around one OTA design, a two-stage amplifier whose compensation capacitor returns through a common-gate current buffer, so the amplifier has no right-half-plane zero, and whose class-AB output stage sources several times its quiescent current while the output rises. It needs no trimming.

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
   vin --||--+----[int1]--v1--||--+----[int2]--+--- vout ---> ADC sampler
             |    CA             |   CB, C4   |
             +--------||---------|------------+
                   C3 (p1 -> p2)
```

The transfer function is that of the sampled-data biquad

    H(z) = a c z^-1/2 / ((1 + e) + (b c - 2 - e) z^-1 + z^-2)

with a = C1/CA, b = C3/CA, c = C2/CB and e = C4/CB. The capacitors are whole numbers of one 102 fF MIM unit: CA 24, CB 9, C1 10, C2 13, C3 10 and C4 13 units, 7.9 pF in all. The rounded set falls 3 dB at 1.0003 MHz. Its DC gain a/b is exactly one, because C1 and C3 have the same number of units.

## Pins

| Pin | Direction | Level | Load or requirement |
|---|---|---|---|
| vdd | supply | 1.71 to 1.89 V | see the supply power row |
| vss | supply | 0 V | |
| clk | input | 10 MHz CMOS clock, rail to rail | one minimum inverter, about 5 fF |
| pd | input | power-down, CMOS, high to stop | two inverters and a small gate, about 60 fF with the estimated wire |
| iref | input | 10 uA, sunk by the IP | the pin sits at 0.82 to 0.87 V over the corners, and 17 to 44 mV in power-down |
| vsg | input | 0.70 V signal ground | the capacitor plates of both integrators and the ADC's bottom plate |
| vcm | input | 0.40 V OTA input common mode | the integrators' plate switches |
| vin | input | 0.3 to 1.1 V | C1, 1.02 pF, charged in p2 and returned to vsg in p1 |
| vout | output | 0.3 to 1.1 V, valid at the falling edge of trk | the ADC's 2 pF array and its switches |
| trk, trkb | output | track phase of the ADC sampler (p1e) and its complement | the ADC's switch gates |

Every input was simulated through a source impedance of 100 Ohm (vin, vsg, vcm) or 50 Ohm with 0.2 ns edges (clk), and iref from a 10 uA source with 1 MOhm in parallel. vsg and vcm each carry the switched charge of several picofarads every half period and must settle within about 10 ns, so either source needs a low impedance or a local decoupling capacitor of about 100 pF or more. That figure is a calculation from the switched capacitance, not a simulated limit. The pin voltage of iref comes from the operating point of the systematic-offset bench at each corner, and in power-down from the wake bench, and the loads of the clk and pd pins are calculations from their gate areas.

The clock generator makes two non-overlapping phases from clk. p1 follows the high half of clk and p2 the low half, with a gap of at least @worst:clock_gap@ ns between them at every corner. Each phase must leave int2 at least @worst:settle@ ns to settle at @where:settle@, so the duty cycle of clk must stay within 45 to 55 %. That tolerance is a calculation from the settle row and was not simulated. The edge rate of clk is not critical because clkgen squares it. The benches use 0.2 ns edges.

## Operation

int1 integrates in p2 and holds in p1. int2 integrates in p1 and holds in p2. The ADC tracks vout during p1 and samples it when trk falls, which is the end of int2's integrating phase. vout therefore follows vin with a latency of half a clock period plus the filter's own group delay, and with the same sign (the passband gain is +1). Both outputs are referred to vsg. The OTAs' inputs sit at vcm.

### ADC sampler

The ADC must sample on its bottom plate. Its bottom-plate switch must open at the falling edge of trk, before its signal switch, and the ADC must convert the charge of its bottom node, which that edge fixes. The signal switch's channel and well charge then reach the top plate only, and not the converted charge. The signal switch must stay under 1 kOhm over 0.3 to 1.1 V at every corner, and both plates must start each track phase at vsg. A transmission gate with its bulks at the rails cannot meet that resistance at the slow, cold corner. A gate like the IP's tgate, with its wells tied to the driven terminal and two units in parallel, does (@worst:switch_ron@ Ohm at @where:switch_ron@). Every bench models the ADC that way: a 2 pF array between the plates, the signal switch opened about 0.5 ns after trk, both plates reset to vsg inside p2, and the held sample read at the bottom-plate edge.

### Power-up and a stopped clock

vdd, vsg, vcm and iref may come up together, with the clock running. After 1 us ramps from zero, the ADC's samples stay within 5 mV of their final value at most @worst:startup@ us after the end of the ramp (startup row, @where:startup@). The bias needs no start-up circuit.

With the clock stopped, every switch holds its last state, both integrators hold their charge, and leakage moves the outputs slowly toward a rail. The current drawn from vsg, vcm and vin then stays under @worst:static_leak@ uA at every corner (static_leak row, with both outputs driven to each rail). A restart after a stopped clock was not simulated. Its recovery is expected to be that of power-up, because the integrators start from arbitrary levels in both cases.

### Power-down

pd high stops the bias and parks both integrator outputs, v1 and vout, at vsg, and holds both virtual grounds at vcm. pd may rise at any time while the filter runs. A clamp lifts vbp and the parking switches close at once. About 2 ns later the other clamps pull iref, vbn, vcg and vcasn to vss and vbt to vdd, and each OTA lifts its filtered bias vbpf, holds its first-stage output low and lifts its output source's gate, so that both output devices let go together. Entered in the middle of p1 or of p2 with vin at 1.08 V, or of p1 with vin at 0.32 V, both outputs stay between @worst:entry_low@ and @worst:entry_high@ V, read through a 5 ns mean (entry_low and entry_high rows), and vsg sources or sinks at most @worst:entry_vsg@ mA (entry_vsg row, @where:entry_vsg@). pd is a static CMOS input. The clock may keep running while pd is high, or be held low or high.

A reference current left running in power-down flows to vss through the iref clamp, so iref's source must comply down to about 15 mV or be stopped with the IP. After entry from the running filter, the IP draws at most @worst:pd_power@ uW with the clock running (pd_power row, @where:pd_power@, reference excluded), nearly all of it the clock generator driving the switch gates (the clkgen bench of the same run reads 51.6 uW at tt). With the clock held low or high it draws at most @worst:pd_leak@ uA (pd_leak row, @where:pd_leak@), the off-state leakage of the IP's devices. At the cold corners that figure is a few nanoamperes of either sign, within the solver's tolerance of zero. Both outputs sit within @worst:park@ mV of vsg with vin anywhere from 0.3 to 1.1 V (park row, @where:park@, vin at either end).

After pd falls, the bias restarts at once, but the outputs stay parked and each first-stage output held low until a unit of the vbp bias family carries three quarters of its settled current. The virtual grounds stay above @worst:wake_ground@ V (wake_ground row, @where:wake_ground@), and the ADC's samples stay within 5 mV of their final value at most @worst:wake@ us after pd falls (wake row, @where:wake@). The samples taken while pd is high are not valid.

### Anti-aliasing

The filter samples vin at 10 MHz. Signals within 1 MHz of any multiple of 10 MHz fold into the passband with no attenuation from the filter, so the source must band-limit them. A continuous-time RC pole ahead of vin, placed to meet the channel's alias budget at 9 MHz, serves. Its resistance adds to the source impedance that C1 sees.

## Views

| View | File | Notes |
|---|---|---|
| Schematic | ip/digbiquad.spice and the cells in ip/ | hand-written SPICE; ip/caps.spice is written by ip/caps.py |
| Layout | layout/ota.tcl, bias.tcl, caps.tcl, tgate.tcl, nswitch.tcl, clkgen.tcl, pdown.tcl | Magic scripts that draw every leaf cell; `make layout` writes their GDS |
| Extracted netlist | build/layout/*.spice | written by `make layout`, parallel fingers and units merged; not delivered as files |
| Model | model/digbiquad.sv | real-number SystemVerilog, runs under Verilator |
| Benches | bench/ | plain ngspice decks, run by `signoff` at every corner |

Every leaf cell is drawn, and every figure below simulates its extraction. The wiring between the cells is not drawn yet: the phase lines, pd, pddb and holdn1 carry estimated wire loads of 20 to 40 fF, and the network's nodes 4 to 30 fF. tgate's switched wells carry only the area capacitance that Magic extracts, about 5 and 6 fF, where the kit's junctions at 0.7 V come to about 18 and 16 fF. The filter has no synthesised logic. The clock generator is transistor-level, because its non-overlap gap and edges are set by device sizes.

## Electrical characteristics

The corners are tt (1.80 V, 27 C), ss at 1.71 V and -40 or 125 C with resistors and capacitors high, and ff at 1.89 V and -40 or 125 C with resistors and capacitors low. Typical is tt. Minimum and maximum are taken over the corners that a row names. The offset row gives the mean and the mean plus and minus three standard deviations of 30 mismatch samples at tt. The source column says whether a figure comes from the model, from transistors with the drawn cells (OTA, bias, capacitor arrays, tgate and nswitch) extracted, from the schematic alone, or from the drawn layout.

@characteristics@

Stretch rows are targets beyond the specification's limits and gate nothing. The stretch row for the unity-gain bandwidth is not met: 100 MHz at ss_hot needs about 25 % more transconductance in the input pair with the 5 pF compensation capacitor that the noise row needs, and the power left under the limit does not buy it. The supply rejection meets its 40 dB target at tt, ss_hot and ff_cold and misses it at ss_cold and ff_hot: 10 mV on vdd reaches the held samples @worst:psrr@ dB down at @where:psrr@, so 100 mV of motor-drive ripple at the supply gives tones of about 3.3 mV there. The worst tone is the 1 MHz one at every corner but ss_cold, where it is the 700 kHz one. The supply must be filtered or regulated for the IP where its ripple matters to the channel.

The noise figure is an estimate. ngspice has no periodic noise analysis, so it is the sum of .noise runs of each integrator with its switches held, weighted by the sampled-data recurrences of the capacitor set, plus kT/C of each switched capacitor.

## Model

The model computes each charge transfer from the charge balance at the integrator's virtual ground. The OTA's input error at an output level is the integral of the inverse of its incremental gain from vsg to that level. The output then slews toward that value at the OTA's slew rate and settles with the time constant of the OTA's unity-gain frequency and the phase's feedback factor, for the part of the phase that the clock leaves. Its parameters come from simulations of the OTA and the capacitor arrays at each corner, in the same run as the rows above. The settling time left is read from the phases of the model bench's own transistor record of the filter: from the later rise of a phase and its early copy to the early copy's fall, the shorter of the two integrators'.

@model@

THD was also measured on transistors at every corner, outside CI (`make thd`, `bench/thd.sp`), on a 0.8 Vpp, 200 kHz output over 500 samples with gear integration and a 4 ns step limit, with the drawn cells extracted, on commit 26ae71b, whose circuit is that of the run below.

| THD, 0.8 Vpp at 200 kHz | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| model, this run | @thd_model_tt@ dB | @thd_model_ss_cold@ dB | @thd_model_ss_hot@ dB | @thd_model_ff_cold@ dB | @thd_model_ff_hot@ dB |
| transistors, the ADC's held sample | -83.4 dB | -65.9 dB | -77.6 dB | -82.5 dB | -80.1 dB |
| transistors, vout | -78.9 dB | -65.5 dB | -76.2 dB | -85.9 dB | -77.6 dB |

The model does not bound the transistors' THD. On transistors distortion is worst at ss_cold, where the held sample reads -65.9 dB: inside the -60 dB limit, short of the model's -66 dB stretch target, and about 10 dB more than the model gives for any corner. The model reads 0.3 to 3.9 dB more distortion than the held sample at tt and the hot corners, and 3.5 dB less at ff_cold.

## Plots

![Response](response.png)

The measured tone gains at each corner against the ideal response of the rounded capacitor set (filter bench, transistors).

![Settling](settling.png)

The four 0.5 V steps of the settle bench at ss_hot, with the 0.1 % band.

![Loop gain](loop_gain.png)

Loop gain of the output integrator in its integrating phase at 0.70 V out (loop_out bench).

![Noise](noise.png)

Output noise density of each held integrator's .noise run (noise bench).

![Offset](offset.png)

Output offset of the 30 mismatch samples at tt (offset bench).

![THD spectrum](thd_spectrum.png)

The model's output spectrum for a 0.8 Vpp, 200 kHz tone at the corner with the worst THD.

![Drawn OTA](ota_layout.png)

The drawn OTA, 97.9 x 129.5 um, with its class-AB output stage.

![int1's capacitor array](caps_int1.png)

int1's array of CA, C1 and C3, 44 units inside a ring of dummy units, with top plates leaving north in metal4 and bottom plates south in metal3.

![int2's capacitor array](caps_int2.png)

int2's array of CB, C2 and C4, 35 units, drawn the same way. Both arrays form one cell of 251.4 x 95.7 um.

Every figure and plot on this page comes from @run@.
