* cf_inv: current follower of the crossing paths
.subckt cf_inv VDD VSS X Z VB NB PB ABN ABP
xcore VDD VSS X VB GP GN NB PB ABN ABP cf_core

* copy of the push-pull
* Z takes from its node what X takes from the node before it, as cf_ab's copies do, so along a
* crossing path the flow turns round once, at X, and D gets I_P - I_N with no inverting mirror.
* X is fed by a cf_ab copy and held at VB, so that copy sees its own core's drain voltage.
xmp1 Z GP smp1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrmp1 smp1 VDD VSS sky130_fd_pr__res_high_po w=1.41 l=215
xmn1 Z GN smn1 VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrmn1 smn1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=215

* second damping network at GP
* X is a pure capacitance here, so this loop has two integrators below the zero of cf_core's
* Rz Cz. 43 pF more at GP through about 74 k moves the zero well below the crossover (about 0.5 MHz).
xrz2 GP gz2 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xcz2 gz2 VDD sky130_fd_pr__cap_mim_m3_1 w=147 l=147
.ends cf_inv
