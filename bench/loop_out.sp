output integrator loop gain, switches held in each phase
.param vdd=1.8 fclk=10e6 vsg=0.70 vcm=0.40 cload=2e-12
.param phase=1 level=0.70

.include ../ip/digbiquad.spice

* supplies and references
vdd vdd 0 {vdd}
iiref vdd iref 10u
riref vdd iref 1meg
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 100
vvsg vsg_source 0 {vsg}
rvsg vsg_source vsg 100
vv1 v1_source 0 {2*vsg-level}
rv1 v1_source v1 100
vvin vin_source 0 {level}
rvin vin_source vin 100

* phases held at dc
vp1 p1 0 {vdd*(2-phase)}
vp1b p1b 0 {vdd*(phase-1)}
vp2 p2 0 {vdd*(phase-1)}
vp2b p2b 0 {vdd*(2-phase)}

* output level servo
* the two 1 gohm resistors set vout to 2 vcm - vset at dc and act only far below the band.
vset set 0 {2*vcm-level}
rset set vg2 1g
rfeedback vout vg2 1g

xbias vdd 0 iref vbt vbp vbn vcasn vcg bias

* loop break at the ota output
* both refresh switches held closed: g7 reaches vbo through about 10 kohm, so xm7's gate follows n1
* above a few megahertz here, against about 0.25 mhz with the clock running
xota vdd 0 vcm vg2 break vbt vbp vbn vcasn vcg 0 vdd vdd vdd ota
vinject break vout dc 0 ac 1
iinject 0 break dc 0 ac 0

* int1's virtual ground is taken as vcm; early phases held with the delayed ones
xnet vdd 0 vsg vcm vin vout v1 vcm vg2 p1 p1b p1 p1b p2 p2b p2 p2b network

* adc sampling input
xadc_a vdd 0 vout sample p1 p1b tgate
xadc_b vdd 0 vout sample p1 p1b tgate
xadc_reset vdd 0 vsg sample p2 p2b tgate
csample sample 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save break vinject#branch

foreach phase 1 2
  foreach level 0.30 0.70 0.95 1.10
    alterparam phase=$phase
    alterparam level=$level
    reset

    * voltage injection, then current injection
    alter vinject ac=1
    alter iinject ac=0
    ac dec 50 1e3 10e9
    set voltage_run = $curplot
    alter vinject ac=0
    alter iinject ac=1
    ac dec 50 1e3 10e9

    let t = -1/(1-1/(2*({$voltage_run}.i(vinject)*v(break)-{$voltage_run}.v(break)*i(vinject))+{$voltage_run}.v(break)+i(vinject)))
    wrdata loop_p{$phase}_{$level}.txt t
    destroy all
  end
end
.endc
.end
