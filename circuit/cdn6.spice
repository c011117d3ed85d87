* cdn6: 6-bit trim current division between the virtual grounds A (VGP) and B (VGN)
* I_T = VCM / (2 R_T), R_T = 53 units: 0.42 uA, LSB 13.3 nA of I(A) - I(B), 8.5 mV of Vod across
* Rf; span and LSB follow Rf/R_T, not the corner

* level-1 unit: W=1 L=160 as eight L=20 devices in series, because the kit's bins stop at L=20.2
* 53 nA at Vov ~0.3 V; 160 um2 gives about 0.2 % of current a unit, 0.05 LSB of msb dnl
.subckt cdn6_nu d g s b
xn1 d  g m1 b sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 m1 g m2 b sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 m2 g m3 b sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 m3 g m4 b sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn5 m4 g m5 b sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn6 m5 g m6 b sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn7 m6 g m7 b sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn8 m7 g s  b sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cdn6_nu

* diode unit of VG: W=1 L=39.8 as two L=19.9 devices in series
* two high, because diode-connected stacks of three or more at nA stall Newton at nearly every
* step of the power-up while VDD is below 0.35 V; L = 19.9 centres I_T on the corners
.subckt cdn6_du d g s b
xn1 d  g m1 b sky130_fd_pr__nfet_01v8 w=1 l=19.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 m1 g s  b sky130_fd_pr__nfet_01v8 w=1 l=19.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cdn6_du

* mirror unit of the reference: W=0.8 L=40 lvt as two L=20 devices in series
* lvt keeps G at 0.78 V or more at ss, 1.7 V, -20 C; about 0.5 % on the 8:15 ratio
.subckt cdn6_pu d g s b
xp1 d  g m1 b sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 ad=0.232 as=0.232 pd=2.18 ps=2.18
xp2 m1 g s  b sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 ad=0.232 as=0.232 pd=2.18 ps=2.18
.ends cdn6_pu

.subckt cdn6 VDD VSS VCM A B T0 T1 T2 T3 T4 T5 NB PB

* reference amplifier holds X at VCM across R_T
* the gates of the 23 mirror units (~4 pF at G) make the dominant pole; the tail stays near 40 nA
* so that the pole of X (R_T with its own poly capacitance) sits above crossover
xmt  TL  NB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ tail from NB: W/L 1/32 against the 0.25 uA unit's 1/4; 39 nA simulated at tt
xm1  G   VCM TL  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ input at VCM; LVT keeps TL >= 0.42 V (tail VDS-VDsat >= 0.32 V at ss cold)
xm2  D2  X   TL  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ input at X; 16 um2: 1.4 mV VT sigma, 0.2 % of span
xm3  D2  D2  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ mirror load, short: its pole stays above 1 MHz
xm4  G   D2  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ X < VCM pulls G down, opening the PMOS units
* start-up: G rides up with VDD while X = 0, so xms pulls G down until X passes ~0.3 V
* at X = VCM it has VGS = 0 and VSB = 0.9 V, and leaks pA
xms  G   VCM X   VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 15 units into X (VCM/R_T, 0.85 uA), 8 into VG (0.45 uA)
xr1  X  G VDD VDD cdn6_pu
xr2  X  G VDD VDD cdn6_pu
xr3  X  G VDD VDD cdn6_pu
xr4  X  G VDD VDD cdn6_pu
xr5  X  G VDD VDD cdn6_pu
xr6  X  G VDD VDD cdn6_pu
xr7  X  G VDD VDD cdn6_pu
xr8  X  G VDD VDD cdn6_pu
xr9  X  G VDD VDD cdn6_pu
xr10 X  G VDD VDD cdn6_pu
xr11 X  G VDD VDD cdn6_pu
xr12 X  G VDD VDD cdn6_pu
xr13 X  G VDD VDD cdn6_pu
xr14 X  G VDD VDD cdn6_pu
xr15 X  G VDD VDD cdn6_pu
xc1  VG G VDD VDD cdn6_pu
xc2  VG G VDD VDD cdn6_pu
xc3  VG G VDD VDD cdn6_pu
xc4  VG G VDD VDD cdn6_pu
xc5  VG G VDD VDD cdn6_pu
xc6  VG G VDD VDD cdn6_pu
xc7  VG G VDD VDD cdn6_pu
xc8  VG G VDD VDD cdn6_pu

