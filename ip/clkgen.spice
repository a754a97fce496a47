.subckt clkgen vdd vss clk p1 p1b p1e p1eb p2 p2b p2e p2eb

* clock input
xclkbn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the clock pin
xclkbp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x nmos for equal edges
xclkdn clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the first inverter
xclkdp clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x nmos for equal edges

* nor latch, phase 1 side
* feedback is taken from the late phases because they are the last of each family to fall.
xnor1na nor1 clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one small inverter
xnor1nb nor1 p2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the clock input
xnor1pa nor1x clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series, 4x nmos
xnor1pb nor1 p2 nor1x vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series, 4x nmos

* nor latch, phase 2 side
xnor2na nor2 clkd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one small inverter
xnor2nb nor2 p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the clock input
xnor2pa nor2x clkd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series, 4x nmos
xnor2pb nor2 p1 nor2x vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series, 4x nmos

* gap delay, phase 1
xgap1an gap1a nor1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the gap
xgap1ap gap1a nor1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the gap
xgap1bn gap1b gap1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the gap
xgap1bp gap1b gap1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the gap
xgap1cn gap1c gap1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the gap
xgap1cp gap1c gap1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the gap
xgap1dn early1 gap1c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharpens the edge into the splitters
xgap1dp early1 gap1c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x nmos for equal edges

* early phase 1 and complement
xe1an early1n early1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay matched to the pass gate
xe1ap early1n early1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay matched to the pass gate
xe1tn early1 vdd early1p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, stands in for one inverter
xe1tp early1 vss early1p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always on, stands in for one inverter
xe1bn p1e early1n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ five plate switches and, as trk, the adc's bottom-plate nmos
xe1bp p1e early1n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ five plate switches and, as trk, the adc's bottom-plate nmos
xe1cn p1eb early1p vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ as trkb, the adc's bottom-plate pmos and its wire
xe1cp p1eb early1p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as trkb, the adc's bottom-plate pmos and its wire

* early to late delay, phase 1
xw1an wait1 early1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the early lead
xw1ap wait1 early1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the early lead
xw1bn late1 wait1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sharpens the edge into the splitters
xw1bp late1 wait1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x nmos for equal edges

* late phase 1 and complement
xl1an late1n late1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ delay matched to the pass gate
xl1ap late1n late1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ delay matched to the pass gate
xl1tn late1 vdd late1p vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ always on, stands in for one inverter
xl1tp late1 vss late1p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ always on, stands in for one inverter
xl1bn p1 late1n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ eight nmos gates of the switches
xl1bp p1 late1n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight nmos gates of the switches
xl1cn p1b late1p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight pmos gates of the switches
xl1cp p1b late1p vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ eight pmos gates of the switches

* gap delay, phase 2
xgap2an gap2a nor2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the gap
xgap2ap gap2a nor2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the gap
xgap2bn gap2b gap2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the gap
xgap2bp gap2b gap2a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the gap
xgap2cn gap2c gap2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the gap
xgap2cp gap2c gap2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the gap
xgap2dn early2 gap2c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharpens the edge into the splitters
xgap2dp early2 gap2c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x nmos for equal edges

* early phase 2 and complement
xe2an early2n early2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay matched to the pass gate
xe2ap early2n early2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay matched to the pass gate
xe2tn early2 vdd early2p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, stands in for one inverter
xe2tp early2 vss early2p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always on, stands in for one inverter
xe2bn p2e early2n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ five plate switches
xe2bp p2e early2n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ five plate switches
xe2cn p2eb early2p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives no gate in the filter; a port for symmetry with p1eb
xe2cp p2eb early2p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xe2cn

* early to late delay, phase 2
xw2an wait2 early2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the early lead
xw2ap wait2 early2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the early lead
xw2bn late2 wait2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sharpens the edge into the splitters
xw2bp late2 wait2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x nmos for equal edges

* late phase 2 and complement
xl2an late2n late2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ delay matched to the pass gate
xl2ap late2n late2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ delay matched to the pass gate
xl2tn late2 vdd late2p vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ always on, stands in for one inverter
xl2tp late2 vss late2p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ always on, stands in for one inverter
xl2bn p2 late2n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ eight nmos gates of the switches
xl2bp p2 late2n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight nmos gates of the switches
xl2cn p2b late2p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight pmos gates of the switches
xl2cp p2b late2p vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ eight pmos gates of the switches
.ends clkgen
