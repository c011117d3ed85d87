* schematic of a small pair for the extracted-name tests
.subckt pair VDD VSS A B OUT NB
xma o1 A tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1
xmb OUT B tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1
xmt tail NB st VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmu st NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xr1 VDD o1 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2 VDD OUT VSS sky130_fd_pr__res_high_po w=1.41 l=20
xc1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends pair

.subckt core VDD VSS INP INN OUT NB
xp VDD VSS INP INN OUT NB pair
.ends core
