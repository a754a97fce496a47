.subckt ota vdd vss inp inn out vbt vbp vbn vcasn vcg

* input pair and tail
xm5 tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=210 l=0.5 nf=21 ad=31.9 as=31.9 pd=226.38 ps=226.38 $ 105 ua, saturation voltage 0.1 v at 27 c
xm1 d1 inn tail tail sky130_fd_pr__pfet_01v8 w=120 l=0.25 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ 30 um2 for offset, short for headroom, weak inversion
xm2 n1 inp tail tail sky130_fd_pr__pfet_01v8 w=120 l=0.25 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ matches xm1

* mirror load with cascodes
xm3c d1 vcasn s3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ drain of xm3 held about 0.3 v by the vcasn stack
xm4c n1 vcasn s4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches xm3c, raises first-stage gain
xm3 s3 d1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.75 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ gate voltage near that of xm6, so the pair drains sit level
xm4 s4 d1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.75 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xm3

* current buffer for the compensation
xm8 n1 vcg na vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ 120 ua in weak inversion, gm over 2.6 times the pair's
xm9 na vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ 12 units of the vbn diode, 120 ua
xm10 n1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54 $ 24 units of the vbp diode, equals xm9
xcc na out sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ 0.9 pf, unity-gain frequency with the p1 load

* output stage
xm6 out n1 vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.4 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ saturation voltage under 0.12 v at 125 c and 0.3 v out
xm7 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=1 nf=60 ad=34.8 as=35.96 pd=257.4 ps=265.98 $ 60 units of the vbp diode, 300 ua to source the load

* estimated wire loads
cw_tail tail vss 5f
cw_d1 d1 vss 5f
cw_n1 n1 vss 10f
cw_na na vss 5f
cw_out out vss 15f
.ends ota
