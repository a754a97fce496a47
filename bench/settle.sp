digbiquad settle: 0.5 V step of the output integrator in p1
.param vdd=1.8 fclk=10e6 vsg=0.70 vcm=0.40 cload=2e-12
* vin puts vout at 0.45 V, and the injected charge lifts it to 0.95 V
.param vstart=0.45 cycle=40 qstep=1.125p cinject=50f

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

vinsrc vins 0 {vstart}
rin vins vin 100

xbias vdd 0 iref vbt vbp vbn vcasn vcg bias
xclk vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb clkgen
xcore vdd 0 vsg vcm vin vout v1 vg1 vg2 p1 p1b p1e p1eb p2 p2b p2e p2eb vbt vbp vbn vcasn vcg biquad
xadc vdd 0 vout vsg p1e p1eb smp adc

* clock line loads of the top level
cw_p1 p1 0 40f
cw_p1b p1b 0 40f
cw_p2 p2 0 40f
cw_p2b p2b 0 40f
cw_p1e p1e 0 30f
cw_p1eb p1eb 0 30f
cw_p2e p2e 0 20f
cw_p2eb p2eb 0 20f

* charge drawn from int2's virtual ground as p1 of the chosen cycle closes its switches.
* the step follows the p1 edge, so it arrives with the charge of C2 and C4 at every corner.
bstep step 0 v = {-qstep/cinject} * 0.5 * (1 + tanh(20 * (v(p1) - {vdd/2}))) * (time > {(cycle-0.25)/fclk} ? 1 : 0)
cinject step vg2 {cinject}

.options method=gear
.control
set wr_singlescale
set wr_vecnames
save v(vout) v(p1e)
tran 0.05n 4.056u 0 0.05n
let output = v(vout)
let phase = v(p1e)
wrdata settle.txt output phase
.endc
.end
