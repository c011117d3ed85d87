* cf_ab: class AB current follower with two copies (Elwan, Soliman, Ismail, Fig. 5)
.subckt cf_ab VDD VSS X Z1 Z2 VB NB PB ABN ABP
xcore VDD VSS X VB GP GN NB PB ABN ABP cf_core

* copies of the push-pull, one to one
* Z1 and Z2 take from their nodes what X takes from the input. Both drain into virtual
* grounds near VCM, as MP0 and MN0 drain into X, so they need no cascode. One copy against
* MP0/MN0 is about 15 nA sigma (1.4 mV for the LVT PMOS, 0.4 mV for the NMOS, gm/I about
* 20 /V with the degeneration), 10 mV of Vod through Rf.
xmp1 Z1 GP smp1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrmp1 smp1 VDD VSS sky130_fd_pr__res_high_po w=1.41 l=215
xmn1 Z1 GN smn1 VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrmn1 smn1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=215
xmp2 Z2 GP smp2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrmp2 smp2 VDD VSS sky130_fd_pr__res_high_po w=1.41 l=215
xmn2 Z2 GN smn2 VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrmn2 smn2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=215

* loop damping
* X is the virtual ground, on R1 and Rf (about 320 k at x1, 20 k at x32), so at x1 the loop gain
* is sixteen times that at x32. 150 k and 8 pF from X, open at DC, make X resistive above about
* 130 kHz and cut the loop gain at x1 alone, so the loop holds one integrator, GP, near its
* crossing at both codes. Rz Cz at GP stays small because it slows the loop at x32, whose virtual
* ground the differential loop needs fast.
xrz GP gz VSS sky130_fd_pr__res_high_po w=0.35 l=70
xcz gz VDD sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xrt X gx VSS sky130_fd_pr__res_high_po w=0.35 l=161
xct gx VSS sky130_fd_pr__cap_mim_m3_1 w=63 l=63
.ends cf_ab
