.subckt ota vdd vss inp inn out vbt vbp vbn vcasn vcg pd pdb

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

* output stage
xm6 out n1 vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ narrow, so n1 sits at d1's level and the pair's drains match
xm7 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=4 nf=45 ad=53.36 as=53.36 pd=381.34 ps=381.34 $ 45 fingers of the vbp diode's 8/4 um, 450 ua, for the rising slew into cc and the load

* power-down
* xrf is an nmos and cannot pass vdd, so vbp at vdd left vbpf behind and xm10 sourcing into n1 for
* microseconds, which turned xm6 fully on; xpdf lifts vbpf itself, and xpd sinks xm10's current
* meanwhile
xpdf vbpf pdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts xcf's 4 pf by 1 v in about 20 ns
xpd n1 pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds n1 under 0.1 v against xm10's 280 ua, so xm6 lets go of out

.ends ota
