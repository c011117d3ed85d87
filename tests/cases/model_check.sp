* model check: the Verilog-A model in the common conditions, default parameters
* OSDI is replaced by the compiled model's absolute path before the run
.param vdd=1.8
vdd VDD 0 dc {vdd}
vcm VCM 0 dc 0.9
ibias VDD IBIAS dc 1u
vg0 G0 0 dc {vdd}
vg1 G1 0 dc 0
vg2 G2 0 dc {vdd}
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
ndut VDD 0 INP INN OUTP OUTN VCM IBIAS G0 G1 G2 T0 T1 T2 T3 T4 T5 check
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

* bandwidth asked through f3db_x32
alter ndut f3db_x32 = 20k
ac dec 50 10 1meg
let av = (v(outp) - v(outn)) / (v(sp) - v(sn))
meas ac gb_db find vdb(av) at=100
let g3 = gb_db - 3
meas ac bw20_hz when vdb(av)=g3
.endc
.end
