* core, extracted: fingers, a stack with an unnamed middle, resistor segments, dummies
.subckt core VDD VSS INP INN OUT NB
X0 xp_o1 INP xp_tail VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X1 xp_tail INP xp_o1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X2 OUT INN xp_tail VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X3 xp_tail NB net_4_2_1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X4 net_4_2_1 NB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X5 VDD net_7_1_3 VSS sky130_fd_pr__res_high_po_1p41 l=10
X6 net_7_1_3 xp_o1 VSS sky130_fd_pr__res_high_po_1p41 l=10
X7 VDD OUT VSS sky130_fd_pr__res_high_po_1p41 l=20
X8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X9 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends core
