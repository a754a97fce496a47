Design failures
===============

Each failure met while the circuit was built is listed with its cause and its fix. Figures are from the netlists of the time: the schematics, and each cell's extraction once it was drawn.

Clock generator
---------------

Early phase led by 1.9 ns
  The first delay from each early phase to its delayed phase had three 1 um inverters and a sharpening inverter, which gave a lead of 1.90 ns at tt against the 0.5 to 1.5 ns target. One inverter of 1.3 um and one sharpening inverter now give 0.74 to 1.26 ns over the corners.

Phase lines loaded twice
  The clock generator's schematic carried 15 to 30 fF of estimated wire load on each phase output, and the filter's top level added its own 20 to 40 fF on the same lines, so every filter bench counted the phase wiring twice. The drawn cell's extraction replaced the first, and the clkgen bench now loads each phase as the network does: eight tgate units on p1 and p2, five plate switches on p1e and p2e, the ADC's sampling switch on trk and trkb, and the top level's wire estimates.

OTA and bias
------------

Servo loop latched the output at a rail
  The first netlist had inp on the diode side of the mirror, so the bench's DC servo closed a positive loop. inn now drives the diode side (xm1) and inp the output side (xm2).

Offset from unequal finger widths
  Bias sources with 4 um fingers against 8 um fingers in xm10 made xm9 and xm10 differ by 9 %, an input offset of 8.6 mV. Each mirror family now uses one finger width.

Gain read with the loop closed
  The first ota_ac bench ended the integrator capacitors on inn, so the reading included the common-mode gain (87 to 106 dB read, about 65 dB true). The feedback capacitors now end on a node of their own and a 1 uF servo capacitor grounds inn.

Low gain at the hot corners
  xm6 at 100/0.5 um reached a saturation voltage of 0.148 V at 125 C, and the gain fell to 61 dB at 0.70 V and 48 dB at 0.3 V. xm6 became 160/0.4 um and the vbp family (xm7, xm10) L = 1 um. The low-noise OTA that followed has xm6 at 160/0.5 um and the vbp family at L = 2 um, with 71.4 dB at ff_hot.

Weakly damped hold phase
  With 80 uA in xm8, int1's hold phase (feedback factor near 1, light load) had a pole pair near 550 MHz and a gain margin of only 7.8 dB. xm8 was raised to 120 uA at L = 0.15 um, and the tail to 105 uA to keep the bandwidth. The low-noise OTA that followed carries 320 uA in xm8 against a 375 uA tail, and its gain margin is at least 25 dB.

Systematic offset from the pair's drains
  Unequal drain voltages on the input pair gave -2.6 mV of systematic offset. xm3 and xm4 were made 24/0.75 um, so their gate voltage matched xm6's. The low-noise mirror that replaced them (28/2 um) sits at 0.89 V against xm6's 0.68 V, so about -4 mV of systematic offset is back at tt. The output doubles it, and the offset row still holds with a mean of +7 mV.

Noise three times the limit
  The first OTA and bias gave an estimated 742 uV of output noise at tt against 250 uV. About 450 uV came from the bias lines, whose small diodes were mirrored 12, 24 and 60 times into xm9, xm10 and xm7 without decoupling, and about 320 uV from the OTA, where xm9, xm10 and the mirror had a transconductance close to the input pair's. The attempts, with the estimate at tt unless another corner is named:

  1. 4 pF on vbn, vcg and vbp, no resistor: about 538 uV.
  2. Ideal resistors of 0.1 to 10 MOhm with those capacitors, as an experiment: 470 to 480 uV.
  3. Tail 150 uA, Cc 1.57 pF, 180 uA in the buffer branch, and 0.42/20 um NMOS line filters: about 308 uV. The operating point failed at ss_hot with those filter devices, and a filter on the whole vbp line bent the loop phase through -180 degrees near 180 kHz.
  4. Tail 200 uA, branch 160 uA, Cc 3.2 pF: about 255 uV, with settling at ss_hot at 39.3 ns.
  5. Tail 300 uA, branch 240 uA, Cc 3.9 pF, long 4 um units for xm9, the mirror and the bias: 275 uV at ff_hot, and the gain at 0.3 V out fell to 49.5 dB at ff_hot, because the pair's 0.25 um length left too little output resistance.
  6. Tail 375 uA, branch 320 uA, Cc 5 pF, a 0.35 um pair, wide cascodes and RC-filtered bias lines: 201 uV at tt and 239 uV at ff_hot, with every other row met. The power at tt rose from 2.0 to 4.1 mW, and the loaded unity-gain bandwidth at ss_hot fell to 65 MHz, so the stretch row for it is no longer met.

