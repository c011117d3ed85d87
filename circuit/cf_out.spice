* cf_out: cascoded output current follower, D to HZ
.subckt cf_out VDD VSS D HZ VB VC NB

* sink at D, I_s about 2.3 uA
* I_s is the input range of this class A follower: at 1.15 uA the common mode that the
* crossing path had not yet cancelled at power-up drove D to VDD and latched the outputs at x1.
* L=16 because their current noise counts at the input as a current at VG, times R1.
xms1 D NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms2 D NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms3 D NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms4 D NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms5 D NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms6 D NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
* Eight units on VC, the CMFB's output; about 2.2 uA at rest.
xmpt1 HZ VC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt2 HZ VC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt3 HZ VC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt4 HZ VC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt5 HZ VC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt6 HZ VC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt7 HZ VC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt8 HZ VC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cf_out
