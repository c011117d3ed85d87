* cf_core: virtual ground of the class AB current followers (after Elwan, Soliman, Ismail)
.subckt cf_core VDD VSS X VB GP GN NB PB ABN ABP

* error pair, X against VB
* A rise of X raises GP, turns MP0 down and MN0 up, and pulls X back. X's voltage noise
* reaches the output times 1 + Rf/R1, so this is an input pair: LVT W=100 L=4 at 2 uA a side
* (5.5/20 = 0.28 mV of offset each).
xmx ea X tail VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=4 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xmv GP VB tail VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=4 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xmt tail NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 m=17 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 4.2 uA, common mode: one draw serves

* load mirror
* 100 k of source degeneration (0.2 V at 2 uA) leaves the resistors' 4kT/R above the devices'
* flicker: about 7 nV/rtHz at X through gm(MX).
xrl1 VDD sl1 VSS sky130_fd_pr__res_high_po w=1.41 l=430
xrl2 VDD sl2 VSS sky130_fd_pr__res_high_po w=1.41 l=430
xml1 ea ea sl1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xml2 GP ea sl2 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* bleeds
* A small sink on ea keeps the mirror defined while X runs far below VB at power-up; its twin
* on GP keeps the balance.
xmbl1 ea NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbl2 GP NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* floating class AB pair, 0.60 uA in MB and 0.18 uA in MA from two 0.39 uA sinks (op at tt)
* The current noise of the I_ab source and sink reaches X divided by gm(MX). As single W=4 L=16
* devices, cf_ab's four sinks made 16 % of the output noise at x32. Each sink is now three
* W=9 L=12 devices in series on NB, whose lower two sit in triode and degenerate the top one:
* four times less noise in power. Poly degeneration did as well at tt, but I_ab then rose with
* temperature (+19 % at ff_hot), moved the push-pull standby and cost up to 2.5 deg of this
* loop's margin. Every gate on NB is charged by IBIAS alone at power-on, so the stacks are kept
* at about twice the old gate area; six times as much slowed the power-up past 100 us at ss_hot.
xmab1 GP PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=16 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmab2 GP PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=16 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmb GP ABN GN GN sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ body at source (deep n-well): no body effect on I_sb
xma GN ABP GP GP sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbs1 GN NB sbs1 VSS sky130_fd_pr__nfet_01v8 w=9 l=12 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmbt1 sbs1 NB sbt1 VSS sky130_fd_pr__nfet_01v8 w=9 l=12 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmbu1 sbt1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=12 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmbs2 GN NB sbs2 VSS sky130_fd_pr__nfet_01v8 w=9 l=12 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmbt2 sbs2 NB sbt2 VSS sky130_fd_pr__nfet_01v8 w=9 l=12 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmbu2 sbt2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=12 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
* The floating pair (1/gm about 140 k) drives the gates on GN with a pole that only the NMOS
* half of the loop sees. 8 pF carries GP to GN above it, and keeps the loop's margin while
* MN0 carries the common-mode current of the input range (2.5 uA at x32).
xcgg GP GN sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* push-pull at X
* MP0 is LVT so that V_SG(MP0) + V_SG(MA) and a sink fit in 1.7 V at ss, -20 C. W=8 L=8
* because their current noise reaches the input through R1. 50 k of degeneration caps their gm
* at large currents and makes the copies match better.
xmp0 X GP smp0 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrmp0 smp0 VDD VSS sky130_fd_pr__res_high_po w=1.41 l=215
xmn0 X GN smn0 VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrmn0 smn0 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=215
.ends cf_core
