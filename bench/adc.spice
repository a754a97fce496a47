* ADC sampling input: tracks vout in p1 through a signal-side switch, is reset to vsg in p2
.subckt adc vdd vss vout vsg trk trkb smp
xtrack0 vdd vss vout smp trk trkb tgate
xtrack1 vdd vss vout smp trk trkb tgate
xreset vdd vss vsg smp trkb trk tgate
csample smp vss {cload}
.ends adc
