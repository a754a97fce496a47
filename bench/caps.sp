capacitor ratios by charge transfer into ideal virtual grounds
.param vdd=1.8 fclk=10e6 vsg=0.70 vcm=0.40 cload=2e-12

.include ../ip/caps.spice

xcaps vss cat cab cbt cbb c1t c1b c2t c2b c3t c3b c4t c4b caps
vvss vss 0 0

* in its first window a capacitor's bottom plate rises 1 V under its held top plate; in its second,
* top and bottom fall 1 V together, which moves every other net 1 V against the top plate
vcat cat 0 pwl(0 0 2n 0 2.1n -1)
vcab cab 0 pulse(0 1 1n 0.1n 0.1n 0.9n 1)
vcbt cbt 0 pwl(0 0 4n 0 4.1n -1)
vcbb cbb 0 pulse(0 1 3n 0.1n 0.1n 0.9n 1)
vc1t c1t 0 pwl(0 0 6n 0 6.1n -1)
vc1b c1b 0 pulse(0 1 5n 0.1n 0.1n 0.9n 1)
vc2t c2t 0 pwl(0 0 8n 0 8.1n -1)
vc2b c2b 0 pulse(0 1 7n 0.1n 0.1n 0.9n 1)
vc3t c3t 0 pwl(0 0 10n 0 10.1n -1)
vc3b c3b 0 pulse(0 1 9n 0.1n 0.1n 0.9n 1)
vc4t c4t 0 pwl(0 0 12n 0 12.1n -1)
vc4b c4b 0 pulse(0 1 11n 0.1n 0.1n 0.9n 1)

.control
set num_threads=1
tran 10p 13n

let from = 0.5n
foreach name ca cb c1 c2 c3 c4
  let middle = from + 1n
  let to = from + 2n
  meas tran q_{$name} integ i(v{$name}t) from=$&from to=$&middle
  meas tran p_{$name} integ i(v{$name}t) from=$&middle to=$&to
  let from = to
end

let errors = vector(4)
let errors[0] = abs(q_c1 / q_ca * 24 / 10 - 1)
let errors[1] = abs(q_c3 / q_ca * 24 / 10 - 1)
let errors[2] = abs(q_c2 / q_cb * 9 / 13 - 1)
let errors[3] = abs(q_c4 / q_cb * 9 / 13 - 1)
let worst = vecmax(errors) * 100
echo "ratio_error_pct = $&worst"
foreach name ca cb c1 c2 c3 c4
  let value = q_{$name} * 1e15
  let parasitic = p_{$name} * 1e15
  echo "{$name}_ff = $&value"
  echo "{$name}t_parasitic_ff = $&parasitic"
end
.endc
.end
