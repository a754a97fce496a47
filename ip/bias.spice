.subckt bias vdd vss iref vbt vbp vbn vcasn vcg

* reference diode and its mirrors
xnref iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long unit for mirror accuracy
xnp vbp iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ four units, 40 ua into the vbp diode
xnt vbt iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 10 ua through the tail replica

* vbp diode and its sources
xpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 40 ua in four 8/4 um fingers, the finger of xm7 and xm10, so they share a model bin
xpn vbnd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ four fingers, 40 ua
xpcg vcgd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one finger, 10 ua
xpcas vcasn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one finger, 10 ua

* tail replica
* the replica input device has its gate on vss and a strong overdrive, so its source sits near the
* tail drain of the ota (0.40 v plus the pair's source-gate voltage) without a vcm port.
xp5r xr vbt vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ xm5 is 56 of these
xpxr vbt vss xr xr sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ narrow, about 0.4 v overdrive

* vbn diode, cascoded to the drain level of xm9
xnbc vbnd vcgd nbm vss sky130_fd_pr__nfet_01v8 w=55 l=0.15 nf=11 ad=8.7 as=8.7 pd=63.48 ps=63.48 $ 40 ua in 55 um, near xm8's 0.67 ua/um, so nbm sits at xm9's drain level
xnb nbm vbnd vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ four units of xm9

* vcg stack
xncg vcgd vcgd cgm vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 10 ua in 15 um, near xm8's 0.67 ua/um
xncgb cgm vcgd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode, sets the drain voltage of xm9 near 0.4 v

* vcasn stack
xncas vcasn vcasn casm vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ near the current density of xm3c
xncasb casm vcasn vss vss sky130_fd_pr__nfet_01v8 w=1 l=3.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode, holds the drain of xm3 90 mv or more over saturation

* line filters
* the filter devices carry no dc current, so each line sits at its diode. each line must settle
* within a few microseconds: a slower one keeps the kick it takes while the integrators start up, and
* shifts the ota's currents, and so its offset, for many microseconds. vbp has no resistor, because
* xm7's gate-drain capacitance couples the output into that line, and at 1.1 v out and 125 c the
* coupling reached xm10 as positive feedback near 30 khz. xm10 has a filter of its own in the ota.
xrbn vbnd vdd vbn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode resistor; low vt, because vbn sits near 0.86 v and a standard device was near subthreshold at ss, -40 c
xrcg vcgd vcg vss sky130_fd_pr__res_high_po w=0.35 l=30 $ poly, 31 kohm at tt. at vcg's 1.1 v a mos with its gate on a rail is in subthreshold and held the line low for up to a millisecond after power-up
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pf decoupling, bottom plate on the supply the line is referred to
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pf, kt/c of the line reaches the ota through gm9
xccg vcg vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pf
xcbt vbt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf, against the replica's noise in the tail

.ends bias
