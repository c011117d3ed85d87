cdn6 block bench: trim current I_T, differential current, LSB, span, DNL, R_AB, power-up
* The block cdn6 (circuit/cdn6.spice) with its bias made here as doc/interfaces.md says, and
* its outputs A and B held at VCM = 0.9 V by voltage sources that measure their currents.
* Currents are those the block delivers INTO A and B (negative: cdn6 sinks; see the circuit's
* header). Figures, "name = number":
*   it_ua               I_T, the current cdn6 draws from A and B together, at T = 32
*   ia_minus_ib_na_t0, _t32, _t63   I(A) - I(B) at T = 0, 32, 63
*   lsb_na              (dI(63) - dI(0)) / 63, dI = I(A) - I(B)
*   span_mv             min(|dI(63) - dI(32)|, |dI(0) - dI(32)|) * 640 k: Rf taken as its nominal
*                       32 units of 20.0 k, not the corner's value (the trim bench gives the real one)
*   span_rf_mv          the same span across an Rf of 32 units simulated at the same corner
*                       (string below, 1 uA): it follows Rf/R_T, so it stays near 263 mV
*   dnl_max_lsb         largest |dI(k+1) - dI(k) - lsb| / lsb over the 63 steps
*   r_ab_mohm           small-signal resistance between A and B at T = 32: an AC run at 1 Hz
*                       with +-0.5 V on A and B in antiphase; R_AB = V_AB / I_AB, I_AB = (I(B) - I(A))/2
*   r_ab_dc_mohm        the same from two operating points, A and B at 0.9 V +-1 mV
*   idd_ua              the block's current from VDD at T = 32
*   startup_settle_us   VDD (and T5) ramp 0 to vdd in 10 us: time after the ramp until I_T stays
*                       within 1 % of its value at 149 us (before the VCM step)
*   x_step_overshoot_pct  overshoot of the reference node X after a 10 mV step of VCM at 150 us
*                       (a check of the reference loop's stability; 0.1 us steps, coarser ones overstate it)

.param t0v=0 t1v=0 t2v=0 t3v=0 t4v=0 t5v=0 vab=0
.include ../circuit/cdn6.spice

* Gear integration for the power-up run: with the default trapezoidal rule these long
* multi-device units showed a false current error of a few nA that took over 100 us to decay.
.option method=gear

* Supplies: the block alone on vddb, so that its current is read apart from the bench's bias.
* DC values for the operating points; the PWL (from 0) for the power-up transient.
vdd  vdd  0 dc {vdd} pwl(0 0 10u {vdd})
vddb vddb 0 dc {vdd} pwl(0 0 10u {vdd})
vcm  vcm  0 dc 0.9 pwl(0 0.9 150u 0.9 150.1u 0.91)

* Bias (doc/interfaces.md, Bias nets): IBIAS = 1 uA into four nfet_01v8 W=1 L=4 diodes, one
* instance each -> NB; one NB unit sinks 0.25 uA from a pfet_01v8 W=1 L=4 diode -> PB.
ib   vdd nb 1u
xbn1 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
xbn2 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
xbn3 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
xbn4 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
xbn5 pb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
xbp1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4

* Rf as the amplifier has it: 32 units of 20.0 k, one instance each, read with 1 uA
irf 0 rf 1u
xrf1 rf rf1 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrf2 rf1 rf2 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrf3 rf2 rf3 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrf4 rf3 rf4 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrf5 rf4 rf5 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrf6 rf5 rf6 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrf7 rf6 rf7 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrf8 rf7 rf8 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrf9 rf8 rf9 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrf10 rf9 rf10 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrf11 rf10 rf11 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrf12 rf11 rf12 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrf13 rf12 rf13 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrf14 rf13 rf14 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrf15 rf14 rf15 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrf16 rf15 rf16 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrf17 rf16 rf17 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrf18 rf17 rf18 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrf19 rf18 rf19 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrf20 rf19 rf20 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrf21 rf20 rf21 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrf22 rf21 rf22 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrf23 rf22 rf23 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrf24 rf23 rf24 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrf25 rf24 rf25 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrf26 rf25 rf26 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrf27 rf26 rf27 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrf28 rf27 rf28 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrf29 rf28 rf29 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrf30 rf29 rf30 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrf31 rf30 rf31 0 sky130_fd_pr__res_high_po w=1.41 l=85.635
xrf32 rf31 0 0 sky130_fd_pr__res_high_po w=1.41 l=85.635

* The virtual grounds, held at 0.9 V (+-vab/2 for the DC R_AB)
va a 0 dc {0.9+vab/2} ac 0.5 0
vb b 0 dc {0.9-vab/2} ac 0.5 180

* Trim code, 0 or vdd; ramped with the supply in the power-up run
vt0 t0 0 dc {t0v*vdd} pwl(0 0 10u {t0v*vdd})
vt1 t1 0 dc {t1v*vdd} pwl(0 0 10u {t1v*vdd})
vt2 t2 0 dc {t2v*vdd} pwl(0 0 10u {t2v*vdd})
vt3 t3 0 dc {t3v*vdd} pwl(0 0 10u {t3v*vdd})
vt4 t4 0 dc {t4v*vdd} pwl(0 0 10u {t4v*vdd})
vt5 t5 0 dc {t5v*vdd} pwl(0 0 10u {t5v*vdd})

xdut vddb 0 vcm a b t0 t1 t2 t3 t4 t5 nb pb cdn6

* the sparse solver stays: with KLU this small block ran slower (18 s against 15 s at tt)
.control
set num_threads=1
* results live in the constant plot, so they outlive the plots of the runs below
let it_ua = 0
let idd_ua = 0
let rf_ohm = 0
let d_plus = 0
let d_minus = 0
let r_ab_mohm = 0
* ---- every code, one operating point each (64 passes, bounded by count) ----
let dif = vector(64)
let code = 0
while code < 64
  let b0 = code % 2
  let b1 = floor(code/2) % 2
  let b2 = floor(code/4) % 2
  let b3 = floor(code/8) % 2
  let b4 = floor(code/16) % 2
  let b5 = floor(code/32) % 2
  alterparam t0v = $&b0
  alterparam t1v = $&b1
  alterparam t2v = $&b2
  alterparam t3v = $&b3
  alterparam t4v = $&b4
  alterparam t5v = $&b5
  reset
  op
  let dif[code] = i(va) - i(vb)
  if code = 32
    let it_ua[0] = -(i(va) + i(vb)) * 1e6
    let idd_ua[0] = -i(vddb) * 1e6
    let rf_ohm[0] = v(rf) / 1u
  end
  let code = code + 1
end
let lsb = (dif[63] - dif[0]) / 63
let steps = dif[1,63] - dif[0,62]
let dnl = abs(steps / lsb - 1)
let dnl_max_lsb = vecmax(dnl)
let up = abs(dif[63] - dif[32])
let dn = abs(dif[0] - dif[32])
let span_mv = up * 640e3 * 1e3
if dn < up
  let span_mv = dn * 640e3 * 1e3
end
let span_rf_mv = span_mv * rf_ohm / 640e3
let lsb_na = lsb * 1e9
let ia_minus_ib_na_t0 = dif[0] * 1e9
let ia_minus_ib_na_t32 = dif[32] * 1e9
let ia_minus_ib_na_t63 = dif[63] * 1e9
echo "it_ua = $&it_ua"
echo "ia_minus_ib_na_t0 = $&ia_minus_ib_na_t0"
echo "ia_minus_ib_na_t32 = $&ia_minus_ib_na_t32"
echo "ia_minus_ib_na_t63 = $&ia_minus_ib_na_t63"
echo "lsb_na = $&lsb_na"
echo "span_mv = $&span_mv"
echo "span_rf_mv = $&span_rf_mv"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "idd_ua = $&idd_ua"

* ---- R_AB at T = 32 (parameters are still at code 63: set 32) ----
alterparam t0v = 0
alterparam t1v = 0
alterparam t2v = 0
alterparam t3v = 0
alterparam t4v = 0
alterparam t5v = 1
reset
ac lin 1 1 1
let iab = (i(vb) - i(va)) / 2
let r_ab_mohm[0] = 1 / abs(real(iab)) / 1e6
echo "r_ab_mohm = $&r_ab_mohm"
alterparam vab = 2m
reset
op
let d_plus[0] = i(va) - i(vb)
alterparam vab = -2m
reset
op
let d_minus[0] = i(va) - i(vb)
let r_ab_dc_mohm = 4m / abs((d_plus - d_minus) / 2) / 1e6
echo "r_ab_dc_mohm = $&r_ab_dc_mohm"

* ---- power-up at T = 32, then a 10 mV step of VCM at 150 us ----
alterparam vab = 0
reset
tran 0.1u 200u
let itr = -(i(va) + i(vb))
let x = v(xdut.x)
meas tran it_end find itr at=149u
meas tran x_before find x at=149u
meas tran x_end find x at=199u
meas tran x_max max x from=150u to=199u
let lo = 0.99 * it_end
let hi = 1.01 * it_end
let outside = (itr lt lo) | (itr gt hi)
let tbad = time * outside * (time lt 149u)
let tstart = vecmax(tbad) - 10u
let startup_settle_us = tstart * 1e6
if startup_settle_us < 0
  let startup_settle_us = 0
end
let x_step_overshoot_pct = 100 * (x_max - x_end) / (x_end - x_before)
echo "startup_settle_us = $&startup_settle_us"
echo "x_step_overshoot_pct = $&x_step_overshoot_pct"

* cpu time for the time table
shell sh $ROOT/bench/cpu.sh
.endc
.end
