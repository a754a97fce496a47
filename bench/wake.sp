digbiquad wake: power-down entered from the running filter, held for 1 us with the clock running, then released
.param vdd=1.8 fclk=10e6 vsg=0.70 vcm=0.40 cload=2e-12
* entry in the middle of p1, the release of power-down and the input level
.param entry=0.525u release=1.5u vinlevel=1.1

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

* clock
vclk clks 0 pulse(0 {vdd} 0 0.2n 0.2n {0.5/fclk-0.2n} {1/fclk})
rclk clks clk 50

* power-down after half a microsecond of running until the release, off the clock edges
vpd pds 0 pwl(0 0 {entry} 0 {entry+0.2n} {vdd} {release+25n} {vdd} {release+26n} 0)
rpd pds pd 50

* input held at a level through its source impedance; the wake run at 1.1 v, where the
* output's rising steps are slowest
vinsrc vins 0 {vinlevel}
rin vins vin 100

xdut vdd 0 clk pd iref vsg vcm vin vout trk trkb digbiquad
xadc vref 0 vout vsg trk trkb top bottom adc

.options klu
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(vsg) v(vout) v(xdut.v1) v(xdut.vg1) v(xdut.vg2) v(iref) v(top) v(bottom) v(trkb)
tran 2n 9.5u 0 2n
* parking over the last half microsecond of power-down
let dout = v(vout) - v(vsg)
let dmid = v(xdut.v1) - v(vsg)
meas tran park_out avg dout from=1.025u to=1.525u
meas tran park_mid avg dmid from=1.025u to=1.525u
let park_high = max(abs(park_out), abs(park_mid))
* a new run starts a new plot: the figure is carried over as a variable
set park_high = $&park_high
meas tran iref_pd avg v(iref) from=1.025u to=1.525u
let iref_pd_mv = iref_pd * 1e3
print iref_pd_mv
* lowest virtual ground after the release
meas tran vg1_low min v(xdut.vg1) from=1.526u to=9.5u
meas tran vg2_low min v(xdut.vg2) from=1.526u to=9.5u
let vg_low_v = min(vg1_low, vg2_low)
print vg_low_v
let held = v(top) - v(bottom)
let strobe = v(trkb)
let supply = v(vdd)
wrdata wake.txt held strobe supply
* parking with vin at the other end
alterparam vinlevel=0.3
alterparam release=10u
reset
tran 2n 1.525u 0 2n
let dout = v(vout) - v(vsg)
let dmid = v(xdut.v1) - v(vsg)
meas tran park_out avg dout from=1.025u to=1.525u
meas tran park_mid avg dmid from=1.025u to=1.525u
let park_mv = max($park_high, max(abs(park_out), abs(park_mid))) * 1e3
print park_mv
.endc
.end
