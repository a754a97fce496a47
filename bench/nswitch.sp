nswitch on-resistance near vcm
.param vdd=1.8 fclk=10e6 vsg=0.70 vcm=0.40 cload=2e-12

.include ../ip/nswitch.spice

vdd vdd 0 {vdd}
vdrive a 0 {vcm}
xdut 0 a b vdd nswitch
itest b 0 10u

.control
op
let ron = (v(a) - v(b))/10u
echo "ron_ohm = $&ron"
.endc
.end
