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

* loop damping, open at DC
* X has no DC path but the push-pull's drains, so the crossing path hands D exactly the copy's
* current and the output common mode keeps its cancellation; a resistor from X to VB stole
* 1.5 % of it and put a right-half-plane pole in the common-mode loop. 46 k and 12 pF make X
* resistive above about 290 kHz, so from there to past the crossing (0.4 to 2 MHz) the loop holds
* one integrator, GP, whose phase 4 pF through 65 k lifts further near the crossing. A larger
* resistor at X crosses too high once 2.5 uA of input common mode doubles the push-pull's gm; a
* smaller one leaves too little lead at 0.9 V.
xrz GP gz VSS sky130_fd_pr__res_high_po w=0.35 l=70
xcz gz VDD sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xrt X gx VSS sky130_fd_pr__res_high_po w=0.35 l=50
xct gx VSS sky130_fd_pr__cap_mim_m3_1 w=77 l=77
.ends cf_inv
