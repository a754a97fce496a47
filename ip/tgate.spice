.subckt tgate vdd vss a b en enb
* wells tied to a, the driven terminal, so the threshold does not rise with the signal.
* the nmos p-well sits in deep n-well. signal-side switches are two of these in parallel.
xn a en b a sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=2.9 pd=10.58 ps=20.58
* 10 um keeps the pair under 2 kohm at ss, -40 C
xp a enb b a sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=2.9 as=5.8 pd=20.58 ps=40.58
* 2x nmos for the weaker pmos mobility

* estimated wire loads
cwa a vss 3f
cwb b vss 3f
cwen en vss 2f
cwenb enb vss 2f
.ends tgate
