* input of a charge-redistribution ADC: a bottom-plate sampler.
* in p1 the array's top plate tracks vout and its bottom plate sits at vsg. trk's fall opens the
* bottom-plate switch first, which fixes the bottom node's charge, and that charge is what the
* ADC converts. the signal switch opens on a delayed copy of trk; its channel and well charge go
* to the top plate and reach v(top) - v(bottom) through the bottom node's parasitic capacitance,
* but not the bottom node's charge. so the held sample is v(top) - v(bottom) at the bottom-plate
* edge, the middle of trk's fall. both plates are reset to vsg in p2 as after a conversion, on
* timing of their own well clear of trk.
* requirement on the ADC: the bottom-plate switch opens before the signal switch, and the ADC
* converts the bottom node's charge.
.subckt adc vdd vss vout vsg trk trkb top bottom
xbot vdd vss vsg bottom trk trkb tgate
xtrack0 vdd vss vout top trkd trkdb tgate
xtrack1 vdd vss vout top trkd trkdb tgate
xresett vdd vss vsg top rst rstb tgate
xresetb vdd vss vsg bottom rst rstb tgate
csample top bottom {cload}

* the adc's own delay of trk, about 0.5 ns at tt
xi1 trkbd trk vdd vss adcinv
xi2 trkd trkbd vdd vss adcinv
xi3 trkdb trkd vdd vss adcinv
cd1 trkbd vss 20f
cd2 trkd vss 20f
cd3 trkdb vss 20f

vrst rst vss pulse(0 {vdd} {0.5/fclk+10n} 0.2n 0.2n {0.5/fclk-20n} {1/fclk})
vrstb rstb vss pulse({vdd} 0 {0.5/fclk+10n} 0.2n 0.2n {0.5/fclk-20n} {1/fclk})
.ends adc

.subckt adcinv y a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends adcinv
