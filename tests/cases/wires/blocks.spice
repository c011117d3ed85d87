* two blocks under one assembly, for the wire-load estimate
.subckt docent_gain VDD VSS IN OUT
xa VDD VSS IN MID amp
xb VDD VSS MID OUT amp
.ends docent_gain
.subckt amp VDD VSS A Y
xm1 Y A s VSS sky130_fd_pr__nfet_01v8 w=1 l=1
xm2 s A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
xr1 VDD Y VSS sky130_fd_pr__res_high_po w=1.41 l=10
xc1 Y A sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends amp
