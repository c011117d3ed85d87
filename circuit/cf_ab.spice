* cf_ab: class AB current follower with two copies (architecture: Signal path; Elwan et al., Fig. 5).
* The current into Z1 and into Z2 equals the current into X, for both signs (class AB): Z1 and Z2
* take from their nodes what X takes from the input. (In the plan's convention, where Z is the
* current leaving Z, that is Z = -I_X: see cf_inv for why the signal path still differences.)
* cf_core holds X at VB (= VCM); MP1/MN1 and MP2/MN2 copy the push-pull MP0/MN0 one to one.
* The copies drain into virtual grounds near VCM (D of cf_out, X of cf_inv), as MP0/MN0 drain
* into X, so the drain voltages match and the copies need no cascode (Elwan et al., Section III).
* Current offset of one copy (I_sb 0.25 uA; W=8 L=8 with 50 k of source degeneration):
*   pfet_01v8_lvt: 10.9/8 = 1.4 mV, nfet_01v8: 3.4/8 = 0.4 mV, gm_eff/I ~ 20 /V with the
*   degeneration: ~ 10 nA for P, 3 nA for N; a copy against MP0/MN0 ~ 15 nA sigma, x Rf 640 k
*   = ~10 mV of Vod; resistor mismatch of the degeneration adds less.
* Current: cf_core ~4.9 + two copies at 0.25 = ~5.4 uA.
.subckt cf_ab VDD VSS X Z1 Z2 VB NB PB ABN ABP
xcore VDD VSS X VB GP GN NB PB ABN ABP cf_core
xmp1 Z1 GP smp1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrmp1 smp1 VDD VSS sky130_fd_pr__res_high_po w=1.41 l=215
xmn1 Z1 GN smn1 VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrmn1 smn1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=215
xmp2 Z2 GP smp2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrmp2 smp2 VDD VSS sky130_fd_pr__res_high_po w=1.41 l=215
xmn2 Z2 GN smn2 VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrmn2 smn2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=215
.ends cf_ab
