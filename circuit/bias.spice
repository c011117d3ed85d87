* bias: mirrors IBIAS to every block and makes the class AB references.
* IBIAS (1 uA from a source at VDD) enters four NMOS diode units at NB: the pin IBIAS is the net NB. Every block
* copies NB (NMOS sinks) or PB (PMOS sources) with the unit devices of the block interfaces page
* (nfet_01v8 W=1 L=4 sinks 0.25 uA at NB; pfet_01v8 W=1 L=4 sources 0.25 uA at PB).
* ABN, ABP: gates of the floating class AB pairs (Monticelli), one translinear stack each:
*   ABN = VGS(nfet W=8 L=8 at 0.25 uA) + VGS(nfet W=2 L=2 at 0.25 uA)
*   ABP = VDD - VSG(pfet_lvt W=8 L=8 at 0.25 uA) - VSG(pfet_lvt W=2 L=2 at 0.25 uA)
* (W=8 L=8 twins the push-pull devices of cf_core, W=2 L=2 the floating devices)
* so the push-pull standby current of each class AB stage is a ratio of IBIAS, whatever VDD.
* Current: 1 (IBIAS) + 0.25 (PB) + 0.25 (ABN) + 0.25 (ABP) = 1.75 uA.
.subckt bias VDD VSS NB PB ABN ABP
* IBIAS diode: four units, one instance each (m would share one mismatch draw)
xd1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PB: one NMOS unit pulls 0.25 uA through the PMOS unit diode
xnp PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ABN stack: PMOS unit sources 0.25 uA into two NMOS diodes (the level of the output NMOS gate plus
* the floating NMOS's VGS). The upper diode's body is at its source: deep n-well in layout, so
* body effect cannot move the standby current (the plan's translinear-loop rule).
xpabn ABN PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnab1 ABN ABN nab1 nab1 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnab2 nab1 nab1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ABP stack: two LVT PMOS diodes from VDD, sunk by one NMOS unit. LVT because two V_SG and a sink
* must fit in 1.7 V at ss, -20 C (pfet_01v8 alone needs 1.1 V there).
xpab1 pab1 pab1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpab2 ABP ABP pab1 pab1 sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnabp ABP NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
