Design review
=============

The plan was reviewed before design work began, by reading and hand calculation against the specification and the locked limits. A second reading of the plan added three cases at bias, clock and switch level. Each finding below names its failing case, its severity, the fix taken and what covers it now. Severity is serious where a binding row fails, moderate where a margin or an unstated condition is lost.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Transmission gates with their bulks at the rails are off between about 0.85 and 1.05 V at ss, -40 C, 1.71 V (a 4/8 um gate is about 50 kOhm there), so the vin, v1, vout and ADC switches cannot follow the upper half of the swing.
     - serious
     - Every tgate ties its n-well and its deep-n-well p-well to the driven terminal. Signal-side switches are two 10/20 um units in parallel.
     - switch bench (switch_ron, every corner); filter and settle at ss_cold
   * - 2
     - The input pair's source-gate voltage at ss, -40 C is about 1.1 V at L = 0.5 um, which leaves a tail that shares vbp with M7 in triode at 1.71 V.
     - serious
     - Short, wide input pair in weak inversion with at least 25 um2 a device. The tail has its own line vbt from a replica, with a saturation voltage of at most 0.1 V.
     - ota_ac (tail_margin_mv); gain and f3db at ss_cold
   * - 3
     - With v1 scaled to vout's swing, int2's feedback factor in p1 is about 0.6 into about 4.5 pF, and an OTA sized for 0.75 settles in 44 to 58 ns.
     - serious
     - Settling budget at the real feedback factor and load from the rounded capacitor set, with the switch time constant counted and about 8 pF of capacitance in all.
     - settle and ugbw at every corner
   * - 4
     - With the mirror cascode as the current buffer, the non-dominant pole pair is weakly damped in the hold phase, and the loop gain crosses 0 dB a second time near 1 GHz with 35 to 48 degrees of margin.
     - serious
     - A separately biased common-gate NMOS with its own current, at least twice the pair's transconductance. Phase margin is taken as the least over every crossing in both phases, with the gain margin beside it.
     - loop_out and loop_in at every corner; the planted fault with Cc on the first-stage output must fail pm_out
   * - 5
     - The integrator benches carried only the ADC load, and fed C2 from an ideal source, so C3 and C4 precharged to vsg and int1's own re-settling were left out.
     - serious
     - Every integrator bench instantiates the caps cell and the real switches. The settle bench holds both integrators, with int1 driving C2.
     - settle, loop_out and loop_in decks
   * - 6
     - The CI cost left out the planted faults and came to 121 to 140 CPU minutes, over the limit on two cores.
     - serious
     - The filter tones are summed in one run, faults aim at short benches, and every bench is timed when it lands.
     - README table of bench times; CI wall time
   * - 7
     - THD from gain variation over the swing fails at the hot corners with 50 dB at 0.3 V.
     - moderate
     - At least 54 dB at 0.3 and 1.1 V at the hot corners, with M6's saturation voltage at most 0.12 V at 125 C.
     - ota_ac prints gain_low_db and gain_high_db; the thd row once the model is built
   * - 8
     - At power-up vdd, vsg and vcm are present while clk is static. Leakage can ramp an integrator output to a rail, and gates whose wells follow their driven terminal then forward-bias their body junctions. The static bench reproduced it with the first switches: 612 uA drawn from vsg, and the outputs clamped at 1.54 V.
     - serious
     - Each tgate ties its wells to the driven terminal only while it is on, and to vdd and vss while it is off. The plate switches, whose ends both sit near vcm, are NMOS with their bodies on vss. The same run now draws 1.7 nA at tt and 4 uA of off-switch leakage at ff_hot.
     - static bench (static_leak, every corner)
   * - 9
     - The port table offered trk and trkb for the ADC's sampling switch without saying that the benches assume a well-tied gate of at most 1 kOhm and a sample capacitor reset to vsg. A gate with its bulks at the rails cannot acquire a 0.95 V output at the slow cold corner.
     - moderate
     - The README's port table states the sampling switch's maximum resistance and the starting voltage of the sample capacitor.
     - README, section Ports
   * - 10
     - Phase margin taken at a single output level hides the worst switch resistance. At 0.95 V out the signal-side gate of C4 is near its highest resistance at ss_cold and costs about 6 degrees.
     - moderate
     - loop_out and loop_in hold the output at 0.30, 0.70, 0.95 and 1.10 V, each with v1 at its matching steady value, and print the least margin.
     - loop_out and loop_in

