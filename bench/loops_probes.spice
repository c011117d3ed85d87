* loops: the probes, added by the warm copy of bench/loops.sp (docent/warm.py)
* Nets are named as in the schematic; on the extraction each resolves to its flat name
* (xdut.xcore.xcm.cms is xdut.xcore.xcm_cms there).

* outer loops held
* The differential and common-mode loops close through OUTP and OUTN, and X, GP and GN of each
* core carry the amplifier's own signal to the copies, so 1 F at both outputs in every run
* leaves the local loops as the only ones through the nets probed below.
couth outp 0 1
conth outn 0 1

* follower cores: port X, held GP and GN
* Shorting X kills every loop through GP and GN once the outputs are held, because the
* push-pull drains into X and the copies' currents reach no other node of that core.
* Each port is copied to p<loop> for the loops of the deck's control block.
ifap 0 xdut.vgp dc 0 ac 0
efap pfap 0 xdut.vgp 0 1
cfapp xdut.xcore.xfap.gp 0 1e-18
cfapn xdut.xcore.xfap.gn 0 1e-18
ifan 0 xdut.vgn dc 0 ac 0
efan pfan 0 xdut.vgn 0 1
cfanp xdut.xcore.xfan.gp 0 1e-18
cfann xdut.xcore.xfan.gn 0 1e-18
ifip 0 xdut.xcore.xp dc 0 ac 0
efip pfip 0 xdut.xcore.xp 0 1
cfipp xdut.xcore.xfip.gp 0 1e-18
cfipn xdut.xcore.xfip.gn 0 1e-18
ifin 0 xdut.xcore.xn dc 0 ac 0
efin pfin 0 xdut.xcore.xn 0 1
cfinp xdut.xcore.xfin.gp 0 1e-18
cfinn xdut.xcore.xfin.gn 0 1e-18

* cf_out regulators: port cg, held D
* The regulating pair is the only device that D drives into cg, so holding D kills that loop
* alone, and with the outputs held the signal current through the cascode returns nowhere.
* ccop and ccon also hold D while the follower cores are read.
icop 0 xdut.xcore.xcop.cg dc 0 ac 0
ecop pcop 0 xdut.xcore.xcop.cg 0 1
ccop xdut.xcore.dp 0 1e-18
icon 0 xdut.xcore.xcon.cg dc 0 ac 0
econ pcon 0 xdut.xcore.xcon.cg 0 1
ccon xdut.xcore.dn 0 1e-18

* cdn6 reference: port X, held G
* G drives only the PMOS units, whose currents come back to X alone (the copies into VG feed
* pinched drains), so no other loop passes X and G.
iref 0 xdut.xcore.xtrim.x dc 0 ac 0
eref pref 0 xdut.xcore.xtrim.x 0 1
cref xdut.xcore.xtrim.g 0 1e-18
