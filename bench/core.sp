* core: return ratio of norton alone at 100 Hz, closed at x32 by kit resistor units
.include ../circuit/norton.spice

vdd VDD 0 dc {vdd}
vcm VCM 0 dc 0.9
ibias VDD IBIAS dc 1u
vt5 T5 0 dc {vdd}
vt0 T0 0 dc 0
vt1 T1 0 dc 0
vt2 T2 0 dc 0
vt3 T3 0 dc 0
vt4 T4 0 dc 0
xcore VDD 0 VGP VGN OUTP OUTN VCM IBIAS T0 T1 T2 T3 T4 T5 norton

* inputs at common mode through 200 ohm, one unit of R1 per side
vsp SP 0 dc 0.9
vsn SN 0 dc 0.9
rsp SP INP 200
rsn SN INN 200
xr1p INP VGP 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xr1n INN VGN 0 sky130_fd_pr__res_high_po w=1.41 l=85.635

* tian probes between the core's outputs and the pins
vbrkp OUTP PINP dc 0 ac 0
vbrkn OUTN PINN dc 0 ac 0
iinjp 0 OUTP dc 0 ac 0
iinjn 0 OUTN dc 0 ac 0
clp PINP 0 5p
cln PINN 0 5p

* rf of 32 units per side, crossed: OUTN to VGP, OUTP to VGN
xrfp1 PINN fp1 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfp2 fp1 fp2 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfp3 fp2 fp3 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfp4 fp3 fp4 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfp5 fp4 fp5 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfp6 fp5 fp6 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfp7 fp6 fp7 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfp8 fp7 fp8 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfp9 fp8 fp9 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfp10 fp9 fp10 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfp11 fp10 fp11 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfp12 fp11 fp12 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfp13 fp12 fp13 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfp14 fp13 fp14 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfp15 fp14 fp15 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfp16 fp15 fp16 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfp17 fp16 fp17 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfp18 fp17 fp18 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfp19 fp18 fp19 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfp20 fp19 fp20 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfp21 fp20 fp21 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfp22 fp21 fp22 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfp23 fp22 fp23 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfp24 fp23 fp24 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfp25 fp24 fp25 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfp26 fp25 fp26 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfp27 fp26 fp27 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfp28 fp27 fp28 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfp29 fp28 fp29 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfp30 fp29 fp30 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfp31 fp30 fp31 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfp32 fp31 VGP 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn1 PINP fn1 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn2 fn1 fn2 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn3 fn2 fn3 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn4 fn3 fn4 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn5 fn4 fn5 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn6 fn5 fn6 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn7 fn6 fn7 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn8 fn7 fn8 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn9 fn8 fn9 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn10 fn9 fn10 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn11 fn10 fn11 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn12 fn11 fn12 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn13 fn12 fn13 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn14 fn13 fn14 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn15 fn14 fn15 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn16 fn15 fn16 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn17 fn16 fn17 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn18 fn17 fn18 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn19 fn18 fn19 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn20 fn19 fn20 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn21 fn20 fn21 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn22 fn21 fn22 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn23 fn22 fn23 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn24 fn23 fn24 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn25 fn24 fn25 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn26 fn25 fn26 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn27 fn26 fn27 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn28 fn27 fn28 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn29 fn28 fn29 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn30 fn29 fn30 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn31 fn30 fn31 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrfn32 fn31 VGN 0 sky130_fd_pr__res_high_po w=1.41 l=85.635

.control
set wr_vecnames
set wr_singlescale
op
let vocm_mv = 1000*((v(outp)+v(outn))/2 - 0.9)
print vocm_mv

* differential drive of the series sources, then of the shunt currents
alter vbrkp acmag = 1
alter vbrkn acmag = 1
alter vbrkn acphase = 180
ac dec 20 10 100meg
let v1 = (v(outp)-v(outn))/2
let i1 = (i(vbrkp)-i(vbrkn))/2
alter vbrkp acmag = 0
alter vbrkn acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
alter iinjn acphase = 180
ac dec 20 10 100meg
let v2 = (v(outp)-v(outn))/2
let i2 = (i(vbrkp)-i(vbrkn))/2
let v1r = ac1.v1
let i1r = ac1.i1
wrdata core_dm.txt v1r i1r v2 i2

* cpu time for the time table
shell sh $ROOT/bench/cpu.sh
.endc
.end
