digbiquad tones: the transistor record of the model bench, four summed coherent tones
.param vdd=1.8 fclk=10e6 vsg=0.70 vcm=0.40 cload=2e-12
.param amp=40m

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

* 200 kHz and 0.8 to 1.2 MHz, all whole multiples of 200 kHz, so 50 samples hold whole periods
vt0 n0 vsgs sin(0 {amp} 200k)
vt1 n1 n0 sin(0 {amp} 800k)
vt2 n2 n1 sin(0 {amp} 1000k)
vt3 vins n2 sin(0 {amp} 1200k)
rin vins vin 100

xdut vdd 0 clk 0 iref vsg vcm vin vout trk trkb digbiquad
xadc vdd 0 vout vsg trk trkb top bottom adc

* 30 cycles from the operating point, as in the filter bench, then 50 samples
.options klu
.control
set wr_singlescale
set wr_vecnames
save v(vins) v(vsgs) v(top) v(bottom) v(trk) v(xdut.p1) v(xdut.p2) v(xdut.p2e)
tran 16n 8.1u 0 16n
let input = v(vins) - v(vsgs)
let output = v(top) - v(bottom)
let strobe = v(trk)
* the phases, for the time each integrator has to settle
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let p2e = v(xdut.p2e)
wrdata tones.txt input output strobe p1 p2 p2e
.endc
.end
