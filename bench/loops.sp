* loops: phase margins of the local loops inside the whole amplifier (row pm_local_loops)
.include fixture.spice
.param code=5
vdd VDD 0 dc {vdd}

* input common modes, read inside the bench
* At x32, 0.85 and 0.95 V put about 2.5 uA of common mode into each virtual ground, the most
* that the input range allows, and the cores' dynamics move with their legs' DC current, so every
* loop is read at 0.95, 0.90 and 0.85 V (cases 095, 090 and 085 below).
vip SP 0 dc 0.9
vin SN 0 dc 0.9

* Blackman's formula at a port of each loop: T = Z_killed/Z - 1, where the loop is killed by
* holding its controlling nodes with 1 F (DC unchanged). The ports and holds are inner nets of
* norton's blocks, so they sit in bench/loops_probes.spice, which names them as the schematic does
* and which only the warm copy below receives, with each net resolved to the view simulated.

* KLU takes a third off each op and ac here; the bench runs no .noise, which KLU cannot.
.option klu

.control
set wr_vecnames
set wr_singlescale

* one operating point a case
* Every ac solves its own operating point, from nothing unless the circuit holds nodesets, so the
* analyses of a case run on a copy of this deck that holds the case's op as a nodeset of every
* node, and the probes (docent/warm.py). The probes carry no DC, so the op is the same with and
* without them. Only the first op is solved cold; each later case starts from the last case's
* nodesets, 50 mV of input common mode away. In this order neither later op needs gmin stepping
* at tt; 0.95 V started from 0.90 V did.
foreach case 095 090 085
  let vicm = $case / 100
  alter vip dc = $&vicm
  alter vin dc = $&vicm
  op
  let d_cop_{$case}_mv = 1000*(v(xdut.xcore.dp) - v(vcm))
  let d_con_{$case}_mv = 1000*(v(xdut.xcore.dn) - v(vcm))
  print d_cop_{$case}_mv d_con_{$case}_mv
  wrnodev loops_op.txt
  shell python3 $ROOT/docent/warm.py loops_op.txt loops_warm.sp $ROOT/bench/loops_probes.spice
  source loops_warm.sp
  alter vip dc = $&vicm
  alter vin dc = $&vicm
  destroy all

  * D held for the follower cores
  * With 2.5 uA of input common mode, the circuit with XP or XN held and D free is unstable near
  * 2 kHz through cf_out, out_ab's input and PB, so Blackman's formula would see right-half-plane
  * poles. D is cf_out's low-impedance input, outside every follower loop, and holding it moves
  * their margins at 0.90 V by under 0.1 deg.
  alter ccop c = 1
  alter ccon c = 1
  foreach loop fap fan fip fin
    alter i$loop acmag = 1
    ac dec 20 10 1g
    wrdata loops_{$loop}_{$case}_alive.txt v(p$loop)
    alter c{$loop}p c = 1
    alter c{$loop}n c = 1
    ac dec 20 10 1g
    wrdata loops_{$loop}_{$case}_killed.txt v(p$loop)
    alter c{$loop}p c = 1e-18
    alter c{$loop}n c = 1e-18
    alter i$loop acmag = 0
    destroy all
  end
  alter ccop c = 1e-18
  alter ccon c = 1e-18
  foreach loop cop con ref
    alter i$loop acmag = 1
    ac dec 20 10 1g
    wrdata loops_{$loop}_{$case}_alive.txt v(p$loop)
    alter c$loop c = 1
    ac dec 20 10 1g
    wrdata loops_{$loop}_{$case}_killed.txt v(p$loop)
    alter c$loop c = 1e-18
    alter i$loop acmag = 0
    destroy all
  end
end

* fine code 5 at x1, input common mode 0.85 V
* Rf of 57 units raises the resistance at each virtual ground at x1 from 320 to 410 k, and so
* the follower loops' gain; x32 sits on about 20 k at every fine code. The op starts from the
* nodesets of the 0.85 V case at F = 0. Its files carry the case f5, and loops_fine.txt tells the
* post script that they were written.
let code = (@vg0[dc] + 2*@vg1[dc] + 4*@vg2[dc]) / @vdd[dc]
if code < 0.5
  let level = @vdd[dc]
  alter vf0 dc = $&level
  alter vf2 dc = $&level
  op
  wrnodev loops_op.txt
  shell python3 $ROOT/docent/warm.py loops_op.txt loops_warm.sp $ROOT/bench/loops_probes.spice
  source loops_warm.sp
  let level = @vdd[dc]
  alter vf0 dc = $&level
  alter vf2 dc = $&level
  alter vip dc = 0.85
  alter vin dc = 0.85
  destroy all
  alter ccop c = 1
  alter ccon c = 1
  foreach loop fap fan fip fin
    alter i$loop acmag = 1
    ac dec 20 10 1g
    wrdata loops_{$loop}_f5_alive.txt v(p$loop)
    alter c{$loop}p c = 1
    alter c{$loop}n c = 1
    ac dec 20 10 1g
    wrdata loops_{$loop}_f5_killed.txt v(p$loop)
    alter c{$loop}p c = 1e-18
    alter c{$loop}n c = 1e-18
    alter i$loop acmag = 0
    destroy all
  end
  echo f5 > loops_fine.txt
end

* cpu time for the time table
shell sh $ROOT/bench/cpu.sh
.endc
.end