Bias lines holding their start-up kick
  The line filters of the sixth attempt used 0.6/20 um devices, and an NMOS with its gate on vdd that was off at vcg's 1.1 V. While the integrators started up, vbn rose 37 mV and vcg 96 mV above their diodes and returned only over many microseconds, which raised xm9's current by about 77 uA. The OTA's input offset became +19 mV, and the offset bench read a mean of -41 mV. The filters are now 1/1 um triode devices, a PMOS for vcg, with 7.2 pF, and the offset bench runs 50 cycles. The noise at ff_hot rose from 239 to 248 uV, and the mean offset is now within 10 mV.

Positive feedback through vbp at 1.1 V out
  With the vbp line filtered, xm7's gate-drain capacitance coupled the output into vbp, and from there into xm10's gate. At ss_hot with the output at 1.10 V in p1, the loop gain rose through a right-half-plane pole pair near 30 kHz, so its phase crossed -180 degrees at 52 dB of gain. vbp now comes straight from its diode with 7.2 pF of decoupling, xm10 keeps a filter of its own, and the gain margin there is 26 dB.

Filter of xm10 longer than it needed to be
  xm10's filter resistor was 0.6/20 um, chosen while the vbp line itself was filtered and the output still reached xm10 through it. Once vbp came straight from its diode, the same lengths were run again: with 0.5, 1, 2, 5 and 20 um the loop margins at ss_hot were within 0.02 degrees of each other, and the noise at ff_hot read 248.2, 245.0, 243.3, 244.4 and 248.6 uV. The resistor is now 0.6/2 um.

Passband read during start-up
  The filtered bias lines take about 5 us to settle after start-up. The filter bench's record began after 20 cycles, so the drift leaked into the 100 kHz fit and the passband gain read -0.43 dB at ss_cold and +0.31 dB at ff_hot. The record now begins after 60 cycles, and the same runs read within 0.08 dB.

Noise over the limit once int1's hold phase was counted
  With weights from the sampled-data recurrences and a .noise run of int1 holding, the estimate read 267.7 uV at ff_hot on the schematic against 250 uV. Reading int2 across the ADC's capacitor and the hold phase across C2, where each is sampled, gave 244 uV. The attempts on the OTA, at ff_hot with the sampled readings and the old settle bench:

  1. Half the buffer current (180 uA): 283 uV, because xm8's noise and the output stage's rose in int1 and the hold phase.
  2. Tail 560 uA and Cc 6.5 pF: 222 uV, but settling grew from 32 to 39 ns at ss_hot.
  3. Tail 560 uA, a low-vt mirror and a narrow xm6: 234 uV.
  4. As 3, with 4 um units for xm7, xm10 and the vbp diode: 230 uV. xm9 at 5 or 6 um as well gave 225 to 227 uV, but its drain left saturation at ss, -40 C, and the offset without mismatch fell to -12 and -25 mV.

  Attempt 4 was kept. With xm7 at 450 uA and the drawn cells it reads 231 uV at ff_hot.

Offset from finger widths, again
  Cutting the drawn OTA's fingers to 16 and 20 um for speed put xm7, xm10 and xm9 in other model bins than their 4 um diodes, and the offset without mismatch went from -2.5 to -33 mV at ss_cold. The vbp family now uses 8 um fingers in the OTA and the bias cell alike, and xm9 keeps the 4 um fingers of its diode. The same run reads -0.6 mV.

Rising steps slew-limited
  The honest settling bench showed the rising steps slewing at 20 to 30 V/us, with 96 mV of overshoot at tt and 42 to 45 ns to settle at tt, ss_cold and ss_hot. xm7's 300 uA charged both Cc and the load. xm7 now carries 450 uA, and the worst step reads 37.0 ns at ss_hot. The supply power rose from 4.49 to 5.07 mW at tt.

Bias lines slow after power-up
  xrcg, a 1/1 um PMOS with its gate on vss, sat in subthreshold at vcg's 1.1 V, so vcg took 80 us at tt and over 1 ms at ss_cold to come up. It is now a 0.35/30 um high-resistance poly resistor of about 31 kOhm. xrbn, the 1/1 um NMOS on vbn, was near subthreshold at ss, -40 C, and vbn drifted by 20 mV over the first 5 us of every bench. It is now a low-vt device, and vbn settles within 2 us.

