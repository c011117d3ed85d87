* stab: phase margins of the differential and common-mode loops (rows pm_differential,
* pm_common_mode), at the row's codes (0 and 5).
* Differential loop: Tian's method at break points between the core's outputs and the pins, all
* of the differential feedback flows through them. The delivered top has none, so this bench
* builds its own top, stab_top, with 0 V sources vbrkp and vbrkn there; its instance and net names
* are the top's, so the estimated wire loads land as in the other benches. Run 1 drives the series
* sources +1/-1, run 2 injects +1/-1 A at their core side; the half-circuit quantities
* v = (v(a_p) - v(a_n))/2 and i = (i_p - i_n)/2 go to stab_dm.txt.
* Common-mode loop: it closes inside the core (out_ab -> CMFB sense -> VC -> cf_out -> HZ), so no
* break point of the top cell carries it. Its return ratio comes from Blackman's formula at VC,
* the node that only the CM loop passes: Z(VC) = Z_killed / (1 + T), with T = 0 when VC is held
* (VC drives gates, so holding it breaks the loop). Z_killed is taken with the loop's controlling
* node CMS held to ground by a capacitor (DC unchanged); T = Z_killed / Z - 1 goes to stab_cm.txt.
* The injections and the hold sit in bench/stab_probes.spice, which names CMS as the schematic does
* (xdut.xcore.xcm.cms) and which only the warm copy of this deck receives, resolved to the view
* simulated (docent/warm.py).
* bench/stab_post.py computes both phase margins (docent.loop).
.subckt stab_top VDD VSS INP INN OUTP OUTN VCM IBIAS G0 G1 G2 F0 F1 F2 T0 T1 T2 T3 T4 T5
xcore VDD VSS VGP VGN OUTPC OUTNC VCM IBIAS T0 T1 T2 T3 T4 T5 norton
vbrkp OUTPC OUTP dc 0
vbrkn OUTNC OUTN dc 0
xrp VDD VSS INP VGP OUTN S0 S1 S2 S3 S4 S5 S0B S1B S2B S3B S4B S5B SF0 SF1 SF2 SF3 SF4 SF5 SF0B SF1B SF2B SF3B SF4B SF5B rarray
xrn VDD VSS INN VGN OUTP S0 S1 S2 S3 S4 S5 S0B S1B S2B S3B S4B S5B SF0 SF1 SF2 SF3 SF4 SF5 SF0B SF1B SF2B SF3B SF4B SF5B rarray
xdec VDD VSS G0 G1 G2 F0 F1 F2 S0 S1 S2 S3 S4 S5 S0B S1B S2B S3B S4B S5B SF0 SF1 SF2 SF3 SF4 SF5 SF0B SF1B SF2B SF3B SF4B SF5B gain_dec
.ends stab_top

.include ../circuit/wires_top.spice
.include conditions.spice
xdut VDD 0 INP INN OUTP OUTN VCM IBIAS G0 G1 G2 F0 F1 F2 T0 T1 T2 T3 T4 T5 stab_top
vdd VDD 0 dc {vdd}
vip SP 0 dc 0.9
vin SN 0 dc 0.9

* KLU takes a third off each op and ac here; the bench runs no .noise, which KLU cannot.
.option klu

.control
set wr_vecnames
set wr_singlescale

* one cold operating point
* Every ac solves its own operating point, from nothing unless the circuit holds nodesets, so the
* analyses run on a copy of this deck that holds this op as a nodeset of every node, and the
* probes (docent/warm.py). The probes carry no DC, so the op is the same with and without them.
op
wrnodev stab_op.txt
shell python3 $ROOT/docent/warm.py stab_op.txt stab_warm.sp $ROOT/bench/stab_probes.spice
source stab_warm.sp
destroy all

* differential loop
alter @v.xdut.vbrkp[acmag] = 1
alter @v.xdut.vbrkn[acmag] = 1
alter @v.xdut.vbrkn[acphase] = 180
ac dec 20 10 100meg
let v1 = (v(xdut.outpc)-v(xdut.outnc))/2
let i1 = (i(v.xdut.vbrkp)-i(v.xdut.vbrkn))/2
alter @v.xdut.vbrkp[acmag] = 0
alter @v.xdut.vbrkn[acmag] = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
alter iinjn acphase = 180
ac dec 20 10 100meg
let v2 = (v(xdut.outpc)-v(xdut.outnc))/2
let i2 = (i(v.xdut.vbrkp)-i(v.xdut.vbrkn))/2
let v1r = ac1.v1
let i1r = ac1.i1
wrdata stab_dm.txt v1r i1r v2 i2

* common-mode loop
* Its dominant pole sits near 2 Hz (T about 7e5 at DC at tt), so the sweeps start at 10 mHz, where
* the sign of T can be read. Holding CMS against that loop gain at 10 mHz takes 1 MF; 1 F no
* longer holds it below about 1 Hz.
alter iinjp acmag = 0
alter iinjn acmag = 0
alter iinjc acmag = 1
ac dec 20 0.01 100meg
let zc = v(xdut.xcore.vc)
alter chold c = 1e6
ac dec 20 0.01 100meg
let zk = v(xdut.xcore.vc)
let tcm = zk/ac3.zc - 1
wrdata stab_cm.txt tcm

* cpu time for the time table
shell sh $ROOT/bench/cpu.sh
.endc
.end
