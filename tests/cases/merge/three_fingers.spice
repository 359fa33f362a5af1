* written for tests/test_merge_fingers.py: three narrow fingers of one nfet, the middle one drawn
* the other way round, a second device on other nets, two wide pfet fingers (7 um and over), a
* resistor, a MIM unit and wiring capacitors
.subckt blk VSS A B G
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0.4 ps=2.8 w=0.5 l=0.15
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.1 as=0.1 ps=0.7
+ w=0.5 l=0.15
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0.2 ps=1.4 w=0.5 l=0.15
X3 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1.5 l=0.15
X6 A G VDD VDD sky130_fd_pr__pfet_01v8 ad=2.5 pd=11 as=5 ps=21 w=10 l=1
X7 VDD G A VDD sky130_fd_pr__pfet_01v8 ad=2.5 pd=11 as=2.5 ps=11 w=10 l=1
X4 A B VSS sky130_fd_pr__res_high_po_2p85 l=262
X5 B VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Cw0 A B 1.5e-15
Cw1 A VSS 2e-15
.ends blk
