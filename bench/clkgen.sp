clock generator phases under the filter's switch loads
.param vdd=1.8 fclk=10e6 vsg=0.70 vcm=0.40 cload=2e-12
.csparam period={1/fclk}
.csparam supply={vdd}

.include ../ip/clkgen.spice
.include ../ip/tgate.spice
.include ../ip/nswitch.spice
.include adc.spice

vdd vdd 0 {vdd}
vclk clock 0 pulse(0 {vdd} {0.25/fclk} 0.2n 0.2n {0.5/fclk-0.2n} {1/fclk})
rclk clock clk 50
vlevel level 0 {vsg}
vplate plate 0 {vcm}

xgen vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb clkgen

* signal-side switches, eight units on each phase
xload_p1_1 vdd 0 in_p1_1 out_p1_1 p1 p1b tgate
xload_p1_2 vdd 0 in_p1_2 out_p1_2 p1 p1b tgate
xload_p1_3 vdd 0 in_p1_3 out_p1_3 p1 p1b tgate
xload_p1_4 vdd 0 in_p1_4 out_p1_4 p1 p1b tgate
xload_p1_5 vdd 0 in_p1_5 out_p1_5 p1 p1b tgate
xload_p1_6 vdd 0 in_p1_6 out_p1_6 p1 p1b tgate
xload_p1_7 vdd 0 in_p1_7 out_p1_7 p1 p1b tgate
xload_p1_8 vdd 0 in_p1_8 out_p1_8 p1 p1b tgate
rload_p1_1 level in_p1_1 100
rload_p1_2 level in_p1_2 100
rload_p1_3 level in_p1_3 100
rload_p1_4 level in_p1_4 100
rload_p1_5 level in_p1_5 100
rload_p1_6 level in_p1_6 100
rload_p1_7 level in_p1_7 100
rload_p1_8 level in_p1_8 100
xload_p2_1 vdd 0 in_p2_1 out_p2_1 p2 p2b tgate
xload_p2_2 vdd 0 in_p2_2 out_p2_2 p2 p2b tgate
xload_p2_3 vdd 0 in_p2_3 out_p2_3 p2 p2b tgate
xload_p2_4 vdd 0 in_p2_4 out_p2_4 p2 p2b tgate
xload_p2_5 vdd 0 in_p2_5 out_p2_5 p2 p2b tgate
xload_p2_6 vdd 0 in_p2_6 out_p2_6 p2 p2b tgate
xload_p2_7 vdd 0 in_p2_7 out_p2_7 p2 p2b tgate
xload_p2_8 vdd 0 in_p2_8 out_p2_8 p2 p2b tgate
rload_p2_1 level in_p2_1 100
rload_p2_2 level in_p2_2 100
rload_p2_3 level in_p2_3 100
rload_p2_4 level in_p2_4 100
rload_p2_5 level in_p2_5 100
rload_p2_6 level in_p2_6 100
rload_p2_7 level in_p2_7 100
rload_p2_8 level in_p2_8 100

* plate switches on the early phases, their ends near vcm
xload_p1e_1 0 in_p1e_1 out_p1e_1 p1e nswitch
xload_p1e_2 0 in_p1e_2 out_p1e_2 p1e nswitch
xload_p1e_3 0 in_p1e_3 out_p1e_3 p1e nswitch
xload_p1e_4 0 in_p1e_4 out_p1e_4 p1e nswitch
xload_p1e_5 0 in_p1e_5 out_p1e_5 p1e nswitch
rload_p1e_1 plate in_p1e_1 100
rload_p1e_2 plate in_p1e_2 100
rload_p1e_3 plate in_p1e_3 100
rload_p1e_4 plate in_p1e_4 100
rload_p1e_5 plate in_p1e_5 100
xload_p2e_1 0 in_p2e_1 out_p2e_1 p2e nswitch
xload_p2e_2 0 in_p2e_2 out_p2e_2 p2e nswitch
xload_p2e_3 0 in_p2e_3 out_p2e_3 p2e nswitch
xload_p2e_4 0 in_p2e_4 out_p2e_4 p2e nswitch
xload_p2e_5 0 in_p2e_5 out_p2e_5 p2e nswitch
rload_p2e_1 plate in_p2e_1 100
rload_p2e_2 plate in_p2e_2 100
rload_p2e_3 plate in_p2e_3 100
rload_p2e_4 plate in_p2e_4 100
rload_p2e_5 plate in_p2e_5 100

