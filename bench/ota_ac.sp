ota open-loop gain with the output integrator's p1 load
.param vdd=1.8 fclk=10e6 vsg=0.70 vcm=0.40 cload=2e-12
.param level=0.70

.include ../ip/ota.spice
.include ../ip/bias.spice
.include ../ip/tgate.spice
.include ../ip/caps.spice

* supplies and references
vdd vdd 0 {vdd}
vidd vdd vdd_ota 0
iiref vdd iref 10u
riref vdd iref 1meg
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 100
vvsg vsg_source 0 {vsg}
rvsg vsg_source vsg 100
vinp inp_source 0 dc {vcm} ac 1
rinp inp_source inp 100
vv1 v1_source 0 {2*vsg-level}
rv1 v1_source v1 100
vvin vin_source 0 {vsg}
rvin vin_source vin 100

* output level servo
* the 1 gohm pair holds vout at 2 vcm - vset, and the 1 uf capacitor grounds inn from well below
* the lowest frequency. the p1 feedback capacitors end on their own node vfb, so the ota sees
* their series load without a closed loop that would add its common-mode gain to the figure.
vset set 0 {2*vcm-level}
rset set inn 1g
rfeedback vout inn 1g
cservo inn 0 1u
rfb vfb vcm 1g

xbias vdd 0 iref vbt vbp vbn vcasn vcg bias
* both refresh switches held closed: g7 reaches vbo through about 10 kohm, so xm7's gate follows n1
* above a few megahertz here, against about 0.25 mhz with the clock running
xota vdd_ota 0 inp inn vout vbt vbp vbn vcasn vcg 0 vdd vdd vdd ota
* int1's virtual ground is taken as vcm
xcaps 0 vcm v1 vfb vout r1 c1b r2 c2b r1 c3b r2 c4b caps

* switches held in p1
xc1_p1a vdd 0 vsg c1b vdd 0 tgate
xc1_p1b vdd 0 vsg c1b vdd 0 tgate
xc1_p2a vdd 0 vin c1b 0 vdd tgate
xc1_p2b vdd 0 vin c1b 0 vdd tgate
xr1_p1 vdd 0 vcm r1 vdd 0 tgate
xr1_p2 vdd 0 r1 vcm 0 vdd tgate
xc2_p1a vdd 0 v1 c2b vdd 0 tgate
xc2_p1b vdd 0 v1 c2b vdd 0 tgate
xc2_p2a vdd 0 vsg c2b 0 vdd tgate
xc2_p2b vdd 0 vsg c2b 0 vdd tgate
xc3_p1a vdd 0 vout c3b vdd 0 tgate
xc3_p1b vdd 0 vout c3b vdd 0 tgate
xc3_p2a vdd 0 vsg c3b 0 vdd tgate
xc3_p2b vdd 0 vsg c3b 0 vdd tgate
xc4_p1a vdd 0 vout c4b vdd 0 tgate
xc4_p1b vdd 0 vout c4b vdd 0 tgate
xc4_p2a vdd 0 vsg c4b 0 vdd tgate
xc4_p2b vdd 0 vsg c4b 0 vdd tgate
xr2_p1 vdd 0 r2 vfb vdd 0 tgate
xr2_p2 vdd 0 vcm r2 0 vdd tgate

* adc sampling input
xadc_a vdd 0 vout sample vdd 0 tgate
xadc_b vdd 0 vout sample vdd 0 tgate
xadc_reset vdd 0 vsg sample 0 vdd tgate
csample sample 0 {cload}

.control
set num_threads=1
save vout inp inn vidd#branch

op
let idd_ua = i(vidd)*1e6
print idd_ua

* gain and unity-gain frequency at mid-swing
ac dec 20 1 10e9
let gain = db(v(vout)/(v(inp)-v(inn)))
let gain_db = gain[0]
let k = 0
while gain[k] > 0
  let k = k + 1
end
let f1 = real(frequency[k-1])
let f2 = real(frequency[k])
let ugbw_mhz = f1*exp(ln(f2/f1)*gain[k-1]/(gain[k-1]-gain[k]))/1e6
print gain_db ugbw_mhz

* gain at the ends of the swing
alterparam level=0.30
reset
ac lin 1 1 1
let gain_low_db = db(v(vout)/(v(inp)-v(inn)))
print gain_low_db
alterparam level=1.10
reset
ac lin 1 1 1
let gain_high_db = db(v(vout)/(v(inp)-v(inn)))
print gain_high_db
.endc
.end
