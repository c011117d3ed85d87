* cdn6: trim current-division network of docent-gain (SKY130, hand-written)
*
* Job (architecture document, Budgets: Trim; design review R4, R6): a reference current
* I_T = k VCM / R_T, split into 64 equal parts that the trim code T[5:0] steers to the two
* virtual grounds A (= VGP) and B (= VGN), which the class AB followers hold at VCM = 0.9 V.
*
*   R_T = 53 units of 20.0 k (res_high_po, one instance each), k = 1/2:
*   I_T = 0.9 V / 1.06 M / 2 = 0.4245 uA, LSB of I(A) - I(B) = 2 I_T / 64 = 13.3 nA,
*   8.49 mV of Vod across Rf = 32 units; short side of the span 31 LSB = 263 mV. Span and LSB
*   are I_T Rf = VCM (Rf / R_T) / 2: a ratio of the same unit, not a corner (R6).
*
* Division (Bult and Geelen, "An inherently linear and compact MOST-only current division
* technique", IEEE JSSC 1992; Elwan et al., Fig. 9 and its text): identical MOS units with one
* gate voltage VG and one source node share a current exactly, in any region. Two levels:
*   level 1: eight identical units from VSS: four for T5, two for T4, one for T3, and one
*            (the feeder) that carries I_T/8 into node Y;
*   level 2: eight identical units from Y split that eighth again: four for T2, two for T1,
*            one for T0 and one terminating unit.
* Why not the R-2R ladder of Fig. 9: in the kit's BSIM4 models the ladder's triode series
* devices and its saturated legs do not divide alike (each device's mobility is taken at its
* own source). Simulated here at tt, ladder of units made of 5 series devices: 0.36 LSB of
* offset at T = 32 and 0.70 LSB of DNL at the MSB; 20 series devices: 0.09 and 0.18 LSB. Units
* in parallel at one operating point divide by symmetry, so mismatch is the only error left.
*
* Direction and sign: the units are NMOS and sink; each group's drain node Lk is pinched
* (saturated) and reaches A or B through a switch, so A and B meet only through pinched drains
* and off switches (R_AB in the gigohm range, design review R4). Bit Tk = 1 draws share k from
* B, Tk = 0 from A, and the terminating 1/64 unit draws from A: I(A) - I(B) then rises with T
* exactly as with shares sourced into A (docs/interfaces.md, Trim sign), and is zero at T = 32.
* The common mode is I_T/2 = 0.21 uA drawn OUT of each of A and B (not into them).
* A PMOS array sourcing into A and B was not taken: its second level (pinched units between a
* node below VDD - 0.4 V and outputs at 0.9 V, one gate voltage) has no room at ss, 1.7 V, and a
* single level of 64 units of 6.6 nA needs several times the area for the same DNL.
* No matched sources return the common-mode share: the followers absorb 0.21 uA (they must take
* +-2.5 uA, R9), while a pair of 0.21 uA sources from PB units (W=1 L=4, 5.9 mV um, weak
* inversion) would add about 18 nA sigma of differential current, 11 mV at the output.
*
* Current: I_ref = VCM/R_T 0.85 uA, copy 0.42 uA (VG), amplifier 0.04 uA, all from VDD
* (1.31 uA simulated at tt), and I_T 0.42 uA from A and B: 1.73 uA in all.
* Simulated with the block bench (cdn6 block bench): tt, ss and ff, hot and cold, nominal;
* and 20 mismatch seeds at tt (tt_mm, op only): DNL 0.07 LSB mean, 0.15 max; span sigma 0.55 %.
*
* Ports: VDD VSS; VCM (gate load only); A B (virtual grounds); T0..T5 (0 or VDD); NB (gate of
* the NMOS sinks: nfet_01v8 W=1 L=4 sinks 0.25 uA, docs/interfaces.md); PB (not used here).

* Level-1 unit, one W=1 L=160 nfet_01v8 as 8 devices of L=20 in series (the kit's bins stop at
* L=20.2; series devices with one gate are one longer device). 53 nA each at Vov ~0.3 V:
* 160 um2 each, sigma(VT) 0.32 mV with the kit's narrow-width factor, about 0.2 % of current;
* MSB group is 4 units against 4, so MSB DNL sigma is about 22 x 0.2 % = 0.05 LSB.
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

* Mirror unit of the reference, one W=0.8 L=40 pfet_01v8_lvt as 2 devices of L=20 in series.
* 53 nA each at Vov ~0.37 V (strong inversion: current sigma ~1.1 % a unit, 0.5 % on the
* 8:16 ratio). LVT so that the gate G stays >= 0.78 V at ss, 1.7 V, -20 C, inside the
* amplifier's output range.
.subckt cdn6_pu d g s b
xp1 d  g m1 b sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 ad=0.232 as=0.232 pd=2.18 ps=2.18
xp2 m1 g s  b sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 ad=0.232 as=0.232 pd=2.18 ps=2.18
.ends cdn6_pu

.subckt cdn6 VDD VSS VCM A B T0 T1 T2 T3 T4 T5 NB PB

* ---- reference: a small amplifier forces X = VCM across R_T ----
* Loop: X -> XM2 -> mirror -> G -> PMOS units -> X. The dominant pole is G (the 24 mirror
* units' gates, ~4 pF); the second is X (R_T 1.06 M with its own poly capacitance). The tail
* is kept small (~40 nA) for phase margin: simulated loop gain ~55 dB, margin 61 deg (ss,
* 1.7 V, -20 C) to 76 deg (ff, 1.98 V, 85 C), crossover 85..150 kHz (loop broken at XM2's gate).
xmt  TL  NB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ tail from NB: W/L 1/32 against the 0.25 uA unit's 1/4; 39 nA simulated at tt
xm1  G   VCM TL  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ input at VCM; LVT keeps TL >= 0.42 V (tail VDS-VDsat >= 0.32 V at ss cold)
xm2  D2  X   TL  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ input at X; 16 um2: 1.4 mV VT sigma, 0.2 % of span
xm3  D2  D2  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ mirror load, short: its pole stays above 1 MHz
xm4  G   D2  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ X < VCM pulls G down, opening the PMOS units
* Start-up: at power-up G rides up with VDD and X = 0; XMS (gate VCM, source X) then pulls G
* down until X passes ~0.3 V. At X = VCM it has VGS = 0 with VSB = 0.9 V: off (pA).
xms  G   VCM X   VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS units: 16 into X (I_ref = VCM/R_T = 0.85 uA), 8 into VG (0.42 uA): k of 1/2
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
xr16 X  G VDD VDD cdn6_pu
xc1  VG G VDD VDD cdn6_pu
xc2  VG G VDD VDD cdn6_pu
xc3  VG G VDD VDD cdn6_pu
xc4  VG G VDD VDD cdn6_pu
xc5  VG G VDD VDD cdn6_pu
xc6  VG G VDD VDD cdn6_pu
xc7  VG G VDD VDD cdn6_pu
xc8  VG G VDD VDD cdn6_pu

* R_T: 53 units of the project's 20.0 k res_high_po (docs/interfaces.md, Resistor unit)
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

* ---- VG: replica of the level-1 array, diode-connected ----
* Eight units carry the 0.42 uA copy, so I_T = the copy: VG 0.83..0.86 V at the corners simulated.
* Its drains sit at VG ~0.84 V, near the array's 0.9 V, so CLM does not move the ratio. Eight
* (not fewer) so that VG's own time constant, C(VG)/gm ~5 us, keeps power-up settling short.
xg1 VG VG VSS VSS cdn6_nu
xg2 VG VG VSS VSS cdn6_nu
xg3 VG VG VSS VSS cdn6_nu
xg4 VG VG VSS VSS cdn6_nu
xg5 VG VG VSS VSS cdn6_nu
xg6 VG VG VSS VSS cdn6_nu
xg7 VG VG VSS VSS cdn6_nu
xg8 VG VG VSS VSS cdn6_nu

* ---- level 1: eight identical units, sources at VSS, gates at VG, drains pinched ----
* Drain margin (VDS - VDsat of each unit's top device) 0.57..0.66 V at L5..L3 and 0.19..0.20 V
* at the feeder (Y 0.43..0.52 V), simulated at tt and at ss 1.7 V and ff 1.98 V, -20 and 85 C.
xu1 L5 VG VSS VSS cdn6_nu
xu2 L5 VG VSS VSS cdn6_nu
xu3 L5 VG VSS VSS cdn6_nu
xu4 L5 VG VSS VSS cdn6_nu
xu5 L4 VG VSS VSS cdn6_nu
xu6 L4 VG VSS VSS cdn6_nu
xu7 L3 VG VSS VSS cdn6_nu
xu8 Y  VG VSS VSS cdn6_nu

* ---- level 2: eight identical units share the feeder's I_T/8 from the common source Y ----
* 6.6 nA each, weak inversion; LVT so that Y sits high enough (0.43..0.52 V) for the feeder to
* stay pinched; W=8 L=8 (64 um2, 0.7 mV VT sigma, ~1.7 % a unit: ~0.05 LSB of DNL at T2).
xs1 L2 VG Y VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2 L2 VG Y VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs3 L2 VG Y VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs4 L2 VG Y VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs5 L1 VG Y VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs6 L1 VG Y VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs7 L0 VG Y VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs8 LT VG Y VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- switches: one pair a group; Tk = 1 draws share k from B, Tk = 0 from A ----
* LVT, gate at VDD when on: triode, a drop of 2..4 mV at 0.21 uA, so every Lk sits at ~0.9 V and
* the units see nearly equal drains. Off: gate at 0 with the source at ~0.9 V (VGS = -0.9 V).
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
xst  A VDD LT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ terminating unit to A, always on (same drop as the others)

* ---- complements, made inside: static CMOS inverters, no current at logic levels ----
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
