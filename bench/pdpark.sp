pdown parking switch on-resistance at vsg
.param vdd=1.8 fclk=10e6 vsg=0.70 vcm=0.40 cload=2e-12

.include ../ip/pdown.spice

* pd held high, so hold is high and both parking switches conduct
vdd vdd 0 {vdd}
vpd pd 0 {vdd}
vvsg vsg 0 {vsg}
vvcm vcm 0 {vcm}

* the reference current as in the filter benches; the bias lines reach their running levels at
* tt through 100 kohm, so the clamps hold them as in power-down
iiref vdd iref 10u
riref vdd iref 1meg
vbts vbts 0 0.73
rbt vbts vbt 100k
vbps vbps 0 0.37
rbp vbps vbp 100k
vbns vbns 0 0.84
rbn vbns vbn 100k
vcass vcass 0 1.18
rcas vcass vcasn 100k
vcgs vcgs 0 1.10
rcg vcgs vcg 100k

xdut vdd 0 pd pddb holdn1 iref vbt vbp vbn vcasn vcg v1 vout vsg vg1 vg2 vcm pdown

* 10 ua into v1, then into vout
itest1 0 v1 dc 10u
itest2 0 vout dc 0

.control
op
let ron1 = (v(v1) - v(vsg))/10u
set ron1 = $&ron1
alter itest1 dc = 0
alter itest2 dc = 10u
op
let ron2 = (v(vout) - v(vsg))/10u
let ron_ohm = max($ron1, ron2)
echo "ron_ohm = $&ron_ohm"
.endc
.end
