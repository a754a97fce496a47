digbiquad offset: vin at the signal ground, one mismatch sample a run, 25 cycles
.param vdd=1.8 fclk=10e6 vsg=0.70 vcm=0.40 cload=2e-12

.include ../ip/digbiquad.spice
.include adc.spice

* supply and references
vdd vdd 0 {vdd}
vsgsrc vsgs 0 {vsg}
rsg vsgs vsg 100
vcmsrc vcms 0 {vcm}
rcm vcms vcm 100
iiref vdd iref 10u
riref vdd iref 1meg

* clock
vclk clks 0 pulse(0 {vdd} 0 0.2n 0.2n {0.5/fclk-0.2n} {1/fclk})
rclk clks clk 50

* input held at the signal ground through its source impedance
rin vsgs vin 100

xdut vdd 0 clk 0 iref vsg vcm vin vout trk trkb digbiquad
xadc vdd 0 vout vsg trk trkb top bottom adc

* 25 cycles from the operating point: the held sample is then within 0.05 mv of a 60-cycle run at tt
.options klu
.control
save v(top) v(bottom) v(trk) v(vdd)
tran 1n 2.5u 0 1n
* the held sample at the bottom-plate edge, the middle of trk's last fall
let vhalf = v(vdd)[0] / 2
meas tran tfall when v(trk)=$&vhalf fall=last
let sample = v(top) - v(bottom)
meas tran held find sample at=$&tfall
let offset_mv = held * 1e3
print offset_mv
.endc
.end
