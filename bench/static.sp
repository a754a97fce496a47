digbiquad static clock: outputs driven to a rail, reference currents
* the adc is left off, because its reset runs on its own timing and would fight a held trk
.param vdd=1.8 fclk=10e6 vsg=0.70 vcm=0.40 cload=2e-12
* clock level (0 or 1) and the leakage that drives both outputs up (+1) or down (-1)
.param clklevel=0 push=1

.include ../ip/digbiquad.spice

* supply and references, each with its own source so that its current can be read
vdd vdd 0 {vdd}
vsgsrc vsgs 0 {vsg}
rsg vsgs vsg 100
vcmsrc vcms 0 {vcm}
rcm vcms vcm 100
vinsrc vins 0 {vsg}
rin vins vin 100
iiref vdd iref 10u
riref vdd iref 1meg

* clock held at one level
vclk clks 0 {clklevel*vdd}
rclk clks clk 50

xbias vdd 0 iref vbt vbp vbn vcasn vcg bias
xclk vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb clkgen
xcore vdd 0 vsg vcm vin vout v1 vg1 vg2 p1 p1b p1e p1eb p2 p2b p2e p2eb vbt vbp vbn vcasn vcg 0 vdd biquad
xpdown vdd 0 0 pddb holdn1 iref vbt vbp vbn vcasn vcg v1 vout vsg vg1 vg2 vcm pdown

* leakage from the virtual grounds to a rail, far above the real one, so that the outputs reach
* the other rail within 2 us. a resistor never drives a node past its rail, as a current source would.
vtarget target 0 {(1-push)/2*vdd}
rleak1 vg1 target 1meg
rleak2 vg2 target 1meg

.options klu
.control
let worst = 0
foreach level 0 1
  foreach direction 1 -1
    alterparam clklevel=$level
    alterparam push=$direction
    reset
    tran 5n 3u 0 5n
    meas tran isg avg i(vsgsrc) from=2u to=3u
    meas tran icm avg i(vcmsrc) from=2u to=3u
    meas tran iin avg i(vinsrc) from=2u to=3u
    meas tran out find v(vout) at=3u
    meas tran mid find v(v1) at=3u
    let reference = 1e6*max(abs(isg), max(abs(icm), abs(iin)))
    echo "clock $level, leakage $direction: vout $&out V, v1 $&mid V, reference current $&reference uA"
    if reference > worst
      let worst = reference
    end
    destroy all
  end
end
let leak_ua = worst
print leak_ua
.endc
.end