Refresh switches that could not pass vbo
  The class-AB output stage's first refresh switches were 0.42/0.5 um PMOS devices on the complementary phases. vbo, the gate level of xm7's unit at 10 uA, sits at 0.3 to 0.45 V at ss, so their source-gate voltage stayed below threshold and g7 kept its power-up level. At ss_hot g7 was still 0.6 V above vbo after 2 us, and the filter's -3 dB frequency read 0.35 MHz at tt. Both switches are now NMOS on the true phases.

No operating point with the refresh switches open
  g7 and the refresh capacitor's plate sr have no DC path while their switches are open, and the settling bench's operating point failed at ss_hot with a singular matrix there. A long NMOS keeper of about 0.5 MOhm now lies across each switch, which gives both nodes vbo's level at the operating point and adds little to the refresh.

Keeper without a valid model at ss
  A 0.42/20 um NMOS keeper stopped ngspice at ss, because its model bin gives a negative channel-length modulation parameter (Pclm). The keepers are 0.5/20 um.

Switches
--------

Offset from the plate switches' charge
  With 10/20 um transmission gates on int1's plate node, the channel charge released into int1's virtual ground shifted the output by -17.9 mV at tt, with vin at vsg and no mismatch. Both ends of those switches sit near vcm, so they are now 2/0.15 um NMOS switches (cell nswitch), and the same run reads +2.5 mV. int2's plate switches stay transmission gates, because int1 integrates away int2's errors at DC.

Body junctions forward-biased by a static clock
  The first tgate tied its wells to the driven terminal at all times. With the clock held and the outputs driven to a rail by leakage, the open gates' junctions conducted 612 uA from vsg at tt and clamped the outputs at 1.54 V. The same junctions, biased by 0.4 V at 0.3 V out, loaded the output at 125 C and cut the OTA's gain at 0.3 V out to 51.5 dB at ff_hot. The wells now follow the driven terminal only while the gate is on and sit at the rails while it is off, and the plate switches are NMOS with their bodies on vss. The static run now reads 1.7 nA at tt.

Power-down
----------

Outputs not parked with the bias stopped
  A first power-down cell, outside the drawn cells, clamped iref, vcg, vbn and vcasn to vss and vbp and vbt to vdd, and parked v1 and vout at vsg through 1/0.5 um switches. With every bias line off, nothing holds the first-stage output n1 low, so xm6 stayed on and pulled vout to about 60 mV against the parking switch (-644 mV held sample at tt). Clamping vcg and vbn high instead would hold n1 low through xm8 and xm9, but the bias cell's xrbn, xnbc and xnb would then conduct from the vbn clamp to vss. That variant was not simulated. Each OTA now has a small pull-down on n1, gated by pd, drawn in the OTA's layout, and the clamps and parking switches sit in the pdown cell. In power-down both outputs then sit within 4.3 mV of vsg at every corner with vin at vsg (wake bench, clean run of commit e9501e9).

Outputs parked off vsg with vin at an end
  The first wake bench held vin at vsg. With vin at 1.1 V the running clock still charges C1 and C3 from vin and the floating virtual ground, and C3 and C4 carry that charge into vout every period, a few microamperes on average. Through the 2/0.5 um parking switch, about 3 kOhm, vout sat 15.4 mV above vsg at ss_hot and 12.8 mV at ss_cold, over the park row's 10 mV. The parking switches are now 10/0.5 um, and the bench parks with vin at 1.1 and 0.3 V: 3.3 mV at ss_hot.

Outputs pulled to vss when power-down was entered from a running filter
  With vin at 1.1 V and the clock running, pd rising in the middle of p1 pulled vout and v1 to about 60 mV and drew 3.4 mA peak from vsg, at tt and ff_hot (pdentry bench on the schematic, 0.9 mA on average over 0.5 us). xcvbp lifted vbp, but xm10's gate vbpf sits behind xrf, an NMOS whose gate is on vdd and which cannot pass vdd, so xm10 kept sourcing into n1 for microseconds against xpd's 1/0.5 um. xm6 turned fully on and joined vsg to vss through the parking switches. Each OTA now has xpdf, which lifts vbpf itself, and a 4/0.15 um xpd, which sinks xm10's current until it stops.

