.subckt ota vdd vss inp inn out vbt vbp vbn vcasn vcg

* input pair and tail
xm5 tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ saturation voltage near 0.1 v at 80 ua
xm1 d1 inn tail tail sky130_fd_pr__pfet_01v8 w=120 l=0.25 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ 30 um2 for offset, weak inversion
xm2 n1 inp tail tail sky130_fd_pr__pfet_01v8 w=120 l=0.25 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ matches xm1

* mirror load with cascodes
xm3c d1 vcasn s3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ keeps xm3 drain at the bias replica level
xm4c n1 vcasn s4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches xm3c, raises first-stage gain
xm3 s3 d1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ long for low gm against offset
xm4 s4 d1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xm3

* current buffer for the compensation
xm8 n1 vcg na vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ weak inversion at 80 ua, gm twice the pair's
xm9 na vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 8 units of the vbn diode
xm10 n1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 4 units of the vbp diode, equals xm9
xcc na out sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ sets the unity-gain frequency with the pair's gm

* output stage
xm6 out n1 vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ saturation voltage under 0.12 v at 125 c
xm7 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.28 $ 15 units of the vbp diode, sources 300 ua

* estimated wire loads
cw_tail tail vss 5f
cw_n1 n1 vss 5f
cw_na na vss 5f
cw_out out vss 10f
.ends ota
