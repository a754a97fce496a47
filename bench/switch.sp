switch on-resistance
.param vsg=0.7
vdd vdd 0 {vdd}
vin a 0 {vsg}
x1 vdd 0 a b vdd 0 tgate
itest b 0 dc 10u
.include ../ip/tgate.spice
.control
op
let r = (v(a)-v(b))/10u
print r
shell pwd > where.txt
.endc
.end
