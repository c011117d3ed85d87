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
* holding its controlling nodes with 1 F (DC unchanged). The ports and holds are inner nets of
* norton's blocks, so they sit in bench/loops_probes.spice, which names them as the schematic does
* and which only the warm copy below receives, with each net resolved to the view simulated.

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
let d_cop_mv = 1000*(v(xdut.xcore.dp) - v(vcm))
let d_con_mv = 1000*(v(xdut.xcore.dn) - v(vcm))
print d_cop_mv d_con_mv
wrnodev loops_op.txt
shell python3 $ROOT/docent/warm.py loops_op.txt loops_warm.sp $ROOT/bench/loops_probes.spice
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
