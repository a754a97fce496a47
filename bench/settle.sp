digbiquad settle: rising and falling 0.5 V steps of the output integrator in p1
.param vdd=1.8 fclk=10e6 vsg=0.70 vcm=0.40 cload=2e-12

* step cycles, and the step sources' excursions above vsg
* the step capacitor meets the 22 units of CB and C4, whose extracted units carry about 5 % more
* than a lone kit unit, so 12 units and about 1 v give 0.5 v. the output sits about 10 mv higher in
* p2 than at the end of p1, so the rising step needs the larger excursion.
.param first=20 spacing=16 rise=0.987 fall=0.946
.param t1={first/fclk} t2={(first+spacing)/fclk} t3={(first+2*spacing)/fclk} t4={(first+3*spacing)/fclk}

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

* vin sets the level each step starts from. it moves in the p1 after the step cycle, while C1 holds
* vsg, so int1 takes C3's share of the step in the step cycle's p2 and C1's in the next p2
vinsrc vins 0 pwl(0 0.3 {t1+125n} 0.3 {t1+126n} 0.6 {t2+125n} 0.6 {t2+126n} 1.1 {t3+125n} 1.1 {t3+126n} 0.8)
rin vins vin 100

xbias vdd 0 iref vbt vbp vbn vcasn vcg bias
xclk vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb clkgen
xcore vdd 0 vsg vcm vin vout v1 vg1 vg2 p1 p1b p1e p1eb p2 p2b p2e p2eb vbt vbp vbn vcasn vcg 0 vdd biquad
xadc vdd 0 vout vsg p1e p1eb top bottom adc

* clock line loads of the top level
cw_p1 p1 0 40f
cw_p1b p1b 0 40f
cw_p2 p2 0 40f
cw_p2b p2b 0 40f
cw_p1e p1e 0 30f
cw_p1eb p1eb 0 30f
cw_p2e p2e 0 20f
cw_p2eb p2eb 0 20f

* step sources: the left plate takes the p2 source's level before the step cycle and the p1
* source's in it. both stay at or above vsg, where the switches pass up to vdd.
vsteps2 step2s 0 pwl(0 {vsg}
+ {t1-45n} {vsg} {t1-44n} {vsg+rise} {t1+25n} {vsg+rise} {t1+26n} {vsg}
+ {t2-45n} {vsg} {t2-44n} {vsg+rise} {t2+25n} {vsg+rise} {t2+26n} {vsg})
vsteps1 step1s 0 pwl(0 {vsg}
+ {t3-25n} {vsg} {t3-24n} {vsg+fall} {t3+75n} {vsg+fall} {t3+76n} {vsg}
+ {t4-25n} {vsg} {t4-24n} {vsg+fall} {t4+75n} {vsg+fall} {t4+76n} {vsg})
rstep2 step2s step2 100
rstep1 step1s step1 100

* step capacitor, switched as C4, with its top plate to vg2 in p1e and to vcm in p2e. its 1.2 pf
* on vg2 lowers int2's feedback factor below the filter's own, so these steps settle slower than
* the filter's.
xsts0 vdd 0 step1 lefts p1 p1b tgate
xsts1 vdd 0 step1 lefts p1 p1b tgate
xsss0 vdd 0 step2 lefts p2 p2b tgate
xsss1 vdd 0 step2 lefts p2 p2b tgate
xsrg0 0 rights vg2 p1e nswitch
xsrg1 0 rights vg2 p1e nswitch
xsrc0 0 vcm rights p2e nswitch
xsrc1 0 vcm rights p2e nswitch
xcs0 rights lefts sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0
xcs1 rights lefts sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0
xcs2 rights lefts sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0
xcs3 rights lefts sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0
xcs4 rights lefts sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0
xcs5 rights lefts sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0
xcs6 rights lefts sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0
xcs7 rights lefts sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0
xcs8 rights lefts sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0
xcs9 rights lefts sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0
xcs10 rights lefts sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0
xcs11 rights lefts sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0

* estimated plate and wire loads of the step capacitor
cs_bottom lefts 0 44f
cs_top rights 0 9f
cw_lefts lefts 0 5f
cw_rights rights 0 5f

* breakpoints every 0.2 ns through each measured p1 and the p2 after it resolve the settling there,
* while the rest of the run takes steps of up to 2 ns. 20 ps steps and reltol=1e-4 gave the same figures within 0.06 ns at tt.
vfine1 fine1 0 pulse(0 1 {t1} 0.2n 0.2n 0.2n 0.8n 100)
vfine2 fine2 0 pulse(0 1 {t2} 0.2n 0.2n 0.2n 0.8n 100)
vfine3 fine3 0 pulse(0 1 {t3} 0.2n 0.2n 0.2n 0.8n 100)
vfine4 fine4 0 pulse(0 1 {t4} 0.2n 0.2n 0.2n 0.8n 100)
rfine1 fine1 0 1k
rfine2 fine2 0 1k
rfine3 fine3 0 1k
rfine4 fine4 0 1k

* the output stage's slow tail: an ota alone with int2's feedback factor, its own bias and the
* clock's refresh phases, takes a rising 0.5 v step in p1 at tstep and then holds. any slow return of
* xm7's gate shows as the held output moving in the cycles after. 1 tohm sets its dc level and
* moves the held output by only 0.2 uv a microsecond.
.param tstep={10/fclk+10n}
xbiast vdd 0 ireft vbtt vbpt vbnt vcasnt vcgt bias
iireft vdd ireft 10u
rireft vdd ireft 1meg
xtail vdd 0 vcm tinn tout vbtt vbpt vbnt vcasnt vcgt 0 vdd p1 p2 ota
ctf tout tinn 2.2p
rtf tout tinn 1t
cti tinn tstepin 1.2p
vtstep tstepin 0 pwl(0 0 {tstep} 0 {tstep+1n} -0.917)
ctl tout 0 2.5p

.options method=gear klu
.control
set wr_singlescale
set wr_vecnames
save v(vout) v(p1e) v(v1) v(p2e) v(tout)
tran 2n 6.95u 0 2n
let output = v(vout)
let phase = v(p1e)
let int1 = v(v1)
let phase2 = v(p2e)
let held = v(tout)
wrdata settle.txt output phase int1 phase2 held
.endc
.end
