* startup: settling after power-on (row startup), at the row's codes (0 and 5)
* VDD ramps from 0 to {vdd} in 10 us, with the surroundings rising alongside (bench/powerup.spice,
* case ramp); settle_us is the time from the end of the ramp until both outputs stay within 10 mV
* of their final values and the supply current within 5 % of its final value. Where the finals are
* not the live operating point (a dead or latched start), settle_us is printed as the whole run,
* 290 us, a failing time, and startup_live = 0 says why.
* The late case (inputs at 0 V until 150 us, at the common mode from 160 us) is printed beside:
* late_settle_us from 160 us (the rest of the run, 140 us, where late_live = 0), and late_hold_ua,
* the supply current while the inputs sit at 0 V. A late start that ends away from the live op
* fails the row as well (settle_us 290), because a preamplifier that comes up late is a normal
* power-on of the chip.
.include fixture.spice
vdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})
vip SP 0 dc 0.9
vin SN 0 dc 0.9
* klu, because the sparse solver stalls in the first microsecond of the extracted power-up
.option klu
.include powerup.spice
.control
let startup_live = $ramp_live
let live_dv_mv = $ramp_dv_mv
let live_di_pct = $ramp_di_pct
let live_dt_pct = $ramp_dt_pct
let late_live = $late_live
let late_dv_mv = $late_dv_mv
let late_di_pct = $late_di_pct
let late_dt_pct = $late_dt_pct
let late_hold_ua = $late_hold_ua
let late_settle_us = late_live*$late_settle_us + (1 - late_live)*140
print late_dv_mv late_di_pct late_dt_pct late_hold_ua late_live late_settle_us

let both_live = startup_live*late_live
let settle_us = both_live*$ramp_settle_us + (1 - both_live)*290
print live_dv_mv live_di_pct live_dt_pct startup_live settle_us

* cpu time for the time table
shell sh $ROOT/bench/cpu.sh
.endc
.end
