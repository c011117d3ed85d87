* ac: gain error at 100 Hz and -3 dB bandwidth (specification rows gain_error, bandwidth_x32)
* gain_err_db = abs(20 log10 abs(Vod/Vid) - 20 log10(2^code)) at 100 Hz, from an AC run; Vid is the
* source voltage before the 200 ohm. bw_khz: where abs(Vod/Vid) falls 3 dB below its 100 Hz value.
* Also printed for the design review: the output common mode against VCM (R1) and the sign of the
* gain (R2, +1 when Vod follows Vid).
.include fixture.spice
vdd VDD 0 dc {vdd}
vip SP 0 dc 0.9 ac 0.5
vin SN 0 dc 0.9 ac 0.5 180
* the ideal gain as an AC level, for the control block (codes 6 and 7 also mean x32)
videal GIDEAL 0 dc 0 ac {2^min(code,5)}
.option klu
.control
op
let vocm_mv = 1000*((v(outp)+v(outn))/2 - v(vcm))
let vos_mv = 1000*(v(outp)-v(outn))
print vocm_mv vos_mv
ac dec 20 10 10meg
let vod = v(outp)-v(outn)
let vid = v(sp)-v(sn)
let av = vod/vid
meas ac g100_db find vdb(av) at=100
let rav = real(av)
meas ac re100 find rav at=100
meas ac ideal_db find vdb(GIDEAL) at=100
let gain_err_db = abs(g100_db - ideal_db)
let gain_sign = re100/abs(re100)
print gain_err_db gain_sign
let g3_db = g100_db - 3
meas ac bw_hz when vdb(av)=g3_db fall=1
let bw_khz = bw_hz/1000
print bw_khz

* cpu time for the time table
shell sh $ROOT/bench/cpu.sh
.endc
.end
