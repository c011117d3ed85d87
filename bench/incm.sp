* incm: input common mode away from VCM (design review R9), x32: gain error at 100 Hz and the
* shift of the differential output offset, with the inputs' common mode at 0.85 V and 0.95 V
* against 0.9 V (VCM stays 0.9 V). At x32, 50 mV puts ~2.5 uA of common-mode current into each
* virtual ground; no follower leg may cut off. Printed for the datasheet; no row judges it.
.include fixture.spice
.param code=5 vicm=0.9
vdd VDD 0 dc {vdd}
vip SP 0 dc {vicm} ac 0.5
vin SN 0 dc {vicm} ac 0.5 180
videal GIDEAL 0 dc 0 ac {2^min(code,5)}
.option klu
.control
op
let vos0_mv = 1000*(v(outp)-v(outn))
set s_vos0 = $&vos0_mv
alterparam vicm = 0.85
reset
op
let vos_mv = 1000*(v(outp)-v(outn))
let dvos_cm085_mv = vos_mv - $s_vos0
let vocm_cm085_mv = 1000*((v(outp)+v(outn))/2 - 0.9)
print dvos_cm085_mv vocm_cm085_mv
ac lin 1 100 100
let gain_err_cm085_db = abs(db(v(outp)-v(outn)) - db(v(gideal)))
print gain_err_cm085_db
alterparam vicm = 0.95
reset
op
let vos_mv = 1000*(v(outp)-v(outn))
let dvos_cm095_mv = vos_mv - $s_vos0
let vocm_cm095_mv = 1000*((v(outp)+v(outn))/2 - 0.9)
print dvos_cm095_mv vocm_cm095_mv
ac lin 1 100 100
let gain_err_cm095_db = abs(db(v(outp)-v(outn)) - db(v(gideal)))
print gain_err_cm095_db

* cpu time for the time table
shell sh $ROOT/bench/cpu.sh
.endc
.end
