digbiquad filter: harmonic distortion of a 0.8 Vpp output at 200 kHz
.param vdd=1.8 fclk=10e6 vsg=0.70 vcm=0.40 cload=2e-12
.param amp=0.4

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

* 200 kHz, exactly 50 clock periods
vsig vins vsgs sin(0 {amp} 200k)
rin vins vin 100

xdut vdd 0 clk 0 iref vsg vcm vin vout trk trkb digbiquad
xadc vdd 0 vout vsg trk trkb top bottom adc

* 30 cycles of start-up, then 500 samples, 10 periods of the tone.
* gear integration: with a 4 ns or 1 ns step limit the held sample's thd agrees within 0.1 db,
* and at reltol=1e-4 gear and trapezoidal read 0.9 db lower. trapezoidal integration at the
* default reltol rang on the switch edges and scattered the figure over 6 db.
.options method=gear klu
.control
set wr_singlescale
set wr_vecnames
save v(top) v(bottom) v(vout) v(vsgs) v(trk)
tran 4n 53.1u 0 4n
let output = v(top) - v(bottom)
let vout = v(vout) - v(vsgs)
let strobe = v(trk)
wrdata thd.txt output vout strobe
.endc
.end
