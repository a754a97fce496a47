digbiquad power-down entry: pd rises in p1 or in p2 while the filter runs near the top of its range
.param vdd=1.8 fclk=10e6 vsg=0.70 vcm=0.40 cload=2e-12
* entry in the middle of p1 (clk high) and the input level; the control block reads at fixed times
* for 10 mhz
.param entry={20.25/fclk} vinlevel=1.08

.include ../ip/digbiquad.spice
.include adc.spice

* supply and references
vdd vdd 0 {vdd}
vsgsrc vsgs 0 {vsg}
rsg vsgs vsg 100
vcmsrc vcms 0 {vcm}
rcm vcms vcm 100
* the reference and the adc on a supply of their own, so that i(vdd) is the ip's alone
vref vref 0 {vdd}
iiref vref iref 10u
riref vref iref 1meg

* clock: runs for 1 us after entry, then is held low for 0.4 us, then high
vclkrun clkrun 0 pulse(0 {vdd} 0 0.2n 0.2n {0.5/fclk-0.2n} {1/fclk})
bclk clkmux 0 v = time < {entry + 1u} ? v(clkrun) : (time < {entry + 1.4u} ? 0 : {vdd})
rclk clkmux clk 50

vpd pds 0 pwl(0 0 {entry} 0 {entry + 0.2n} {vdd})
rpd pds pd 50

* 20 mv inside the top of the range, so that v1 sits near 0.32 v and vout near 1.08 v, inside it
* by more than their offset; then 20 mv inside the bottom, where the two swap
vinsrc vins 0 {vinlevel}
rin vins vin 100

xdut vdd 0 clk pd iref vsg vcm vin vout trk trkb digbiquad
xadc vref 0 vout vsg trk trkb top bottom adc

.options klu
.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vdd) i(vsgsrc) v(vout) v(xdut.v1)
* entry at 2.025 us: the outputs and vsg over 0.5 us, power over the next 0.5 us, then the held clock
tran 1n 3.825u 0 1n
let out = v(vout)
let mid = v(xdut.v1)
wrdata entry_p1.txt out mid
meas tran sink max i(vsgsrc) from=2.025u to=2.525u
meas tran source min i(vsgsrc) from=2.025u to=2.525u
* a new run starts a new plot: the figure is carried over as a variable
let vsg_peak = max(sink, -source)
set vsg_p1 = $&vsg_peak
meas tran irun avg i(vdd) from=2.525u to=3.025u
meas tran ilow avg i(vdd) from=3.225u to=3.425u
meas tran ihigh avg i(vdd) from=3.625u to=3.825u
let pd_power_uw = -irun * v(vdd)[0] * 1e6
let pd_leak_low_ua = -ilow * 1e6
let pd_leak_high_ua = -ihigh * 1e6
let pd_leak_ua = max(pd_leak_low_ua, pd_leak_high_ua)
print pd_power_uw pd_leak_ua pd_leak_low_ua pd_leak_high_ua
* entry at 2.075 us, in the middle of p2
alterparam entry={20.75/fclk}
reset
tran 1n 2.575u 0 1n
let out = v(vout)
let mid = v(xdut.v1)
wrdata entry_p2.txt out mid
meas tran sink max i(vsgsrc) from=2.075u to=2.575u
meas tran source min i(vsgsrc) from=2.075u to=2.575u
let vsg_peak = max($vsg_p1, max(sink, -source))
set vsg_p2 = $&vsg_peak
* entry in the middle of p1 with vin near the bottom of the range
alterparam entry={20.25/fclk}
alterparam vinlevel=0.32
reset
tran 1n 2.525u 0 1n
let out = v(vout)
let mid = v(xdut.v1)
wrdata entry_low.txt out mid
meas tran sink max i(vsgsrc) from=2.025u to=2.525u
meas tran source min i(vsgsrc) from=2.025u to=2.525u
let vsg_peak_ma = max($vsg_p2, max(sink, -source)) * 1e3
print vsg_peak_ma
.endc
.end