Outputs left the range while the bias stopped
  Four orders of the clamps were tried at tt, ss_cold and ff_hot with vin at 1.08 V, before the final one. Parking after a delay of 25 to 190 ns left both outputs free while the OTAs ran down: v1 fell to 0.03 to 0.25 V, because whenever n1 fell, na followed it through xm8 and xm9's current pulled the output down through Cc. Pulling n1 low at once with xm7 still running lifted vout to 1.74 V. Everything at once with the parking switches closed at once lifted vout to 1.43 V at ss_cold, until xcvbp was widened to 40/0.5 um so that xm7 lets go within about 20 ns. Lifting vbp over about 10 ns instead, through a slow gate drive on xcvbp, left xm7 pushing after xm6 had let go, and vout reached 1.15 V at ss_hot. The parking switches now close at once, while xm7 and the buffer still run down, so that their current exceeds what a dying xm7 pushes or xm9 drags through Cc. The other clamps and both xpd follow about 2 ns later: with xm6 let go at once, xm7 lifted vout 45 mV in p2, and with the first stages stopped at once, xm6 pulled v1 80 mV down.

Parking switches kicked the output as they closed
  The 10/0.5 um parking switches' channel, formed as pd rose, took its charge from the outputs and lifted vout by about 20 mV in p2, where its node is light. They are now 4/0.15 um, with the same on-resistance and a ninth of the gate area.

Outputs driven to vss when power-down was released
  After pd fell, both outputs went to about 0 V and vg2 to -0.45 V for about 30 ns at ff_hot, near the plate switches' junction conduction at 125 C. The first stages woke within a few hundred nanoseconds, long before vbp had come down from vdd through its 32 pF, and xm6 pulled both outputs down. Holding n1 low and the outputs parked until a unit of xm7 conducted a fifth of its current did not help: vg1 sat at 0.59 V in power-down, wherever the running clock had left its charge, and the OTAs woke with their buffers weak. The virtual grounds are now held at vcm in power-down, and a detector in pdown holds n1 low and the outputs parked until one xm7 finger carries three quarters of its settled current, against three quarters of the reference diode.

Wake held back for ever at ff_cold
  The first detector of a settled vbp compared four fingers of xm7 against a 0.42/8 um NMOS with its gate on vdd. At ff_cold that NMOS sank about 15 uA, more than the fingers gave, so ready sat at 0.76 V and hold never fell: each OTA kept n1 low while xm7 ran, and both outputs sat near 1.8 V against the parking switches, with pd low (pdentry bench on the schematic). The detector now compares one finger of xm7 with three quarters of the reference diode, a ratio that holds at every corner, and pd clears it in power-down, where iref is off.

Output pulled below the range when xm7's gate was lifted first
  The class-AB OTA's first power-down device on g7, a 4/0.15 um PMOS, took its gate from pddb, about a nanosecond before holdn1 pulls n1 low. xm7 let go while xm6 still pulled, and with the drawn cells extracted the output near 0.32 V fell to 0.279 V (5 ns mean) at ss_cold, under the entry_low row's 0.3 V. A weaker lift on pddb (1/0.5 or 0.42/1 um) left xm7 on while n1 fell and drew g7 down through xcb, and vout rose to 1.65 to 1.71 V. An inverter on holdn1 inside each OTA then drove the lift. Drawn, it read 0.260 V at ss_cold: holdn1, now loaded with about 70 fF by the drawn pdown, both OTAs' trunks and the estimated wire, ramped for 17 ns through its 0.42/1 um driver, and the inverter lifted g7 a few nanoseconds before xpd had pulled n1 down. The driver is now three times as wide, and the inverter's NMOS twice its PMOS, so that pdg falls as xpd begins to conduct. A driver three times as wide alone left vout at 1.103 V when parked from the top of the range at ss_cold, and a long inverter (0.42/1 and 0.84/1 um) at 1.41 V.

Layout
------

Extraction cell by cell
  The first extraction script read the drawn OTA cell by cell, each generated device in a subcell of its own. The fingers' drain and source areas then no longer matched the layout: n1 carried 2.8 times its drawn junction area to vdd, the input pair's two drains differed by a factor of three, and the phase margins read 0.7 to 1.1 degrees lower than on signoff's own extraction at tt. The script now flattens the cell before it extracts, and every node's junction area and perimeter equal those of signoff's extraction; so do the figures of ota_ac, loop_out, loop_in, noise and settle at tt.

