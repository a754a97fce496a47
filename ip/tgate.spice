.subckt tgate vdd vss a b en enb
* signal-side switch: two of these in parallel. its wells follow a, the driven terminal, while the
* gate is on, so the threshold does not rise with the signal, and go to the rails while it is off,
* so that no body junction is forward-biased when a and b differ, a static clock included.
* the finger widths matter through the kit's size bins: with 2.5 um fingers in both devices the pair
* reads 1.05 kohm at ss, -40 c; 5 um fingers in xn and 2 um in xp give 0.94 kohm.
xn a en b pw sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 ad=1.55 as=0.825 pd=10.62 ps=5.33 $ p-well in deep n-well; the pair stays under 1 kohm at ss, -40 c
xp a enb b nw sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=10 ad=0.388 as=0.33 pd=2.788 ps=2.33 $ 2x nmos for the weaker hole mobility

* p-well to a while on, to vss while off
xpwn pw en a pw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ well charge only, minimum size
xpwp pw enb a nw sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ carries the top of the swing
xpwoff pw enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ in the substrate, so its drain never forward-biases

* n-well to a while on, to vdd while off
xnwp nw enb a nw sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ well charge only, minimum size
xnwn nw en a pw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ carries the bottom of the swing
xnwoff nw en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ in the deep n-well's vdd n-well, apart from the switched one

* magic extracts the wells as area capacitance only, 4.6 ff pw to vdd and 5.8 ff nw to vss, against
* the kit's junctions of about 18 and 16 ff for the drawn wells at mid-swing; the rest is not simulated.
.ends tgate
