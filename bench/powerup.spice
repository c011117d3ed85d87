* power-up: one power-on of the amplifier at the current codes, shared by the startup and supply
* benches (and so by iq). The deck writes the VDD source as a ramp from 0 in 10 us, includes the
* fixture, and includes this file where the power-up is to run. Each case leaves its figures in
* variables named after the case: <case>_settle_us, <case>_live, <case>_dv_mv, <case>_di_pct,
* <case>_dt_pct, <case>_idd_ua (mean supply current from 200 to 300 us) and <case>_hold_ua (from
* 130 to 150 us). The cases run are those in the variable powerup_cases (default: ramp late).
*   ramp  VCM, the inputs, IBIAS and the gain, fine and trim pins rise with VDD, as at power-on; settling
*         is timed from the end of the VDD ramp (10 us)
*   late  the same, but the inputs stay at 0 V until 150 us and reach the common mode at 160 us
*         (a preamplifier that comes up after the amplifier); settling is timed from 160 us, and
*         is 0 where all is settled by then
* A loop that starts into a dead state settles too (a class AB follower resting at zero current
* leaves outputs and supply current flat at wrong levels), so the finals (means over 280 to 300 us)
* are held against the live operating point at the same codes, the op that the ac bench starts
* from: outputs within 10 mV, supply current within 5 % and V(X) of cdn6 within 1 %. V(X)/R_T is
* the trim reference current, and the copy units that make I_T share the reference units' gate,
* so I_T follows it. X is labelled in norton's layout and named xtrim_x as the extraction names it.
* <case>_live is 1 where all four hold and 0 otherwise; each deck says how its row fails then.
.control
if $?powerup_cases = 0
  set powerup_cases = ( ramp late )
end

* live operating point
op
let level = v(outp)
set live_p = $&level
let level = v(outn)
set live_n = $&level
let level = -i(vdd)
set live_i = $&level
let level = v(xdut.xcore.xtrim_x)
set live_t = $&level
let level = v(sp)
set input_p = $&level
let level = v(sn)
set input_n = $&level

* surroundings ramp with VDD (the op keeps the dc values)
let level = v(vcm)
alter @vcm[pwl] = [ 0 0 10u $&level ]
let level = @ibias[dc]
alter @ibias[pwl] = [ 0 0 10u $&level ]
let level = v(g0)
alter @vg0[pwl] = [ 0 0 10u $&level ]
let level = v(g1)
alter @vg1[pwl] = [ 0 0 10u $&level ]
let level = v(g2)
alter @vg2[pwl] = [ 0 0 10u $&level ]
let level = v(f0)
alter @vf0[pwl] = [ 0 0 10u $&level ]
let level = v(f1)
alter @vf1[pwl] = [ 0 0 10u $&level ]
let level = v(f2)
alter @vf2[pwl] = [ 0 0 10u $&level ]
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
foreach case $powerup_cases
  strcmp other $case late
  if $other = 0
    alter @vip[pwl] = [ 0 0 150u 0 160u $input_p ]
    alter @vin[pwl] = [ 0 0 150u 0 160u $input_n ]
    set start = 160e-6
  else
    alter @vip[pwl] = [ 0 0 10u $input_p ]
    alter @vin[pwl] = [ 0 0 10u $input_n ]
    set start = 10e-6
  end
  tran 0.1u 300u 0 0.2u

  * finals and settling
  let idd = -i(vdd)
  let trim_x = v(xdut.xcore.xtrim_x)
  meas tran fin_p avg v(outp) from=280u to=300u
  meas tran fin_n avg v(outn) from=280u to=300u
  meas tran fin_i avg idd from=280u to=300u
  meas tran fin_t avg trim_x from=280u to=300u
  meas tran window_i avg idd from=200u to=300u
  meas tran hold_i avg idd from=130u to=150u
  let dev_p = abs(v(outp) - fin_p)
  let dev_n = abs(v(outn) - fin_n)
  let dev_i = abs(idd - fin_i)/fin_i
  meas tran t_p when dev_p=0.01 cross=last
  meas tran t_n when dev_n=0.01 cross=last
  meas tran t_i when dev_i=0.05 cross=last
  let settle_us = max(0, max(t_p, max(t_n, t_i)) - $start)*1e6

  * against the live op
  let live_p = abs(fin_p - $live_p)
  let live_n = abs(fin_n - $live_n)
  let live_i = abs(fin_i - $live_i)/$live_i
  let live_t = abs(fin_t - $live_t)/abs($live_t)
  let live = 0
  if live_p < 0.01
    if live_n < 0.01
      if live_i < 0.05
        if live_t < 0.01
          let live = 1
        end
      end
    end
  end
  let dv_mv = 1000*max(live_p, live_n)
  let di_pct = 100*live_i
  let dt_pct = 100*live_t
  let idd_ua = 1e6*window_i
  let hold_ua = 1e6*hold_i
  set {$case}_settle_us = $&settle_us
  set {$case}_live = $&live
  set {$case}_dv_mv = $&dv_mv
  set {$case}_di_pct = $&di_pct
  set {$case}_dt_pct = $&dt_pct
  set {$case}_idd_ua = $&idd_ua
  set {$case}_hold_ua = $&hold_ua
end
.endc
