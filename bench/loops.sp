* loops: phase margins of the local loops inside the whole amplifier (row pm_local_loops)
.include fixture.spice
.param code=5 vicm=0.9
vdd VDD 0 dc {vdd}

* input common mode (vicm) against VCM = 0.9 V
* At x32, 0.85 and 0.95 V (--at vicm=0.85,0.95) put about 2.5 uA of common mode into each
* virtual ground, the most that the input range allows. The cores' dynamics move with their
* legs' DC current, so those cases are run as well.
vip SP 0 dc {vicm}
vin SN 0 dc {vicm}

* Blackman's formula at a port of each loop: T = Z_killed/Z - 1, where the loop is killed by
* holding its controlling nodes with 1 F (DC unchanged). Every probe is a net of norton labelled in
* its layout's top cell, named as the extraction names it (the schematic's xcm/cms is xcm_cms).

* KLU takes a third off each op and ac here; the bench runs no .noise, which KLU cannot.
.option klu

* outer loops held
* The differential and common-mode loops close through OUTP and OUTN, and X, GP and GN of each
* core carry the amplifier's own signal to the copies, so 1 F at both outputs in every run
* leaves the local loops as the only ones through the nets probed below.
couth OUTP 0 1
conth OUTN 0 1

* follower cores: port X, held GP and GN
* Shorting X kills every loop through GP and GN once the outputs are held, because the
* push-pull drains into X and the copies' currents reach no other node of that core.
* Each port is copied to p<loop> for the loops below. The copies carry 1 Gohm, because a node held
* only by a source has no matrix diagonal and KLU aborts on a nodeset there.
ifap 0 xdut.vgp dc 0 ac 0
efap pfap 0 xdut.vgp 0 1
rfap pfap 0 1g
cfapp xdut.xcore.xfap_gp 0 1e-18
cfapn xdut.xcore.xfap_gn 0 1e-18
ifan 0 xdut.vgn dc 0 ac 0
efan pfan 0 xdut.vgn 0 1
rfan pfan 0 1g
cfanp xdut.xcore.xfan_gp 0 1e-18
cfann xdut.xcore.xfan_gn 0 1e-18
ifip 0 xdut.xcore.xp dc 0 ac 0
efip pfip 0 xdut.xcore.xp 0 1
rfip pfip 0 1g
cfipp xdut.xcore.xfip_gp 0 1e-18
cfipn xdut.xcore.xfip_gn 0 1e-18
ifin 0 xdut.xcore.xn dc 0 ac 0
efin pfin 0 xdut.xcore.xn 0 1
rfin pfin 0 1g
cfinp xdut.xcore.xfin_gp 0 1e-18
cfinn xdut.xcore.xfin_gn 0 1e-18

* cf_out regulators: port cg, held D
* The regulating pair is the only device that D drives into cg, so holding D kills that loop
* alone, and with the outputs held the signal current through the cascode returns nowhere.
icop 0 xdut.xcore.xcop_cg dc 0 ac 0
ecop pcop 0 xdut.xcore.xcop_cg 0 1
rcop pcop 0 1g
ccop xdut.xcore.dp 0 1e-18
icon 0 xdut.xcore.xcon_cg dc 0 ac 0
econ pcon 0 xdut.xcore.xcon_cg 0 1
rcon pcon 0 1g
ccon xdut.xcore.dn 0 1e-18

* cdn6 reference: port X, held G
* G drives only the PMOS units, whose currents come back to X alone (the copies into VG feed
* pinched drains), so no other loop passes X and G.
iref 0 xdut.xcore.xtrim_x dc 0 ac 0
eref pref 0 xdut.xcore.xtrim_x 0 1
rref pref 0 1g
cref xdut.xcore.xtrim_g 0 1e-18

.control
set wr_vecnames
set wr_singlescale

* one cold operating point
* Every ac solves its own operating point, from nothing unless the circuit holds nodesets, so the
* analyses run on a copy of this deck that holds this op as a nodeset of every node (docent/warm.py).
op
let d_cop_mv = 1000*(v(xdut.xcore.dp) - v(vcm))
let d_con_mv = 1000*(v(xdut.xcore.dn) - v(vcm))
print d_cop_mv d_con_mv
wrnodev loops_op.txt
shell python3 $ROOT/docent/warm.py loops_op.txt loops_warm.sp
source loops_warm.sp
destroy all

foreach loop fap fan fip fin
  alter i$loop acmag = 1
  ac dec 20 10 1g
  wrdata loops_{$loop}_alive.txt v(p$loop)
  alter c{$loop}p c = 1
  alter c{$loop}n c = 1
  ac dec 20 10 1g
  wrdata loops_{$loop}_killed.txt v(p$loop)
  alter c{$loop}p c = 1e-18
  alter c{$loop}n c = 1e-18
  alter i$loop acmag = 0
  destroy all
end
foreach loop cop con ref
  alter i$loop acmag = 1
  ac dec 20 10 1g
  wrdata loops_{$loop}_alive.txt v(p$loop)
  alter c$loop c = 1
  ac dec 20 10 1g
  wrdata loops_{$loop}_killed.txt v(p$loop)
  alter c$loop c = 1e-18
  alter i$loop acmag = 0
  destroy all
end

* cpu time for the time table
shell sh $ROOT/bench/cpu.sh
.endc
.end
