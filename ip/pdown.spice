.subckt pdown vdd vss pd iref vbt vbp vbn vcasn vcg v1 vout vsg
* pd high stops the bias and parks both outputs at vsg. each ota holds its own n1 low.
xinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives two small gates
xinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x nmos for equal edges

* bias clamps
* iref to vss, so the reference diode and its mirrors stop; a reference left running flows here
xciref iref pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds iref near 26 mv at 10 ua, tt
xcvbp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vbp to vdd stops xm7, xm10 and the bias mirrors
xcvbt vbt pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stops the tail
xcvbn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stops xm9
xcvcg vcg pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stops the current buffer
xcvcas vcasn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stops the cascodes

* output parking
* both outputs stay within 0.3 to 1.1 v while the switch is off, so its body on vss never conducts
* with vin away from vsg the running clock still moves c3's and c4's charge into vout, a few
* microamperes on average, so the switches are wide
xpk1 v1 pd vsg vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=10.58 ps=10.58 $ about 0.6 kohm at tt; 2 um left vout 15 mv off vsg at ss_hot
xpk2 vout pd vsg vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=10.58 ps=10.58 $ matches xpk1

* estimated wire loads
cwpd pd vss 10f
cwpdb pdb vss 5f
.ends pdown
