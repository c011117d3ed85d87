* cf_out: cascoded output current follower, D to HZ
.subckt cf_out VDD VSS D HZ VB VC NB

* sink at D, I_s about 2.3 uA
* I_s is the input range of this class A follower: at 1.15 uA the common mode that the
* crossing path had not yet cancelled at power-up drove D to VDD and latched the outputs at x1.
* Their current noise counts at the input times R1. 200 k in each source (75 mV) cuts it
* about five times in power, resistors included, against plain W=4 L=16 units; W=12 L=8 keeps
* 0.38 uA each with little gate area on NB.
xms1 D NB ss1 VSS sky130_fd_pr__nfet_01v8 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrs1 ss1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=215
xms2 D NB ss2 VSS sky130_fd_pr__nfet_01v8 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrs2 ss2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=215
xms3 D NB ss3 VSS sky130_fd_pr__nfet_01v8 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrs3 ss3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=215
xms4 D NB ss4 VSS sky130_fd_pr__nfet_01v8 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrs4 ss4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=215
xms5 D NB ss5 VSS sky130_fd_pr__nfet_01v8 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrs5 ss5 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=215
xms6 D NB ss6 VSS sky130_fd_pr__nfet_01v8 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrs6 ss6 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=215
* common gate
* LVT and wide, in weak inversion, so that its gate (D + V_GS) leaves the regulator's load
* room to stay saturated at ss, 1.7 V, -20 C.
xmcg HZ cg D VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* regulating pair
* A rise of D pulls cg down and MCG takes less, so D falls back. L=4 on the pair and its load
* for gain, which holds D within 5 mV of VB at every corner.
xmd cg D rt VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr rd VB rt VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrt1 rt NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrt2 rt NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrl1 rd rd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrl2 cg rd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xccg cg VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16   $ 0.5 pF: dominant pole, far below the pole of D

* output leg source, common-mode controlled
* Eight units on VC, the CMFB's output; about 2.2 uA at rest. 200 k in each source, for the
* same reason as the sinks at D: plain W=1 L=4 units made 12 % of the output noise, mostly
* flicker, and make a sixth of that with the resistors. W=6 holds VC within 15 mV of the
* CMFB's diode at tt.
xmpt1 HZ VC spt1 VDD sky130_fd_pr__pfet_01v8 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrpt1 spt1 VDD VSS sky130_fd_pr__res_high_po w=0.35 l=215
xmpt2 HZ VC spt2 VDD sky130_fd_pr__pfet_01v8 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrpt2 spt2 VDD VSS sky130_fd_pr__res_high_po w=0.35 l=215
xmpt3 HZ VC spt3 VDD sky130_fd_pr__pfet_01v8 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrpt3 spt3 VDD VSS sky130_fd_pr__res_high_po w=0.35 l=215
xmpt4 HZ VC spt4 VDD sky130_fd_pr__pfet_01v8 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrpt4 spt4 VDD VSS sky130_fd_pr__res_high_po w=0.35 l=215
xmpt5 HZ VC spt5 VDD sky130_fd_pr__pfet_01v8 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrpt5 spt5 VDD VSS sky130_fd_pr__res_high_po w=0.35 l=215
xmpt6 HZ VC spt6 VDD sky130_fd_pr__pfet_01v8 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrpt6 spt6 VDD VSS sky130_fd_pr__res_high_po w=0.35 l=215
xmpt7 HZ VC spt7 VDD sky130_fd_pr__pfet_01v8 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrpt7 spt7 VDD VSS sky130_fd_pr__res_high_po w=0.35 l=215
xmpt8 HZ VC spt8 VDD sky130_fd_pr__pfet_01v8 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrpt8 spt8 VDD VSS sky130_fd_pr__res_high_po w=0.35 l=215
.ends cf_out