* the adc on p1e and p1eb as trk and trkb, on a supply of its own to keep its inverters out of power_uw
vadc vadc 0 {vdd}
xadc vadc 0 level level p1e p1eb top bottom adc

* estimated wiring to the switches, as in ip/digbiquad.spice
cw_p1 p1 0 40f
cw_p1b p1b 0 40f
cw_p2 p2 0 40f
cw_p2b p2b 0 40f
cw_p1e p1e 0 30f
cw_p1eb p1eb 0 30f
cw_p2e p2e 0 20f
cw_p2eb p2eb 0 20f

.save v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) i(vdd)
.options klu
.tran 10p {3.2/fclk} 0 20p

.control
set num_threads=1
run

* third period, clear of start-up
let start = 2*period
let half = 0.5*supply
let low = 0.1*supply
let high = 0.9*supply

foreach name p1 p1b p1e p1eb p2 p2b p2e p2eb
  meas tran up_$name when v($name)=$&half rise=1 td=$&start > /dev/null
  meas tran down_$name when v($name)=$&half fall=1 td=$&start > /dev/null
  meas tran rise_$name trig v($name) val=$&low rise=1 td=$&start targ v($name) val=$&high rise=1 td=$&start > /dev/null
  meas tran fall_$name trig v($name) val=$&high fall=1 td=$&start targ v($name) val=$&low fall=1 td=$&start > /dev/null
end

* non-overlap, complements taken inverted
let p2_end = max(max(down_p2, down_p2e), max(up_p2b, up_p2eb))
let p1_start = min(min(up_p1, up_p1e), min(down_p1b, down_p1eb))
let p1_end = max(max(down_p1, down_p1e), max(up_p1b, up_p1eb))
let p2_start = min(min(up_p2, up_p2e), min(down_p2b, down_p2eb))
let gap = 1e9*min(p1_start - p2_end, p2_start - p1_end)

let early = 1e9*min(down_p1 - down_p1e, down_p2 - down_p2e)

let skew_p1 = max(abs(up_p1 - down_p1b), abs(down_p1 - up_p1b))
let skew_p1e = max(abs(up_p1e - down_p1eb), abs(down_p1e - up_p1eb))
let skew_p2 = max(abs(up_p2 - down_p2b), abs(down_p2 - up_p2b))
let skew_p2e = max(abs(up_p2e - down_p2eb), abs(down_p2e - up_p2eb))
let skew = 1e9*max(max(skew_p1, skew_p1e), max(skew_p2, skew_p2e))

let edge_p1 = max(max(rise_p1, fall_p1), max(rise_p1b, fall_p1b))
let edge_p1e = max(max(rise_p1e, fall_p1e), max(rise_p1eb, fall_p1eb))
let edge_p2 = max(max(rise_p2, fall_p2), max(rise_p2b, fall_p2b))
let edge_p2e = max(max(rise_p2e, fall_p2e), max(rise_p2eb, fall_p2eb))
let edge = 1e9*max(max(edge_p1, edge_p1e), max(edge_p2, edge_p2e))

* two whole periods after the first
let from = period
let to = 3*period
meas tran supply_current avg i(vdd) from=$&from to=$&to > /dev/null
let power = -1e6*supply*supply_current

echo "gap_ns = $&gap"
echo "early_ns = $&early"
echo "skew_ns = $&skew"
echo "edge_ns = $&edge"
echo "power_uw = $&power"
.endc
.end
