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
