digbiquad powerup: start-up from ramped supply and references, vin at the signal ground
.param vdd=1.8 fclk=10e6 vsg=0.70 vcm=0.40 cload=2e-12
.param ramp=1u

.include ../ip/digbiquad.spice
.include adc.spice

* supply and references, ramped from zero
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vsgsrc vsgs 0 pwl(0 0 {ramp} {vsg})
rsg vsgs vsg 100
vcmsrc vcms 0 pwl(0 0 {ramp} {vcm})
rcm vcms vcm 100
iiref vdd iref pwl(0 0 {ramp} 10u)
riref vdd iref 1meg

* clock from t=0, its driver on the same ramped supply
vclk clkunit 0 pulse(0 1 0 0.2n 0.2n {0.5/fclk-0.2n} {1/fclk})
bclk clks 0 v = v(vdd) * v(clkunit)
rclk clks clk 50

* input at the signal ground
rin vsgs vin 100

xdut vdd 0 clk 0 iref vsg vcm vin vout trk trkb digbiquad
xadc vdd 0 vout vsg trk trkb top bottom adc

.options klu
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(top) v(bottom) v(trkb)
* a 2 ns step gives the start-up time of a 0.5 ns step at tt, with a quarter less cpu
tran 2n 10u 0 2n uic
let held = v(top) - v(bottom)
let strobe = v(trkb)
let supply = v(vdd)
wrdata powerup.txt held strobe supply
.endc
.end
