.subckt nswitch vss a b en
* both ends sit near vcm, so the nmos alone conducts and its body stays on vss
xn a en b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 1 kohm at 0.4 v at every corner, about 2 fc of channel charge
.ends nswitch
