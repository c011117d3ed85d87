* cf_out: cascoded output current follower, D -> HZ (architecture: Signal path).
* D is a low-impedance input held at VB (= VCM) by a regulated cascode: the pair MD/MR drives the
* gate of the common-gate MCG so that D sits at VB, whatever current enters it. MCG carries
* I_s - I_D, where I_D is the current into D and I_s ~ 2.3 uA the sink at D; HZ gets
*   I(out of HZ, down through MCG) = I_s - I_D.
* The source at HZ (MPT, gate VC from the CMFB) sets the output leg's common-mode current: the
* common-mode loop acts here and only here (design review R1).
* D sits at VCM, as the cf_ab copies' X does, so those copies see their own drain voltage.
* Zt: looking down into MCG the regulated cascode gives ~ A gm ro^2 (GOhm); looking up, the eight
* MPT's ro in parallel (~10 MOhm at 2.2 uA, L=4, estimated): with out_ab's gain of ~40 that is
* some 400 MOhm of DC transresistance (estimate; the ac bench measures the resulting gain error).
* HZ sits only one V_SG (out_ab's LVT PMOS) below VDD, which leaves no room for a PMOS cascode.
* Current: I_s 2.3 + regulating pair 0.5 = 2.8 uA (the source at HZ is I_s coming back).
.subckt cf_out VDD VSS D HZ VB VC NB
* the sink at D, I_s ~ 2.3 uA: six devices of the bias unit's W/L at L=16, one instance each.
* Their current noise counts at the input as a current at VG, times R1: L=16 for low flicker
* (at W=1 L=4 each put 21 nV/rtHz at the input, noise bench, tt). I_s is also the input range of
* this class A follower: with 1.15 uA, a common-mode current that the crossing path had not yet
* cancelled at power-up drove D to VDD and the outputs latched at VDD at x1 (startup bench, tt).
xms1 D NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms2 D NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms3 D NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms4 D NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms5 D NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms6 D NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* common gate: LVT so that its gate (D + V_GS, ~1.4 V) stays under the pair's load at 1.7 V
xmcg HZ cg D VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* regulating pair: a rise of D pulls cg down (MD drains at cg), MCG takes less, D falls back
xmd cg D rt VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr rd VB rt VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrt1 rt NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrt2 rt NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrl1 rd rd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrl2 cg rd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the regulating loop's dominant pole: 0.5 pF at cg puts its crossover near gm(MD)/(2 pi C) ~ 1 MHz,
* far below the pole of D (gm(MCG)/C_D, tens of MHz). cf_out alone at tt with 50 fF at D: 0.2 V of
* sustained ringing without it, none with it.
xccg cg VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* output leg source, common-mode controlled: eight units mirror the CMFB diode of four (~2.2 uA
* at rest)
xmpt1 HZ VC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt2 HZ VC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt3 HZ VC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt4 HZ VC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt5 HZ VC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt6 HZ VC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt7 HZ VC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt8 HZ VC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cf_out
