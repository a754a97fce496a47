digbiquad psrr: summed coherent 10 mv tones on the supply, vin at the signal ground
.param vdd=1.8 fclk=10e6 vsg=0.70 vcm=0.40 cload=2e-12
.param ripple=10m

.include ../ip/digbiquad.spice
.include adc.spice

* supply with 100, 300, 700 and 1000 khz, whole multiples of 100 khz, so that 100 samples hold
* whole periods of each
vdc vdc 0 {vdd}
vt0 n0 vdc sin(0 {ripple} 100k)
vt1 n1 n0 sin(0 {ripple} 300k)
vt2 n2 n1 sin(0 {ripple} 700k)
vt3 vdd n2 sin(0 {ripple} 1000k)

* references
vsgsrc vsgs 0 {vsg}
rsg vsgs vsg 100
vcmsrc vcms 0 {vcm}
rcm vcms vcm 100
* the reference and the adc on a quiet supply of their own, so that the tones reach the ip alone
vref vref 0 {vdd}
iiref vref iref 10u
riref vref iref 1meg

* clock
vclk clks 0 pulse(0 {vdd} 0 0.2n 0.2n {0.5/fclk-0.2n} {1/fclk})
rclk clks clk 50

* input held at the signal ground through its source impedance
rin vsgs vin 100

xdut vdd 0 clk 0 iref vsg vcm vin vout trk trkb digbiquad
xadc vref 0 vout vsg trk trkb top bottom adc

* 30 cycles of start-up from the operating point, then 100 samples. the figures move by under
* 0.1 db against 130 cycles at tt.
* reltol=1e-4: at the default the held samples scatter by 100 uv rms from one period to the next,
* as much as the tones they carry, and the figures were off by up to 12 db at tt. here they scatter
* by 7 uv, and the figures agree with reltol=1e-5 within 0.2 db.
.options klu reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(vdc) v(top) v(bottom) v(trk)
tran 16n 13.1u 0 16n
let ripple = v(vdd) - v(vdc)
let output = v(top) - v(bottom)
let strobe = v(trk)
wrdata psrr.txt ripple output strobe
.endc
.end
