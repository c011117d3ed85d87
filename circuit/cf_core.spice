* cf_core: the virtual ground shared by the class AB current followers cf_ab and cf_inv.
* (after Elwan, Soliman, Ismail, Fig. 5, with an error pair in place of the replica common-gate
* pair, because VCM is a gate load only.)
* X is held at VB (= VCM) by the loop: error pair (X against VB) -> GP -> floating class AB pair
* -> GN; the push-pull MP0/MN0 at X takes the input current. The followers copy GP and GN.
* Translinear loops (standby I_sb whatever VDD):
*   ABN = VGS(MN0) + VGS(MB)           against two NMOS diodes (W=8 L=8, W=2 L=2) at 0.25 uA
*   VDD - ABP = VSG(MP0) + VSG(MA)     against two LVT PMOS diodes (W=8 L=8, W=2 L=2) at 0.25 uA
* MB and MA share I_ab ~ 0.5 uA (0.25 uA each at rest), so the push-pull MP0/MN0 (W=8 L=8, twins
* of the diodes) rests at I_sb ~ 0.25 uA (design review R10, R11: offset and noise scale with it).
* MP0 and MN0 carry 50 k of source degeneration, as do the followers' copies: it caps the legs'
* gm when they carry large currents (the loop's damping) and makes the copies match better.
* Offset at X (device by device, kit V_T coefficients in mV um): error pair nfet_01v8_lvt
* W=100 L=4: 5.5/20 = 0.28 mV each, 0.4 mV for the pair; the degenerated LVT load mirror
* (W=20 L=2, 10.9/6.3 = 1.7 mV each) referred by gm_eff(load)/gm(pair) ~ 1/6: 0.4 mV; I_ab source
* against sink (~0.5 uA, L=16): ~ 10 nA / gm(pair) 60 uS: 0.2 mV. ~0.6 mV sigma at X, times the
* noise gain 1 + Rf/R1 + 2 Rf/R_AB (~34 at x32): ~20 mV of Vod.
* Current: tail 4 + I_ab 0.5 + bleeds 0.1 + the X leg 0.25 = ~4.9 uA.
.subckt cf_core VDD VSS X VB GP GN NB PB ABN ABP
* error pair: MX sees X, MV sees VB; MX drains into the diode of the load mirror, so a rise of X
* raises GP, turns MP0 down and MN0 up, and pulls X back: one inversion round the loop.
* Noise: X's voltage noise reaches the output times 1 + Rf/R1 (33 at x32), so this pair is an
* op-amp input pair: nfet_01v8_lvt W=100 L=4 (the quietest 1.8 V device here: 29 nV/rtHz at
* 1 kHz and 1 uA in a single-device run at tt, against 59 for nfet_01v8 of the same size) at
* 2 uA each. Offset: 5.5/20 = 0.28 mV each.
xmx ea X tail VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=4 nf=1 ad=29 as=29 pd=200.58 ps=200.58
xmv GP VB tail VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=4 nf=1 ad=29 as=29 pd=200.58 ps=200.58
* tail 4 uA: sixteen NB units; a common-mode current, so one draw (m) serves
xmt tail NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* load mirror, LVT with 100 k of source degeneration (0.2 V at 2 uA): its current noise is the
* resistors' 4kT/R (0.4 pA/rtHz) more than the devices' flicker, ~7 nV/rtHz at X through gm(MX)
xrl1 VDD sl1 VSS sky130_fd_pr__res_high_po w=1.41 l=430
xrl2 VDD sl2 VSS sky130_fd_pr__res_high_po w=1.41 l=430
xml1 ea ea sl1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xml2 GP ea sl2 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* bleeds: a small sink on the diode ea keeps the mirror defined when X runs far below VB and MX is
* cut off (at power-up ea was seen floating, recharged by nA, while the load went on feeding GP).
* It did not by itself cure the x1 start-up latch (docs/failures.md, items 6 and 7). Its twin on
* GP keeps the balance.
xmbl1 ea NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbl2 GP NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* floating class AB pair between GP and GN, I_ab ~ 0.5 uA in at GP and out at GN.
* MB has its source tied to its body (deep n-well in layout), so body effect cannot move I_sb.
* I_ab source and sink at L=16: their current noise is divided by gm(MX) on its way to X, and the
* unit size (W=1 L=4) put 43 nV/rtHz of flicker at the input per device (noise bench, tt).
* At L=16 the PMOS from PB carries less than the NMOS from NB: W=20 against W=4 balances them
* (X within 0.2 mV of VB at tt, cf_ab alone); what is left, the pair absorbs as offset at X.
xmab1 GP PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=16 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmab2 GP PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=16 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmb GP ABN GN GN sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma GN ABP GP GP sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbs1 GN NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbs2 GN NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 pF from GP to GN: the floating pair (1/gm ~ 140 k) drives the gates of MN0 and its copies
* (~1.5 pF) with a pole near 0.7 MHz that only the NMOS half of the loop sees; once the legs
* carried unequal currents (the trim network's 0.21 uA of common mode at x1) cf_inv oscillated at
* 1.1 MHz (whole amplifier from its operating point, code 0, tt). The capacitor carries GP's swing
* to GN above that pole.
xcgg GP GN sky130_fd_pr__cap_mim_m3_1 w=63 l=63
* push-pull at X. MP0 is LVT: V_SG(MP0) + V_SG(MA) + a sink must fit in 1.7 V at ss, -20 C.
* W=8 L=8 (64 um2): their current noise reaches the input through R1, and at W=2 L=2 MN0's flicker
* was the largest contributor (48 nV/rtHz at the input, noise bench, tt)
xmp0 X GP smp0 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrmp0 smp0 VDD VSS sky130_fd_pr__res_high_po w=1.41 l=215
xmn0 X GN smn0 VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrmn0 smn0 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=215
* loop damping: seen from X the loop is an inductance C/(gm_pair gm_pp) against the capacitance
* at X; a series Rz Cz at GP adds the resistance gm_pair gm_pp Rz that damps it. Rz 140 k, Cz 4 pF.
* (A Miller capacitor from GP to X, tried instead, damped the small signal but, once kicked by
* 8 uA for 2 us, held cf_ab in a 0.5 V, 600 kHz limit cycle: cf_ab alone, tt, X fed through
* 320 k; from power-up that limit cycle latched the outputs at VDD at x1.)
xrz GP gz VSS sky130_fd_pr__res_high_po w=0.35 l=40
xcz gz VDD sky130_fd_pr__cap_mim_m3_1 w=160 l=160
* 2 pF at X to ground: cf_inv's X hangs on a copy's high impedance, and with 50 fF or 300 fF there
* cf_inv alone oscillated rail to rail (tt, with the first cut of this block); with it the loop sees a capacitance at X in both
* followers (cf_ab's X has the tap gates' 0.7..1.9 pF besides).
xcx X VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends cf_core