Review of the transistor-level filter
-------------------------------------

The filter on transistors was reviewed against its benches, with runs that do not use the project's scripts. Each case below was shown by a simulation or a sampled-data calculation. The figures after each fix are from `signoff sim` runs of the drawn and extracted OTA and bias unless the schematic is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The noise sum weighted int2's .noise by 1 and int1's by 0.678, and left out int1's hold phase, whose output C2 takes into int2. With the weights of the sampled-data recurrences and a hold run, the estimate read 267.7 uV at ff_hot on the schematic, over the 250 uV limit.
     - serious
     - `model/design.py` derives the weights (1.100, 0.521 and 0.678) from the rounded capacitor set, checked against a charge-level simulation. The noise bench adds the hold run, integrates from 10 Hz, and reads int2 across the ADC's capacitor and the hold phase across C2, where they are sampled. The OTA was retuned: a 560 uA tail, a low-vt mirror, and 4 um units for xm10. The estimate reads 231 uV at ff_hot and 203 uV at ss_hot. The design target of 225 uV is not reached at ff_hot.
     - noise row, every corner
   * - 12
     - The settling bench injected a fixed charge from a behavioural source while the plate gates were open, so the step was 0.44 to 0.57 V over the corners, and it tested one rising step. A true 0.5 V rising step ending at 1.1 V took 39 ns at ss_hot.
     - serious
     - The step now comes through 11 units of the kit's MIM capacitor and the network's own switches, from two bench sources with 1 ns edges, and every step must be 0.5 V within 2 %. Four steps (0.3 to 0.8, 0.6 to 1.1, 1.1 to 0.6 and 0.8 to 0.3 V) run in one transient and the worst is printed. The rising steps were slew-limited at 42 to 45 ns, so xm7 now carries 450 uA. The worst step reads 26.4 to 37.0 ns over the corners (ss_hot). The 36 ns design target is missed by 1 ns at ss_hot.
     - settle row, every corner
   * - 13
     - xrcg, the PMOS filter of vcg, was in subthreshold at vcg's 1.1 V (415 kOhm at tt, 2.6 MOhm at ss_cold), so vcg took 80 us to over 1 ms to come up after power-up. Every bench started from the operating point, so no row saw it.
     - serious
     - xrcg is a high-resistance poly resistor of about 31 kOhm. The vbn filter xrbn was near subthreshold at ss, -40 C, and vbn drifted for 5 us after the clock started, so it is now a low-vt device. A power-up bench ramps vdd, vsg, vcm and iref from zero in 1 us with the clock running.
     - startup row (powerup bench), every corner
   * - 14
     - The mirror's diode node d1 (0.905 V) and the output stage's gate n1 (0.684 V) differed by 0.22 V, so the short input pair carried unequal currents. Without mismatch the output read +15.1 mV at ff_hot.
     - serious
     - xm3 and xm4 are low-vt devices, which lowers d1 by about 0.1 V, and xm6 is narrower, which raises n1 to d1's level. Mirror devices keep their diodes' finger width, because a different width falls in another model bin (see the failure log). Without mismatch the output reads -3.3 to +3.8 mV on the schematic.
     - systematic_offset row, every corner; offset row with mismatch
   * - 15
     - xm3 and xm4 had 18 to 22 mV of drain-source margin over saturation at ff_hot.
     - moderate
     - xncasb is 3.2 um long, which lifts the mirror's drains. The margins bench reads every conducting OTA device at 0.3, 0.7 and 1.1 V out. The least margin reads 66 mV at ss_cold with the drawn cells (xm5 at 51 mV on the schematic).
     - saturation row (margins bench), every corner
   * - 16
     - The ADC model sampled on its top plate, so the signal-dependent channel and well charge of its switch added second harmonic to the held sample, and the tone fit read each sample in the middle of trk's fall, inside the switch's kick.
     - serious
     - `bench/adc.spice` is a bottom-plate sampler: the bottom-plate switch opens at trk's fall and the signal switch on a copy of trk delayed by about 0.5 ns. The benches read the held sample at the bottom-plate edge (see row 19). The tgate's switched wells carry 9 fF (p-well to deep n-well) and 14 fF (n-well to substrate) as estimated loads until the gate is drawn.
     - filter bench; README, section Ports
   * - 17
     - The drawn OTA had one extracted device a finger, 537 in all, which made every bench that simulates it four to five times slower than on the schematic.
     - moderate
     - Fingers of 12 to 20 um where no mirror ratio depends on them, 8 um for the vbp family and 4 um for xm9 and its diode. That left about 300 devices and the filter bench at 245 s against 70 s on the schematic. `make layout` now extracts the flattened cells itself and `layout/merge.py` merges the parallel fingers, keeping every node's junction area and each finger's mismatch; the filter benches simulate that netlist, 15 devices for the OTA, and the filter bench takes 67 s at tt. signoff checks it against the schematic, and `signoff/ota.toml` still simulates Magic's unmerged extraction: both read the same gain.
     - README, bench times; `tests/test_merge.py`
   * - 18
     - The offset bench read the held sample 0.6 to 0.9 ns after trk fell, while the ADC's signal switch was opening, so a sample could read 1.4 mV from the value 5 ns later.
     - moderate
     - The held sample is read at the bottom-plate edge, as in every bench (row 19), and the run is 25 cycles, within 0.05 mV of a 60-cycle run at tt.
     - offset and systematic_offset rows
   * - 19
     - The benches read the held sample 5 ns after trk fell, once both ADC switches were open. By then the signal switch's channel and well charge had moved v(top) - v(bottom) through the bottom node's parasitic capacitance, which a charge-redistribution ADC does not convert. On transistors at tt, a 0.8 Vpp, 200 kHz tone read -58.7 dB of THD there, against -82.6 dB at the bottom-plate edge and -81 dB on vout itself. A run that returned the top plate to vsg 3 ns after the edge, as a conversion does, read -82.1 dB on the floating bottom node, so the converted charge carries no such distortion.
     - serious
     - The filter, offset, powerup, thd and model benches read v(top) - v(bottom) at the middle of trk's fall, where the bottom-plate switch fixes the converted charge, and the ADC's requirement in the port table says that the ADC converts its bottom node's charge.
     - `make thd`; filter, offset and model benches

