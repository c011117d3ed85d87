* out_ab: class AB push-pull output stage with Miller compensation

.subckt out_ab VDD VSS HZ OUT ABN ABP NB PB

* floating class ab pair carries HZ to HZN, the gate of the nmos output
* source and sink: their current noise reaches the input as a current at VG, times R1 (at W=1
* L=4 each sink put 21 nV/rtHz at the input). The sinks at HZN have 200 k in each source
* (75 mV), which cuts their noise five times. The sources stay plain: degenerated, they raised
* HZ's resistance and the differential loop's DC gain by 12 dB, and at ss_cold its dominant
* pole fell to 16 Hz, too near the stab bench's 10 Hz start for the sign of its DC gain to
* be read.
xmab1 HZ PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=16 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmab2 HZ PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=16 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmb HZ ABN HZN HZN sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma HZN ABP HZ HZ sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbs1 HZN NB sbs1 VSS sky130_fd_pr__nfet_01v8 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrbs1 sbs1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=215
xmbs2 HZN NB sbs2 VSS sky130_fd_pr__nfet_01v8 w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrbs2 sbs2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=215

* outputs eight times the bias stacks' W=8 L=8 diodes: 1.3 uA at rest (tt op)
* 0.5 uA at the thd row's 0.25 V peak, under half the standby, so the stage stays class ab
xmpo OUT HZ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmno OUT HZN VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=8 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

* miller cc 7.5 pF with rz 10 k, about 1/gm of the outputs, moving the zero out to gm_o/CL
* the differential bandwidth is 1/(pi Rf Cc) because both HZ nodes take the whole I_P - I_N;
* cc is sized for Rf of 57 units at fine code 5 (23 kHz at x32 at the crossing ff_high_rc), not
* switched with F, which would bring the fine code into norton
xrz OUT oz VSS sky130_fd_pr__res_high_po w=1.41 l=42.6
xcc HZ oz sky130_fd_pr__cap_mim_m3_1 w=61.2 l=61.2
.ends out_ab
