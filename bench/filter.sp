digbiquad filter: summed coherent tones at 10 MHz clock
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

* 100 kHz and 0.85 to 1.15 MHz, all whole multiples of 50 kHz
vt0 n0 vsgs sin(0 {amp} 100k)
vt1 n1 n0 sin(0 {amp} 850k)
vt2 n2 n1 sin(0 {amp} 900k)
vt3 n3 n2 sin(0 {amp} 950k)
vt4 n4 n3 sin(0 {amp} 1000k)
vt5 n5 n4 sin(0 {amp} 1050k)
vt6 n6 n5 sin(0 {amp} 1100k)
vt7 vins n6 sin(0 {amp} 1150k)
rin vins vin 100

xdut vdd 0 clk iref vsg vcm vin vout trk trkb digbiquad
xadc vdd 0 vout vsg trk trkb smp adc

* 60 cycles for the filtered bias lines to settle after start-up, then 200 samples
.control
set wr_singlescale
set wr_vecnames
save v(vins) v(vsgs) v(smp) v(trk) v(vdd) i(vdd)
tran 0.2n 26.1u 0 0.2n
meas tran ivdd avg i(vdd) from=6u to=26u
meas tran vsupply avg v(vdd) from=6u to=26u
let power_mw = -ivdd*vsupply*1e3
print power_mw
let input = v(vins) - v(vsgs)
let output = v(smp) - v(vsgs)
let strobe = v(trk)
wrdata filter.txt input output strobe
.endc
.end
