.subckt ota vdd vss inp inn out vbt vbp vbn vcasn vcg pd pdb sample share

* input pair and tail
xm5 tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=560 l=0.5 nf=28 ad=81.2 as=87 pd=568.12 ps=608.7 $ 56 tail replicas, 560 ua, so gm1 outweighs the buffer's and mirror's noise
xm1 d1 inn tail tail sky130_fd_pr__pfet_01v8 w=360 l=0.35 nf=18 ad=52.2 as=58 pd=365.22 ps=405.8 $ wide, weak inversion, 0.35 um for output resistance at 125 c
xm2 n1 inp tail tail sky130_fd_pr__pfet_01v8 w=360 l=0.35 nf=18 ad=52.2 as=58 pd=365.22 ps=405.8 $ matches xm1

* mirror load with cascodes
xm3c d1 vcasn s3 vss sky130_fd_pr__nfet_01v8 w=84 l=0.5 nf=7 ad=13.92 as=13.92 pd=98.32 ps=98.32 $ wide for a low saturation voltage, drain of xm3 held near 0.35 v
xm4c n1 vcasn s4 vss sky130_fd_pr__nfet_01v8 w=84 l=0.5 nf=7 ad=13.92 as=13.92 pd=98.32 ps=98.32 $ matches xm3c, raises first-stage gain
xm3 s3 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=42 l=2 nf=7 ad=6.96 as=6.96 pd=50.32 ps=50.32 $ long, 0.25 to 0.34 v overdrive for low gm; low vt puts d1 near n1
xm4 s4 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=42 l=2 nf=7 ad=6.96 as=6.96 pd=50.32 ps=50.32 $ matches xm3

* current buffer for the compensation
xm8 n1 vcg na vss sky130_fd_pr__nfet_01v8 w=420 l=0.15 nf=21 ad=63.8 as=63.8 pd=446.38 ps=446.38 $ weak inversion, for a low impedance at na and a fast buffer
xm9 na vbn vss vss sky130_fd_pr__nfet_01v8 w=112 l=4 nf=28 ad=16.24 as=17.40 pd=120.12 ps=128.70 $ 28 units of the vbn diode, 280 ua, long for low gm and flicker; fewer slow the rising step
xm10 n1 vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=224 l=4 nf=28 ad=32.48 as=34.80 pd=232.12 ps=248.70 $ 28 fingers of the vbp diode's 8/4 um, equals xm9; 4 um for low gm
* xm10 takes vbp through its own rc filter. filtering the whole vbp line instead lets the output
* couple through xm7's gate-drain capacitance into xm10 and bends the loop phase near 200 khz.
xrf vbp vdd vbpf vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ triode resistor; 2 um gives the least noise at ff_hot, 243 uv against 248 uv at 0.5 and 20 um
xcf vbpf vdd sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pf, because the kt/c of this node reaches n1 through gm10
xcc na out sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pf, large for low kt/c noise, unity-gain frequency with gm1

* output stage, class ab
* xm7's gate g7 follows n1 through xcb, so xm7 sources several times its quiescent current while
* the output rises. xcs refreshes g7 from vbo each cycle as a switched-capacitor resistor of about
* 400 kohm, so g7 sits at vbo on average and the quiescent current is 30 units of the vbo diode.
xm6 out n1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ narrow, so n1 sits at d1's level and the pair's drains match
xm7 out g7 vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=30 ad=8.7 as=9.0 pd=65.8 ps=69.0 $ 30 units of the vbo diode, 300 ua; 1 um keeps its gate small against xcb
xcb n1 g7 sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pf, about twice xm7's gate and xcs together
xm11 vbo vbo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the unit of xm7
xm12 vbo vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit of xm9, 10 ua
xcbo vbo vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pf, takes xcs's charge each cycle
xss1 sr sample vbo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nmos, because vbo sits as low as 0.3 v at ss
xss2 sr share g7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xss1
* g7 and sr have no dc path through the switches, so a keeper across each gives them one
xrk1 g7 vdd sr vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ longest bin, 0.5 um wide because 0.42 has no valid model at ss; about 0.5 mohm each at ss_hot
xrk2 sr vdd vbo vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xrk1
xcs sr vdd sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pf, a sixth of xcb, so g7's level recovers with a time constant under a microsecond; drawn 25.3 x 4.8 um, the same area, to fit between xcb and the switches

* power-down
* xrf is an nmos and cannot pass vdd, so vbp at vdd left vbpf behind and xm10 sourcing into n1 for
* microseconds, which turned xm6 fully on; xpdf lifts vbpf itself, and xpd sinks xm10's current
* meanwhile
xpdf vbpf pdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts xcf's 4 pf by 1 v in about 20 ns
* g7 is lifted together with n1's pull-down. lifted on pdb, a nanosecond earlier, xm7 let go while
* xm6 still pulled, and an output near 0.32 v fell to 0.28 v at ss_cold
xpin pdg pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice xpip, so pdg falls early on holdn1's edge, as xpd begins to conduct
xpip pdg pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, see xpin
xpdg g7 pdg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts g7 against xcb's pull while n1 goes low
xpdo vbo pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vbo has no current in power-down
xpd n1 pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds n1 under 0.1 v against xm10's 280 ua, so xm6 lets go of out

.ends ota
