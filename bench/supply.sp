* supply: supply current at the corner (specification row supply_current)
* Mean current from the VDD source (the 1 uA of IBIAS included), inputs at common mode, over a
* settled window (200 to 300 us) of a transient that starts from power-up (VDD ramps from 0 in
* 10 us); the figure is the larger of codes 0 and 5. The operating point is not used: a failed
* one would fall back to a transient op and could leave a class AB loop stuck (known traps).
.include fixture.spice
vdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})
vip SP 0 dc 0.9
vin SN 0 dc 0.9
.option klu
.control
alterparam code=0
reset
tran 0.2u 300u
meas tran idd_a avg i(vdd) from=200u to=300u
set idd_c0 = $&idd_a
alterparam code=5
reset
tran 0.2u 300u
meas tran idd_b avg i(vdd) from=200u to=300u
let idd_c0_ua = -1e6*$idd_c0
let idd_c5_ua = -1e6*idd_b
let idd_ua = max(idd_c0_ua, idd_c5_ua)
print idd_c0_ua idd_c5_ua idd_ua

* cpu time for the time table
shell sh $ROOT/bench/cpu.sh
.endc
.end
