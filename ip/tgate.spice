.subckt tgate vdd vss a b en enb
* signal-side switch: two of these in parallel. its wells follow a, the driven terminal, while the
* gate is on, so the threshold does not rise with the signal, and go to the rails while it is off,
* so that no body junction is forward-biased when a and b differ, a static clock included.
xn a en b pw sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=2.9 pd=10.58 ps=20.58 $ p-well in deep n-well; the pair stays under 1 kohm at ss, -40 c
xp a enb b nw sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=2.9 as=5.8 pd=20.58 ps=40.58 $ 2x nmos for the weaker hole mobility

* p-well to a while on, to vss while off
xpwn pw en a pw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ well charge only, minimum size
xpwp pw enb a nw sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ carries the top of the swing
xpwoff pw enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ in the substrate, so its drain never forward-biases

* n-well to a while on, to vdd while off
xnwp nw enb a nw sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ well charge only, minimum size
xnwn nw en a pw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ carries the bottom of the swing
xnwoff nw en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ in an n-well of its own at vdd

* estimated well junctions
* the p-well holds xn, xpwn, xnwn and a tap, about 2.9 x 5.7 um inside the deep n-well at vdd; the
* n-well holds xp, xpwp, xnwp and a tap, about 2.5 x 10.4 um in the substrate. 9 and 14 ff are the
* kit's pw2dn and ps2nw junctions at 0.7 v, tt, as fixed loads: a kit diode inside a subcircuit
* does not netlist here.
cjpw pw vdd 9f
cjnw nw vss 14f

* estimated wire loads
cwa a vss 3f
cwb b vss 3f
cwen en vss 2f
cwenb enb vss 2f
cwpw pw vss 1f
cwnw nw vss 1f
.ends tgate
