* psrr: supply rejection at 1 kHz, x32 (stretch row psrr)
* psrr_db = 20 log10((abs(Adm)/2) / max(abs(v(OUTP)/v(VDD)), abs(v(OUTN)/v(VDD)))): the supply gain
* of the worse output against half the differential gain. Two one-point AC runs at 1 kHz: the
* differential input (Vid = 1), then the supply (v(VDD) = 1) with the inputs quiet.
.include fixture.spice
.param code=5
vdd VDD 0 dc {vdd} ac 0
vip SP 0 dc 0.9 ac 0.5
vin SN 0 dc 0.9 ac 0.5 180
.option klu
.control
ac lin 1 1k 1k
let adm = mag(v(outp)-v(outn))
let adm_db = 20*log10(adm)
print adm_db
alter vip acmag = 0
alter vin acmag = 0
alter vdd acmag = 1
ac lin 1 1k 1k
let ap = mag(v(outp))
let an = mag(v(outn))
let aps_db = 20*log10(max(ap, an))
let psrr_db = 20*log10((ac1.adm/2)/max(ap, an))
print aps_db psrr_db

* cpu time for the time table
shell sh $ROOT/bench/cpu.sh
.endc
.end
