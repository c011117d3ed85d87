* cf_inv: the current follower of the crossing paths (architecture: Signal path, design review R2).
* Convention of the plan: I_X is the current into X, Z the current that leaves Z for the next node.
* Here Z = -I_X: the push-pull copy MP1/MN1 takes from its Z node exactly what X takes from the
* node before it (Elwan et al.'s plain follower, Fig. 5). cf_ab's copies do the same, so along a
* crossing path (cf_ab Z2 -> cf_inv X -> cf_inv Z -> D) the flow turns round once at the node
* between them, and D gets I_P - I_N with no mirror added: fewer devices, less offset and noise
* than inverting mirrors (Elwan et al., Fig. 11) in either block.
* X is fed by a cf_ab copy, a high impedance: cf_core holds it at VB so that the copy feeding it
* sees the same drain voltage as its own X.
* Current offset: as one cf_ab copy (see cf_ab).
* Current: cf_core ~4.9 + one copy at 0.25 = ~5.2 uA.
.subckt cf_inv VDD VSS X Z VB NB PB ABN ABP
xcore VDD VSS X VB GP GN NB PB ABN ABP cf_core
xmp1 Z GP smp1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrmp1 smp1 VDD VSS sky130_fd_pr__res_high_po w=1.41 l=215
xmn1 Z GN smn1 VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrmn1 smn1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=215
.ends cf_inv
