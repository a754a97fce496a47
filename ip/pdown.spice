.subckt pdown vdd vss pd pddb holdn1 iref vbt vbp vbn vcasn vcg v1 vout vsg vg1 vg2 vcm
* pd high stops the bias, parks both outputs at vsg and holds both virtual grounds at vcm. xcvbp
* lifts vbp and the switches close at once, while the otas still run: the switches then pull harder
* than xm7 pushes, or xm9 drags the output through cc, so both outputs move only toward vsg. about
* 2 ns later the rest of the bias stops, and each ota lifts its vbpf and xm7's gate on pddb and holds
* its n1 low on holdn1. parked after a delay, the outputs left the range; with n1 pulled
* at once, xm7 lifted vout 45 mv; with the first stages stopped at once, xm6 pulled v1 80 mv down.
* hold stays high after pd falls until vbp has come down far enough for the otas to run: released
* with the bias, the first stages woke long before vbp, and xm6 pulled both outputs to vss.
xinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives xcvbp and the hold gate
xinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x nmos

* the rest of the bias follows about 2 ns later, with xpd
xpdd1n pddb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, about 1 ns into xcvbt and both xpdf
xpdd1p pddb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long, about 1 ns
xpdd2n pdd pddb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, about 1 ns into four clamps
xpdd2p pdd pddb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long, about 1 ns

* bias clamps
* iref to vss, so the reference diode and its mirrors stop; a reference left running flows here
xciref iref pdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds iref near 26 mv at 10 ua, tt
xcvbp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 2 ma into vbp's 7 pf decoupling, so the line is up within 10 ns
xcvbt vbt pddb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stops the tail
xcvbn vbn pdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stops xm9
xcvcg vcg pdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stops the current buffer
xcvcas vcasn pdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stops the cascodes

* hold = pd or not ready. ready rises once a unit of the vbp family carries three quarters of its
* current: released at a fifth, the otas woke with their buffers weak and drove both outputs to vss
xrdyp ready vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one finger of xm10, 10 ua when the bias has settled
xrdyn ready iref vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/4 of the reference diode, 7.5 ua
xrdyr ready pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clears ready in power-down, where iref is off
xholdna hold pdb holdm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand of pdb and ready
xholdnb holdm ready vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in series with xholdna
xholdpa hold pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts hold at once when pd rises
xholdpb hold ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xholdpa
xslow1n holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, about 1 ns
xslow1p holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long, about 1 ns
xslow2n holdn1 holdb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=1 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ three times xslow1n; at its width holdn1 ramped for 17 ns at ss_cold, and xm6 and xm7 let go apart
xslow2p holdn1 holdb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=1 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ matches xslow2n

* output parking
xpk1 v1 hold vsg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.5 kohm at tt; short, because a 10/0.5 um channel kicked vout 20 mv up as it formed
xpk2 vout hold vsg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xpk1

* virtual grounds held at vcm, so that each integrator wakes with no charge on its feedback
* capacitor: woken from whatever charge the running clock had left there, the otas drove both
* outputs to vss and pulled vg2 to -0.35 v
xvg1 vg1 hold vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, for the junction on vg1; a few nanoamperes of leakage at ff_hot
xvg2 vg2 hold vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xvg1
.ends pdown
