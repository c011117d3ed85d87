* stab: the probes, added by the warm copy of bench/stab.sp (docent/warm.py)
* Nets are named as in the schematic; on the extraction each resolves to its flat name
* (xdut.xcore.xcm.cms is xdut.xcore.xcm_cms there).

* differential loop: current injection at the core side of each break source
iinjp 0 xdut.outpc dc 0 ac 0
iinjn 0 xdut.outnc dc 0 ac 0

* common-mode loop: port VC, held CMS
iinjc 0 xdut.xcore.vc dc 0 ac 0
chold xdut.xcore.xcm.cms 0 1e-18
