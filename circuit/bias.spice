* bias: NB and PB for the unit sinks and sources, ABN and ABP for the class ab pairs

.subckt bias VDD VSS NB PB ABN ABP

* ibias diode, four units
xd1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pb diode, one unit
xnp PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pb start-up
* PB carries about 20 pF of source gates and rides up with VDD at power-on; the unit alone then
* slews it back by 0.25 uA. While the copy xsp carries less than the half-unit sink xss, pbs
* stays low, the inverter holds pbu high and xpd pulls PB down. At rest xsp takes twice the
* sink, so pbs sits near VDD and pbu at VSS.
xsp pbs PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xss1 pbs NB pss VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xss2 pss NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiu pbu pbs VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin pbu pbs VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd PB pbu VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* abn: level of the output nmos gate plus the floating nmos, twins of cf_core's W=8 L=8 and W=2 L=2
* the upper diode's body is at its source (deep n-well in layout), so body effect leaves the
* standby current alone
xpabn ABN PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnab1 ABN ABN nab1 nab1 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnab2 nab1 nab1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* abp: two lvt diodes from VDD, because two V_SG and a sink must fit in 1.7 V at ss, -20 C
xpab1 pab1 pab1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpab2 ABP ABP pab1 pab1 sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnabp ABP NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
