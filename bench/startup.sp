* startup: settling after power-on (row startup), at the row's codes (0 and 5).
* VDD ramps from 0 to {vdd} in 10 us; settle_us is the time from the end of the ramp until both
* outputs stay within 10 mV of their final values and the supply current within 5 % of its final
* value (finals: means over the last 20 us of a 300 us run).
* A loop that starts into a dead state settles too (a class AB follower resting at zero current
* leaves outputs and supply current flat at wrong levels), so the finals are also held against the
* live operating point of the same circuit (the op that the ac bench starts from): outputs within
* 10 mV, supply current within 5 % and the trim reference current within 1 %: that is V(X)/R_T
* of cdn6, read as V(X) against the op's (R_T is the same in both), and the eight copy units that
* make I_T share the reference units' gate G, so I_T follows it. X is labelled in norton's layout
* and named xtrim_x as the extraction names it. Where they are not, settle_us is printed as the
* whole run, 290 us, a failing time, and startup_live = 0 says why (second review of the plan,
* case 1).
.include fixture.spice
vdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})
vip SP 0 dc 0.9
vin SN 0 dc 0.9
* klu, because the sparse solver stalls in the first microsecond of the extracted power-up
.option klu
.control
op
let op_p = v(outp)
let op_n = v(outn)
let op_i = -i(vdd)
let op_t = v(xdut.xcore.xtrim_x)
set s_op_p = $&op_p
set s_op_n = $&op_n
set s_op_i = $&op_i
set s_op_t = $&op_t

* every source of the chip's surroundings ramps with VDD, as at power-on (the op keeps dc values)
let level = v(vcm)
alter @vcm[pwl] = [ 0 0 10u $&level ]
let level = v(sp)
alter @vip[pwl] = [ 0 0 10u $&level ]
let level = v(sn)
alter @vin[pwl] = [ 0 0 10u $&level ]
let level = @ibias[dc]
alter @ibias[pwl] = [ 0 0 10u $&level ]
let level = v(g0)
alter @vg0[pwl] = [ 0 0 10u $&level ]
let level = v(g1)
alter @vg1[pwl] = [ 0 0 10u $&level ]
let level = v(g2)
alter @vg2[pwl] = [ 0 0 10u $&level ]
let level = v(t0)
alter @vt0[pwl] = [ 0 0 10u $&level ]
let level = v(t1)
alter @vt1[pwl] = [ 0 0 10u $&level ]
let level = v(t2)
alter @vt2[pwl] = [ 0 0 10u $&level ]
let level = v(t3)
alter @vt3[pwl] = [ 0 0 10u $&level ]
let level = v(t4)
alter @vt4[pwl] = [ 0 0 10u $&level ]
let level = v(t5)
alter @vt5[pwl] = [ 0 0 10u $&level ]

save v(outp) v(outn) i(vdd)
save v(xdut.xcore.xtrim_x)
tran 0.1u 300u 0 0.2u
let idd = -i(vdd)
let it = v(xdut.xcore.xtrim_x)
meas tran fin_p avg v(outp) from=280u to=300u
meas tran fin_n avg v(outn) from=280u to=300u
meas tran fin_i avg idd from=280u to=300u
meas tran fin_t avg it from=280u to=300u

let dev_p = abs(v(outp)-fin_p)
let dev_n = abs(v(outn)-fin_n)
let dev_i = abs(idd-fin_i)/fin_i
meas tran t_p when dev_p=0.01 cross=last
meas tran t_n when dev_n=0.01 cross=last
meas tran t_i when dev_i=0.05 cross=last
let t_last = max(t_p, max(t_n, t_i))

let live_p = abs(fin_p - $s_op_p)
let live_n = abs(fin_n - $s_op_n)
let live_i = abs(fin_i - $s_op_i)/$s_op_i
let live_t = abs(fin_t - $s_op_t)/abs($s_op_t)
let startup_live = 0
if live_p < 0.01
  if live_n < 0.01
    if live_i < 0.05
      if live_t < 0.01
        let startup_live = 1
      end
    end
  end
end
let live_dv_mv = 1000*max(live_p, live_n)
let live_di_pct = 100*live_i
let live_dt_pct = 100*live_t
let x_mv = 1000*fin_t
let settle_us = startup_live*(t_last - 10u)*1e6 + (1 - startup_live)*290
print x_mv live_dv_mv live_di_pct live_dt_pct startup_live settle_us

* cpu time for the time table
shell sh $ROOT/bench/cpu.sh
.endc
.end