Metal3 too near the MIM plates
  The first capacitor arrays left 2.6 um between rows of units, with the bottom-plate wires, the top-plate straps and a via stack beside the plates. DRC found 250 faults of capm.11 (metal3 1.34 um from a MIM plate's edge) and capm.2b_a (1.2 um from another capacitor's bottom plate). The rows are now 4.0 um apart, with the wires 1.25 um from the plates, the straps 1.5 um from the north row and the vss stack in the middle of the gap between the arrays.

Floating substrate under the arrays
  With no tap, Magic left the arrays' substrate on a node of its own, joined to the circuit only through capacitance, which would float in simulation. A tap ring on vss now surrounds each array.

Switch resistance moved by the finger width
  The first drawn tgate had 2.5 um fingers in both signal devices, and its extraction read 1053 Ohm at ss_cold against 985 Ohm on the schematic, over the 1 kOhm limit. The same fingers written into the schematic read 1053.5 Ohm, so the layout was not the cause: the kit's models are binned by finger width. The signal NMOS now has 5 um fingers and the PMOS 2 um fingers, at the same total widths, and the extraction reads 937 Ohm.

N-wells of one net too close
  xpdf's block first sat straight above the load block, both n-wells on vdd and 0.7 um apart, which broke nwell.2a. The column's spacing is kept only between wells of different nets. xpdf now sits above xrf, whose block has no well.

Merge refused a cell without transistors
  layout/merge.py stopped on a cell with no transistor, so the capacitor arrays could not be merged. It now refuses only a cell with no device at all.

Port labels shorted through metal2
  The first pdown script labelled its port trunks on metal1 where a metal2 ring tie crossed them. Magic attaches such a label to the metal2, and LVS found every port joined to vss or vdd. The trunks now run 0.7 um past the rings and carry their labels there.

Hold driver's inner supply strips left open
  pdown's holdn1 driver drawn as three and then four 0.42 um fingers left its inner vss and vdd strips unconnected, because fingers under 1 um take one bar only and the script ties supply strips to the ring at a row's ends alone. LVS found the extra devices. The driver is one 1.26/1 um NMOS and one 2.52/1 um PMOS finger.

N-wells of one net stacked too close
  The redrawn OTA stacked two blocks whose n-wells are both on vdd 0.7 um apart, under the 1.27 um n-well spacing, because stack_column added its spacing only between wells on different nets. It now spaces every pair of neighbouring wells.

Two bars refused on 0.84 um fingers
  draw_row's bar check refused two bars on a 0.84 um finger, because of a rounding of its width (0.5599 against 0.56 um). pdown draws its 0.84 um PMOS delay devices one to a row instead.

P-well ring drawn as an n+ tap
  tgate's script drew the tap ring of its p-well before the ring of the deep n-well around it, whose n-well covers the whole deep n-well until its inner part is erased. Magic turns psd into nsd where n-well is painted over it, and the ring stayed n+ after the erase: an n+ diffusion in the p-well, a diode in place of a well contact, which KLayout read as 8 faults of psd.5a (psdm 5 nm past the tap). Magic's extraction joined the ring to the p-well as a contact, so LVS and the simulated netlist did not show it, and signoff's KLayout deck has no psd.5a rule. The ring is now drawn after the erase, and the merged extraction is unchanged. `layout/implants.drc`, run by `make layout` on every cell, now checks implant enclosure and each tap's implant against its well.

Benches
-------

Crossings configuration left behind
  When the margins bench moved to the extracted bias cell, the crossings configuration still listed the OTA alone for it, so its margins runs had no bias subcircuit and failed at every crossing, and its powerup bench still read the samples at 95 % of trkb's rise rather than at the bottom-plate edge. Neither runs in CI, so it showed only when the crossings report was rerun. Both now match the sign-off configuration.

ADC reset overlapping the sample
  The first ADC model drove its reset gate with trkb, so the reset began while the sampling gate was still closing. The sample lost 12 % of its signal and the passband gain read -0.33 dB at tt. The reset now has its own timing well inside p2, and the passband reads +0.03 dB.

Transient run twice
  The first filter deck had a .tran line and a run command in its control block, so ngspice simulated twice and the second pass lost the power measure. The analyses now sit in the control block only.

