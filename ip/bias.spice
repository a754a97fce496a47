.subckt bias vdd vss iref vbt vbp vbn vcasn vcg

* reference diode and its mirrors
xnref iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long unit for mirror accuracy
xnp vbp iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two units, 20 ua into the vbp diode
xnt vbt iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 10 ua through the tail replica

* vbp diode and its sources
xpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ four 4 um units of 5 ua, the unit of xm7 and xm10
xpn vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two units, 10 ua
xpcg vcg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two units, 10 ua
xpcas vcasn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two units, 10 ua

* tail replica
* the replica input device has its gate on vss and a strong overdrive, so its source sits near the
* tail drain of the ota (0.40 v plus the pair's source-gate voltage) without a vcm port.
xp5r xr vbt vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ xm5 is 10.5 of these
xpxr vbt vss xr xr sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ narrow, about 0.4 v overdrive

* vbn diode, cascoded to the drain level of xm9
xnbc vbn vcg nbm vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger of xm8 at its current density
xnb nbm vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit of xm9

* vcg stack
xncg vcg vcg cgm vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger of xm8 at its current density
xncgb cgm vcg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode, sets the drain voltage of xm9 near 0.25 v

* vcasn stack
xncas vcasn vcasn casm vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ near the current density of xm3c
xncasb casm vcasn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode, sets the drain voltage of xm3 near 0.3 v

* estimated wire loads
cw_vbt vbt vss 20f
cw_vbp vbp vss 20f
cw_vbn vbn vss 20f
cw_vcasn vcasn vss 20f
cw_vcg vcg vss 20f
.ends bias