* R_T, 53 resistor units
xrt1  X   r1  VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt2  r1  r2  VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt3  r2  r3  VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt4  r3  r4  VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt5  r4  r5  VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt6  r5  r6  VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt7  r6  r7  VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt8  r7  r8  VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt9  r8  r9  VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt10 r9  r10 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt11 r10 r11 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt12 r11 r12 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt13 r12 r13 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt14 r13 r14 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt15 r14 r15 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt16 r15 r16 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt17 r16 r17 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt18 r17 r18 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt19 r18 r19 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt20 r19 r20 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt21 r20 r21 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt22 r21 r22 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt23 r22 r23 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt24 r23 r24 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt25 r24 r25 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt26 r25 r26 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt27 r26 r27 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt28 r27 r28 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt29 r28 r29 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt30 r29 r30 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt31 r30 r31 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt32 r31 r32 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt33 r32 r33 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt34 r33 r34 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt35 r34 r35 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt36 r35 r36 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt37 r36 r37 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt38 r37 r38 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt39 r38 r39 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt40 r39 r40 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt41 r40 r41 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt42 r41 r42 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt43 r42 r43 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt44 r43 r44 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt45 r44 r45 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt46 r45 r46 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt47 r46 r47 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt48 r47 r48 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt49 r48 r49 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt50 r49 r50 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt51 r50 r51 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt52 r51 r52 VSS sky130_fd_pr__res_high_po w=1.41 l=85.635
xrt53 r52 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=85.635

* VG: two diode units take the copy, so I_T follows it; the short stack conducts 5 to 7 % more
* than a level-1 unit at equal W/L and VG (more when hot), so the copy is 8 of 23 mirror units
* and I_T stays within 1.3 % of the eight-high diodes' at every corner
xg1 VG VG VSS VSS cdn6_du
xg2 VG VG VSS VSS cdn6_du

* level 1: eight identical units, four for T5, two for T4, one for T3 and the feeder of level 2
* identical units with one gate and one source share a current by symmetry in any region; a
* Bult-Geelen R-2R ladder of series devices did not divide exactly in the kit's models (0.36 LSB
* of offset at T = 32 with five devices a ladder element)
* feeder drain margin 0.19 V (Y 0.43..0.52 V over the corners)
xu1 L5 VG VSS VSS cdn6_nu
xu2 L5 VG VSS VSS cdn6_nu
xu3 L5 VG VSS VSS cdn6_nu
xu4 L5 VG VSS VSS cdn6_nu
xu5 L4 VG VSS VSS cdn6_nu
xu6 L4 VG VSS VSS cdn6_nu
xu7 L3 VG VSS VSS cdn6_nu
xu8 Y  VG VSS VSS cdn6_nu

* level 2: eight units split the feeder's eighth, four for T2, two for T1, one for T0, one to A
* lvt so that Y stays high enough for the feeder to stay pinched; 64 um2 gives ~0.05 LSB at T2
xs1 L2 VG Y VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2 L2 VG Y VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs3 L2 VG Y VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs4 L2 VG Y VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs5 L1 VG Y VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs6 L1 VG Y VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs7 L0 VG Y VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs8 LT VG Y VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* steering: Tk = 1 draws share k from B, Tk = 0 from A, so I(A) - I(B) rises with T
* A and B meet only through pinched drains and off switches (R_AB in the gigohm range)
* on switches drop 2..4 mV at 0.21 uA, so every group sees nearly the same drain
xsa5 A T5B L5 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb5 B T5  L5 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa4 A T4B L4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb4 B T4  L4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa3 A T3B L3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb3 B T3  L3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa2 A T2B L2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb2 B T2  L2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa1 A T1B L1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb1 B T1  L1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa0 A T0B L0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb0 B T0  L0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst  A VDD LT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ terminating unit to A, always on

* trim complements
xip5 T5B T5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin5 T5B T5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip4 T4B T4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin4 T4B T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip3 T3B T3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin3 T3B T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip2 T2B T2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin2 T2B T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip1 T1B T1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin1 T1B T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip0 T0B T0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin0 T0B T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends cdn6
