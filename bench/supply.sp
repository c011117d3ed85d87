* supply: supply current at the corner (specification row supply_current)
* Mean current from the VDD source (the 1 uA of IBIAS included), inputs at common mode, over a
* settled window (200 to 300 us) of a power-up in which VCM, the inputs, IBIAS and the logic pins
* rise with VDD (bench/powerup.spice, case ramp); the figure is the larger of codes 0 and 5.
* The finals of each power-up are held against the live operating point at the same code. Where
* either is not live (a dead or latched state), idd_ua is not printed, so the row gets no value
* and fails, and supply_live = 0 says why.
.include fixture.spice
vdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})
vip SP 0 dc 0.9
vin SN 0 dc 0.9
.option klu
.control
set powerup_cases = ramp
alterparam code=0
reset
.endc
.include powerup.spice
.control
set idd_code0 = $ramp_idd_ua
set live_code0 = $ramp_live
set dv_code0 = $ramp_dv_mv
set di_code0 = $ramp_di_pct
alterparam code=5
reset
.endc
.include powerup.spice
.control
let idd_c0_ua = $idd_code0
let idd_c5_ua = $ramp_idd_ua
let live_dv_mv = max($dv_code0, $ramp_dv_mv)
let live_di_pct = max($di_code0, $ramp_di_pct)
let supply_live = $live_code0*$ramp_live
print idd_c0_ua idd_c5_ua live_dv_mv live_di_pct supply_live
if supply_live > 0.5
  let idd_ua = max(idd_c0_ua, idd_c5_ua)
  print idd_ua
end

* cpu time for the time table
shell sh $ROOT/bench/cpu.sh
.endc
.end