Review of the signed-off filter
-------------------------------

The signed-off filter was read again, with short runs outside the project's scripts of mode changes, over-range input, settling, THD, noise and the model against transistors. The figures after each fix are from the clean `.ci/run` of commit 641c0f8, with the OTA, bias, capacitor arrays, tgate and nswitch drawn and extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - pd rising in the middle of p1 with vin at 1.1 V and the clock running pulled vout and v1 to about 60 mV and drew 3.4 mA peak, 0.9 mA on average over 0.5 us, from vsg, whose pin fell to 0.36 V through 100 Ohm. xrf, an NMOS with its gate on vdd, cannot pass vdd to vbpf, so xm10 kept sourcing into n1 against the 1/0.5 um xpd, and xm6 joined vsg to vss through the parking switches.
     - serious
     - xpdf in each OTA lifts vbpf, and xpd is 4/0.15 um. vbp is lifted at once by a 40/0.5 um clamp and the parking switches close at once, while the rest of the bias and both n1 follow about 2 ns later (the failure log gives the orders that failed). The pdentry bench enters power-down in the middle of p1 and of p2 with vin at 1.08 V, and of p1 with vin at 0.32 V. Its rows read the outputs through a 5 ns mean between 0.318 and 1.090 V, and at most 0.63 mA into or out of vsg, against a limit of 1 mA written before the run (two outputs parked from the ends of the range through 0.6 kOhm draw about 0.65 mA each, of opposite signs).
     - entry_low, entry_high and entry_vsg rows, every corner
   * - 21
     - The pd_power and pd_leak rows started in power-down from the operating point. Entered from a running filter, the supply current 0.5 to 1 us later was 83 uA at ff_hot, and with the clock held high in power-down 10.2 uA, which no row read.
     - serious
     - Both rows are read in the pdentry bench after entry from the running filter: power with the clock running, then the current with the clock held low and held high. They read 81 uW and 6.9 uA at ff_hot.
     - pd_power and pd_leak rows
   * - 22
     - The model took the OTA's input error as y/A(y), with A the incremental gain. The error that holds the output at vsg + y is the integral of dy/A from vsg, and the model read -71.3 dB of THD at tt and -63.7 dB at ff_hot against about -83 and -76 dB on transistors.
     - serious
     - The model integrates 1/A over its gain table, exactly on each linear interval. tests/test_model.py derives the static output for a falling gain table by hand from the integral and checks the model against it. The model now reads -82.2 dB at tt and -75.8 dB at ff_hot.
     - thd and thd_stretch rows; `make thd` at every corner in the datasheet
   * - 23
     - 10 mV tones on vdd reached the output about 40 dB down, and no row read it.
     - moderate
     - The psrr bench sums 10 mV tones at 100, 300, 700 and 1000 kHz on vdd and fits them in the held samples, with reltol=1e-4 because the default scatter was as large as the tones. A stretch row prints the worst at each corner against a 40 dB target, which is missed at every corner, worst at ss_cold. The datasheet says so.
     - psrr stretch row, every corner
   * - 24
     - After pd was released, both outputs went to about 0 V and vg2 to -0.45 V for about 30 ns at ff_hot, near the plate switches' junction conduction at 125 C.
     - moderate
     - The virtual grounds are held at vcm in power-down, and the outputs stay parked with n1 held low until a unit of the vbp family carries three quarters of its settled current. The wake bench now enters power-down from the running filter, and the lowest virtual ground after release reads 0.144 V, at ss_cold.
     - wake_ground row, every corner
   * - 25
     - Comments claimed what the netlist does not do (xcvbp, xnbc, xncg, xe1bn, xe1bp, xe2bn), and the xm3c/xm4c row put the two cascodes' centroids 1.27 um apart.
     - minor
     - The comments now say what each device drives or matches. The cascode row is one mirrored run of 2, 5, 5 and 2 fingers, whose centroids lie 0.028 um apart, and layout/ota.tcl stops if they differ by more than 0.05 um.
     - reading; layout/ota.tcl's check
   * - 26
     - The settle bench brings its step through a capacitor on vg2 that the filter lacks, so its figure is a few nanoseconds pessimistic.
     - note
     - None needed. With the arrays extracted, the step capacitor is 12 units, and the figure stays pessimistic.
     - settle row
   * - 27
     - Taking current from int1 for int2 does not help the settling: int1's feedback factor while integrating is about 0.49, below int2's 0.55, its bandwidth is gm1/Cc whatever its load, and xm7 and xm10 shared vbp. At ss_hot the worst step spent about 8 ns slewing on xm7's 450 uA.
     - moderate
     - The output stage is class AB. xm7 takes its gate from n1 through a 1.5 pF capacitor, and a 0.25 pF switched capacitor refreshes that gate from xm7's own unit diode each cycle, so xm7 idles at 300 uA and sources several times that while the output rises. The settling bench prints int1's own settling to 0.1 % of its largest step in p2, and the tail of a lone OTA's held output after a 0.5 V step.
     - settle row, with the int1_settle_ns and tail_pct figures beside it
   * - 28
     - Documents called the model's THD conservative and the hot corners worst; on transistors ss_cold reads -65.9 dB, beyond the model at any corner.
     - moderate
     - README and datasheet claim no bound and give every corner.
     - `make thd` on 26ae71b, outside CI
