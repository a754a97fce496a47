switch on-resistance over the signal range
.param vdd=1.8 fclk=10e6 vsg=0.70 vcm=0.40 cload=2e-12

.include ../ip/tgate.spice

vdd vdd 0 {vdd}
vdrive drive 0 {vsg}

* one unit
rdrive_unit drive a_unit 100
xunit vdd 0 a_unit b_unit vdd 0 tgate
iunit b_unit 0 10u

* signal-side switch, two units in parallel
rdrive_pair drive a_pair 100
xpair_1 vdd 0 a_pair b_pair vdd 0 tgate
xpair_2 vdd 0 a_pair b_pair vdd 0 tgate
ipair b_pair 0 10u

.control
dc vdrive 0.3 1.1 0.01

let ron_unit = (v(a_unit) - v(b_unit))/10u
let ron_pair = (v(a_pair) - v(b_pair))/10u
let ron_unit_max = vecmax(ron_unit)
let ron_max = vecmax(ron_pair)

echo "ron_max_ohm = $&ron_max"
echo "ron_unit_max_ohm = $&ron_unit_max"
.endc
.end
