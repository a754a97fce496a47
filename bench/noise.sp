digbiquad noise: .noise of each integrator held in each phase that a capacitor samples it
.param vdd=1.8 fclk=10e6 vsg=0.70 vcm=0.40 cload=2e-12

.include ../ip/digbiquad.spice
.include adc.spice

* int2 integrating in p1, with vg1 held at vcm. in every circuit here both refresh switches of the
* ota are held closed, as in the loop benches
.subckt int2_p1 vdd vss vsg vcm v1 vout servo vbt vbp vbn vcasn vcg
xota vdd vss vcm vg2 vout vbt vbp vbn vcasn vcg 0 vdd vdd vdd ota
xnet vdd vss vsg vcm vsg vout v1 vcm vg2 vdd vss vdd vss vss vdd vss vdd network

* the virtual ground has no dc path, so it gets 1 gohm to a 2 vcm - vsg source and 1 gohm from the
* output. that holds the output at vsg at dc and acts below 100 hz, under the band integrated.
* the servo is not part of the filter, so its resistors are made silent.
rset servo vg2 1g noisy=0
rfeedback vout vg2 1g noisy=0

* adc tracking
xadc vdd vss vout vsg vdd vss top bottom adc
.ends int2_p1

* int1 integrating in p2, with vg2 held at vcm and vout at vsg
.subckt int1_p2 vdd vss vsg vcm vin v1 servo vbt vbp vbn vcasn vcg
xota vdd vss vcm vg1 v1 vbt vbp vbn vcasn vcg 0 vdd vdd vdd ota
xnet vdd vss vsg vcm vin vsg v1 vg1 vcm vss vdd vss vdd vdd vss vdd vss network

* output servo as in int2_p1
rset servo vg1 1g noisy=0
rfeedback v1 vg1 1g noisy=0
.ends int1_p2

* int1 holding in p1 on CA alone, driving C2 into int2's virtual ground
.subckt int1_p1 vdd vss vsg vcm vin v1 servo vbt vbp vbn vcasn vcg
xota1 vdd vss vcm vg1 v1 vbt vbp vbn vcasn vcg 0 vdd vdd vdd ota
xota2 vdd vss vcm vg2 vout vbt vbp vbn vcasn vcg 0 vdd vdd vdd ota
xnet vdd vss vsg vcm vin vout v1 vg1 vg2 vdd vss vdd vss vss vdd vss vdd network

* output servos as in int2_p1
rset1 servo vg1 1g noisy=0
rfeedback1 v1 vg1 1g noisy=0
rset2 servo vg2 1g noisy=0
rfeedback2 vout vg2 1g noisy=0

xadc vdd vss vout vsg vdd vss top bottom adc
.ends int1_p1

* supply and references
vdd vdd 0 {vdd}
vsgsrc vsgs 0 {vsg}
rsg vsgs vsg 100
vcmsrc vcms 0 {vcm}
rcm vcms vcm 100
vservo servo 0 {2*vcm-vsg}
iiref vdd iref 10u
riref vdd iref 1meg

* int1's held output seen by int2, and the filter input, both quiet at vsg
v1src v1s 0 dc {vsg} ac 1
rv1 v1s v1 100
vinsrc vins 0 dc {vsg} ac 1
rin vins vin 100

xbias vdd 0 iref vbt vbp vbn vcasn vcg bias
xint2 vdd 0 vsg vcm v1 vout servo vbt vbp vbn vcasn vcg int2_p1
xint1 vdd 0 vsg vcm vin v1int servo vbt vbp vbn vcasn vcg int1_p2
xhold vdd 0 vsg vcm vin v1hold servo vbt vbp vbn vcasn vcg int1_p1

* one capacitor unit, read at this corner for kT/C
iunit 0 unit dc 0 ac 1
runit unit 0 1t noisy=0
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* klu breaks .noise, so the sparse solver is selected
.options sparse

.control
set wr_singlescale
set wr_vecnames

* int2 as the adc's capacitor holds it, and int1's hold as C2 takes it into int2; the noise above
* the switches' bandwidth is not sampled
noise v(xint2.top,xint2.bottom) v1src dec 20 10 10g
setplot noise1
wrdata noise_int2.txt onoise_spectrum
destroy all

noise v(v1int) vinsrc dec 20 10 10g
setplot noise1
wrdata noise_int1.txt onoise_spectrum
destroy all

noise v(xhold.xnet.left2,xhold.xnet.r2) vinsrc dec 20 10 10g
setplot noise1
wrdata noise_hold.txt onoise_spectrum
destroy all

ac lin 1 1meg 1meg
let unit_f = 1/(2*pi*1e6*abs(v(unit)))
wrdata unit.txt unit_f
.endc
.end
