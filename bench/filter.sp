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

* 100 kHz and 0.9 to 1.1 MHz, all whole multiples of 100 kHz
vt0 n0 vsgs sin(0 {amp} 100k)
vt1 n1 n0 sin(0 {amp} 900k)
vt2 n2 n1 sin(0 {amp} 1000k)
vt3 vins n2 sin(0 {amp} 1100k)
rin vins vin 100

xdut vdd 0 clk 0 iref vsg vcm vin vout trk trkb digbiquad
xadc vdd 0 vout vsg trk trkb top bottom adc

* 30 cycles of start-up from the operating point, then 100 samples. the figures move by under
* 0.005 db and 0.001 mhz against 90 cycles at tt, ss_cold, ss_hot and ff_hot.
* the 16 ns step limit binds only in the quiet part of each phase. at tt, ss_hot and ff_cold, limits
* of 1 to 50 ns give figures within a tenth of their margin of a run at reltol=1e-4.
.options klu
.control
set wr_singlescale
set wr_vecnames
save v(vins) v(vsgs) v(top) v(bottom) v(trk) v(vdd) i(vdd)
tran 16n 13.1u 0 16n
meas tran ivdd avg i(vdd) from=3u to=13u
meas tran vsupply avg v(vdd) from=3u to=13u
let power_mw = -ivdd*vsupply*1e3
print power_mw
let input = v(vins) - v(vsgs)
let output = v(top) - v(bottom)
let strobe = v(trk)
wrdata filter.txt input output strobe
.endc
.end
