* ADC sampling input: tracks vout in p1 through a signal-side switch, samples at the fall of trk,
* and is reset to vsg inside p2 as a charge-redistribution ADC is after its conversion.
* the reset has its own timing, well clear of trk, because a reset driven by trkb would
* start while the sampling gate is still closing and corrupt the sample.
.subckt adc vdd vss vout vsg trk trkb smp
xtrack0 vdd vss vout smp trk trkb tgate
xtrack1 vdd vss vout smp trk trkb tgate
xreset vdd vss vsg smp rst rstb tgate
vrst rst vss pulse(0 {vdd} {0.5/fclk+10n} 0.2n 0.2n {0.5/fclk-20n} {1/fclk})
vrstb rstb vss pulse({vdd} 0 {0.5/fclk+10n} 0.2n 0.2n {0.5/fclk-20n} {1/fclk})
csample smp vss {cload}
.ends adc
