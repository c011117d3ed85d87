* out_ab: class AB push-pull output stage with Miller compensation (architecture: Blocks).
* HZ is the gate of the LVT PMOS MPO; the floating pair MA/MB (Monticelli) carries HZ to HZN,
* the gate of MNO, so both output devices move together (class AB).
* Translinear loops against the bias stacks (ABN: two NMOS diodes, ABP: two LVT PMOS diodes, each
* W=8 L=8 for the output-device level and W=2 L=2 for the floating device, at 0.25 uA): MA, MB W=2 L=2; MPO, MNO W=64 L=8, eight times the diode: 1.3 uA at rest (operating
* point, tt; the floating pair carries ~0.4 uA a device here, not 0.25).
* Load per side: Rf 640 k and the CMFB sense 2 MOhm to VCM, 5 pF. At 0.25 V peak the stage gives
* 0.5 uA, under half its standby: mildly class AB at the THD row's swing, even orders cancel
* differentially (THD -90.5 dB or better at every corner, signoff run).
* Compensation: Cc 10 pF from OUT to HZ through Rz. Differential f_-3dB = 1/(pi Rf Cc) = 50 kHz
* at tt, 62 kHz measured at x32 (ac bench; design review R3: both HZ nodes take the whole
* I_P - I_N). Rz (10 k) ~ 1/gm(MPO+MNO) at 1.3 uA (~13 k) moves the Miller zero out to the
* output pole gm_o/C_L ~ 2 MHz.
* Current: I_ab ~0.8 + output 1.3 = ~2.1 uA.
.subckt out_ab VDD VSS HZ OUT ABN ABP NB PB
* I_ab source and sink at L=16 (W balanced as in cf_core): a current noise at HZ or HZN counts at
* the input as a current at VG (the followers carry current one to one), times R1; the unit size
* (W=1 L=4) put 21 nV/rtHz at the input per sink device (noise bench, tt)
xmab1 HZ PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=16 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmab2 HZ PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=16 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmb HZ ABN HZN HZN sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma HZN ABP HZ HZ sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbs1 HZN NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbs2 HZN NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpo OUT HZ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmno OUT HZN VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=8 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
* Miller: Rz (10 k, res_high_po) in series with Cc (MIM, 2 fF/um2: 70.6 x 70.6 um ~ 10 pF)
xrz OUT oz VSS sky130_fd_pr__res_high_po w=1.41 l=42.6
xcc HZ oz sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
.ends out_ab
