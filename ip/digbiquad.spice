.include bias.spice
.include clkgen.spice
.include ota.spice
.include tgate.spice
.include caps.spice
.include nswitch.spice
.include pdown.spice

.subckt digbiquad vdd vss clk pd iref vsg vcm vin vout trk trkb
xbias vdd vss iref vbt vbp vbn vcasn vcg bias
* trk and trkb are the early phase p1e and its complement
xclk vdd vss clk p1 p1b trk trkb p2 p2b p2e p2eb clkgen
xcore vdd vss vsg vcm vin vout v1 vg1 vg2 p1 p1b trk trkb p2 p2b p2e p2eb vbt vbp vbn vcasn vcg holdn1 pddb biquad
xpdown vdd vss pd pddb holdn1 iref vbt vbp vbn vcasn vcg v1 vout vsg vg1 vg2 vcm pdown

* estimated wire loads
cw_p1 p1 vss 40f
cw_p1b p1b vss 40f
cw_p2 p2 vss 40f
cw_p2b p2b vss 40f
cw_trk trk vss 30f
cw_trkb trkb vss 30f
cw_p2e p2e vss 20f
cw_p2eb p2eb vss 20f
cw_pd pd vss 30f
cw_pddb pddb vss 20f
cw_holdn1 holdn1 vss 20f
.ends digbiquad

.subckt biquad vdd vss vsg vcm vin vout v1 vg1 vg2 p1 p1b p1e p1eb p2 p2b p2e p2eb vbt vbp vbn vcasn vcg pd pdb
* int1: integrates in p2, holds in p1, refreshes xm7's gate in p1
xota1 vdd vss vcm vg1 v1 vbt vbp vbn vcasn vcg pd pdb p2 p1 ota
* int2: integrates in p1, holds in p2, refreshes xm7's gate in p2
xota2 vdd vss vcm vg2 vout vbt vbp vbn vcasn vcg pd pdb p1 p2 ota
xnet vdd vss vsg vcm vin vout v1 vg1 vg2 p1 p1b p1e p1eb p2 p2b p2e p2eb network
.ends biquad

.subckt network vdd vss vsg vcm vin vout v1 vg1 vg2 p1 p1b p1e p1eb p2 p2b p2e p2eb
* C1 and C3 share the plate node r1, C2 and C4 share r2
xcaps vss vg1 v1 vg2 vout r1 left1 r2 left2 r1 left3 r2 left4 caps

* C1: vsg in p1, vin in p2
xs1s0 vdd vss vsg left1 p1 p1b tgate
xs1s1 vdd vss vsg left1 p1 p1b tgate
xs1i0 vdd vss vin left1 p2 p2b tgate
xs1i1 vdd vss vin left1 p2 p2b tgate

* C3: vout in p1, vsg in p2
xs3o0 vdd vss vout left3 p1 p1b tgate
xs3o1 vdd vss vout left3 p1 p1b tgate
xs3s0 vdd vss vsg left3 p2 p2b tgate
xs3s1 vdd vss vsg left3 p2 p2b tgate

* C2: v1 in p1, vsg in p2
xs2i0 vdd vss v1 left2 p1 p1b tgate
xs2i1 vdd vss v1 left2 p1 p1b tgate
xs2s0 vdd vss vsg left2 p2 p2b tgate
xs2s1 vdd vss vsg left2 p2 p2b tgate

* C4: vout in p1, vsg in p2
xs4o0 vdd vss vout left4 p1 p1b tgate
xs4o1 vdd vss vout left4 p1 p1b tgate
xs4s0 vdd vss vsg left4 p2 p2b tgate
xs4s1 vdd vss vsg left4 p2 p2b tgate

* plate switches open on the early phases
* both ends of the plate switches sit near vcm, so they are nmos with their bodies on vss.
* int1's are a single small device, because their charge sets the output offset. int2's are
* four in parallel, because they sit inside int2's loop in p1, and int1 removes their charge at dc.
xr1c vss vcm r1 p1e nswitch
xr1g vss r1 vg1 p2e nswitch
xr2g0 vss r2 vg2 p1e nswitch
xr2g1 vss r2 vg2 p1e nswitch
xr2g2 vss r2 vg2 p1e nswitch
xr2g3 vss r2 vg2 p1e nswitch
xr2c0 vss vcm r2 p2e nswitch
xr2c1 vss vcm r2 p2e nswitch
xr2c2 vss vcm r2 p2e nswitch
xr2c3 vss vcm r2 p2e nswitch

* estimated wire loads
cw_vg1 vg1 vss 4f
cw_vg2 vg2 vss 4f
cw_v1 v1 vss 15f
cw_vout vout vss 20f
cw_r1 r1 vss 5f
cw_r2 r2 vss 5f
cw_left1 left1 vss 5f
cw_left2 left2 vss 5f
cw_left3 left3 vss 5f
cw_left4 left4 vss 5f
cw_vsg vsg vss 30f
cw_vcm vcm vss 20f
.ends network