Settling step short by 5 %
  With the arrays extracted, each unit of CB and C4 carries about 5 % more capacitance than a lone kit unit, from its own plate-to-plate fringe and wiring, so the settle bench's 11-unit step capacitor brought 0.47 V instead of 0.5 V and every corner failed the 2 % check. The step capacitor is now 12 units, with excursions of 0.987 and 0.946 V.

Supply rejection read through the solver's scatter
  At ngspice's default tolerance the held samples scattered by about 100 uV rms from one period to the next, as much as the tones that 10 mV on vdd puts on them, and the rejection read up to 12 dB off at tt. With no ripple the scatter was 2.6 uV, because every period repeats the same time steps. With reltol=1e-4 it is 7 uV, and the figures agree with reltol=1e-5 within 0.25 dB, for about 2.7 times the CPU.

Static error taken from the incremental gain
  The model took the OTA's input error as y/A(y), with A the incremental gain of a small-signal run at each output level. The error that holds the output at vsg + y is the integral of dy/A from vsg, and y/A(y) was 1.9 to 2.2 times too large at 0.3 V out. The model read -71.3 dB of THD at tt and -63.7 dB at ff_hot against -83.4 dB on transistors at tt. It now integrates 1/A over its gain table, exactly on each interval where the table is linear.

Settling step lost before p1
  The first settle bench injected its charge 0.5 ns after the clock edge, before p1 had closed its switches. With CB alone as feedback the output swung to 1.37 V, and the step that was left was 0.35 V. The charge now follows the p1 edge, as C2's and C4's charge does.

Settling read through the edge's feedthrough
  The window first ended at the middle of p1e's falling edge. The opening switches kick vout by about 10 mV before that point, so every run read the whole phase (47 ns). The window now ends 0.5 ns before the edge, and tt reads 19 ns.

Settling step from an ideal charge
  The settle bench drew a fixed charge through 50 fF from a behavioural source while the plate gates were open, so vg2 swung to +4.8 and -0.9 V and the step was 0.44 to 0.57 V over the corners. The step now comes through a kit capacitor and the network's switches from bench sources, and each step must be 0.5 V within 2 %. A 16-unit capacitor with its source below vsg loaded vg2 with 1.6 pF. Two sources above vsg, one for each phase, need only 11 units.

Offset read before the filter settled
  The offset bench read its sample after 50 cycles. With vbn still drifting, the reading at ss_cold moved from -17.7 mV at 15 cycles to -2.2 mV at 50, against about -0.3 mV settled. With vbn repaired the reading is within 0.05 mV of its final value after 35 cycles, and the bench now runs 35.

Held sample read while the ADC's signal switch opened
  The offset bench read the held sample where the ADC's delayed trk copy rose, 0.6 to 0.9 ns after trk fell, while the signal switch was opening: one mismatch sample read +1.9 mV against +3.25 mV 5 ns later. It was first moved to 5 ns after the edge, as the filter bench read. A THD run on transistors then showed that reading to be wrong as well. Once the bottom plate floats, the signal switch's charge moves v(top) - v(bottom) through the bottom node's parasitic capacitance, although the bottom node's charge, which the ADC converts, does not change. The held sample of a 0.8 Vpp, 200 kHz tone read -58.7 dB of THD 5 ns after the edge and -82.6 dB at it, and the floating bottom node read -82.1 dB once the top plate was returned to vsg, as a conversion does. Every bench now reads at the middle of trk's fall, and the offset bench runs 25 cycles, which bring the reading within 0.05 mV of a 60-cycle run at tt.

Tail read through the servo's drift
  The lone OTA that shows the output stage's slow tail in the settling bench first set its DC level with 1 GOhm across its 2.2 pF feedback capacitor. After the 0.5 V step that resistor carried 0.5 nA, and the held output fell by 0.23 mV a microsecond, a straight line that read as a 0.17 % tail at ss_hot. With 1 TOhm the held output moves by 0.07 mV over 34 cycles, 0.013 %.

Planted fault no longer caught by the thd row
  With the class-AB output stage the planted xm6_two_fingers fault (xm6 at two fingers in place of four) reads -67.2 dB of model THD at ff_hot and -67.9 dB at ss_hot, inside the -60 dB limit, where the class-A stage read -59.4 dB. The faults check therefore no longer sees the thd row fail. The fault stays in with the thd row as its check and stands in signoff/pending as a listed miss. The saturation row catches the same patch (26 mV at ss_hot against 50 mV) in a run outside CI.
