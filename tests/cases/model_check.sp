* model check: the Verilog-A model in the common conditions, default parameters
* OSDI is replaced by the compiled model's absolute path before the run
.param vdd=1.8
vdd VDD 0 dc {vdd}
vcm VCM 0 dc 0.9
ibias VDD IBIAS dc 1u
vg0 G0 0 dc {vdd}
vg1 G1 0 dc 0
vg2 G2 0 dc {vdd}
vf0 F0 0 dc 0
vf1 F1 0 dc 0
vf2 F2 0 dc 0
vt0 T0 0 dc 0
vt1 T1 0 dc 0
vt2 T2 0 dc 0
vt3 T3 0 dc 0
vt4 T4 0 dc 0
vt5 T5 0 dc {vdd}
vip SP 0 dc 0.9 ac 0.5
vin SN 0 dc 0.9 ac 0.5 180
rsp SP INP 200
rsn SN INN 200
ndut VDD 0 INP INN OUTP OUTN VCM IBIAS G0 G1 G2 F0 F1 F2 T0 T1 T2 T3 T4 T5 check
.model check docent_gain
clp OUTP 0 5p
cln OUTN 0 5p
.control
pre_osdi OSDI

* trim codes 32 and 33
op
let vod32 = v(outp) - v(outn)
alter vt0 dc = 1.8
op
let step_mv = 1000 * (v(outp) - v(outn) - op1.vod32)
echo "vod32_mv = $&op1.vod32"
echo "trim_step_mv = $&step_mv"
alter vt0 dc = 0

* offsets
alter ndut ioff = 10n
op
let vod = 1000 * (v(outp) - v(outn))
echo "ioff_vod_mv = $&vod"
alter ndut ioff = 0
alter ndut voff = 1m
op
let vod = 1000 * (v(outp) - v(outn))
echo "voff_vod_mv = $&vod"
alter ndut voff = 0

* gain at codes 5 and 7
ac dec 20 10 1meg
let av = (v(outp) - v(outn)) / (v(sp) - v(sn))
meas ac g5_db find vdb(av) at=100
let g3 = g5_db - 3
meas ac bw5_hz when vdb(av)=g3
alter vg1 dc = 1.8
ac dec 20 10 1meg
let av = (v(outp) - v(outn)) / (v(sp) - v(sn))
meas ac g7_db find vdb(av) at=100
alter vg1 dc = 0

* noise at 100 Hz, fine code 0
noise v(outp, outn) vip dec 1 100 100
let n0 = onoise_spectrum
echo "noise_f0 = $&n0"

* gain at 100 Hz at every fine code
foreach f 0 1 2 3 4 5 6 7
  let b2 = floor($f / 4)
  let b1 = floor(($f - 4 * b2) / 2)
  let b0 = $f - 4 * b2 - 2 * b1
  let v0 = b0 * 1.8
  let v1 = b1 * 1.8
  let v2 = b2 * 1.8
  alter vf0 dc = v0
  alter vf1 dc = v1
  alter vf2 dc = v2
  ac lin 1 100 100
  let gf = db((v(outp) - v(outn)) / (v(sp) - v(sn)))
  let gfr = real(gf)
  echo "fine_db $f $&gfr"
end

* noise at fine code 5
alter vf0 dc = 1.8
alter vf1 dc = 0
alter vf2 dc = 1.8
noise v(outp, outn) vip dec 1 100 100
let n5 = onoise_spectrum
echo "noise_f5 = $&n5"

* bandwidth asked through f3db_x32 at fine code 5, then 0
alter ndut f3db_x32 = 20k
ac dec 50 10 1meg
let av = (v(outp) - v(outn)) / (v(sp) - v(sn))
meas ac gb5_db find vdb(av) at=100
let g3 = gb5_db - 3
meas ac bw20_f5_hz when vdb(av)=g3
alter vf0 dc = 0
alter vf2 dc = 0

* bandwidth asked through f3db_x32
ac dec 50 10 1meg
let av = (v(outp) - v(outn)) / (v(sp) - v(sn))
meas ac gb_db find vdb(av) at=100
let g3 = gb_db - 3
meas ac bw20_hz when vdb(av)=g3
.endc
.end
