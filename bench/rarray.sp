* rarray bench: tap-gate Ron / R1 per gain code, replica Ron / Rf, and the Rf / R1 ratio
* One rarray (xr) driven through gain_dec (xdec); the gain code steps 0..5 in the control block.
* VG is held at 0.9 V (the virtual ground); IN is 0.9 V + 10 mV behind the 200 ohm source of the
* specification's common conditions, which completes the first string unit; OUT is 0.9 V - 10 mV.
* Printed, for each code c:
*   ron_r1_pct_c<c>   Ron / R1 in %: the voltage across the tap gate, v(xr.tap<c>) - v(vg), over
*                     the voltage across the selected string with its 200 ohm source,
*                     v(src) - v(xr.tap<c>); the same current flows through both, so no absolute
*                     resistance enters
*   gain_ratio_c<c>   (Rf path) / (R1 path) from the two measured currents: ideally 2^c
*   ratio_err_db_c<c> 20 log10(gain_ratio / 2^c)
*   cvg_ff_c<c>       capacitance at VG in fF at 1 kHz, IN and OUT at AC ground: the tap gates,
*                     the replica and the resistor body capacitance that reaches VG
* and once: ron_rf_pct = Ron / Rf of the F = 0 tap gate, v(xr.f32) - v(vg) over v(out) - v(xr.f32),
* taken at code 0.
* The DC figures are taken from the change between a rest point (IN and OUT at 0.9 V) and the
* signal point, so the junction leakage at the taps (about 0.1 nA at ss, 85 C) does not enter:
* it is a fixed offset current, not a gain.

.include ../circuit/rarray.spice
.include ../circuit/gain_dec.spice

vdd vdd 0 {vdd}
vvg vg 0 0.9 ac 1
vin src 0 0.91
rsrc src in 200
vout out 0 0.89

* gain code pins, set by the control block (0 or VDD)
vgc0 g0 0 0
vgc1 g1 0 0
vgc2 g2 0 0

* fine code pins, 0 dB (F = 0)
vfc0 f0 0 0
vfc1 f1 0 0
vfc2 f2 0 0

xdec vdd 0 g0 g1 g2 f0 f1 f2 s0 s1 s2 s3 s4 s5 s0b s1b s2b s3b s4b s5b sf0 sf1 sf2 sf3 sf4 sf5 sf0b sf1b sf2b sf3b sf4b sf5b gain_dec
xr vdd 0 in vg out s0 s1 s2 s3 s4 s5 s0b s1b s2b s3b s4b s5b sf0 sf1 sf2 sf3 sf4 sf5 sf0b sf1b sf2b sf3b sf4b sf5b rarray

* tight tolerances: the tap-gate drop is 4 to 20 uV on a 0.9 V node
.options reltol=1e-6 vntol=1e-10

.option klu
.control
set num_threads=1
op
let vsup = v(vdd)
set vs = "$&vsup"
foreach c 0 1 2 3 4 5
  let b2 = floor($c / 4)
  let b1 = floor(($c - 4 * b2) / 2)
  let b0 = $c - 4 * b2 - 2 * b1
  let v0 = b0 * $vs
  let v1 = b1 * $vs
  let v2 = b2 * $vs
  alter vgc0 dc = v0
  alter vgc1 dc = v1
  alter vgc2 dc = v2
* rest point: IN and OUT at 0.9 V; only junction leakage flows
  alter vin dc = 0.9
  alter vout dc = 0.9
  op
  let x = v(xr.tap{$c}) - v(vg)
  set tg0 = "$&x"
  let x = v(src) - v(xr.tap{$c})
  set st0 = "$&x"
  let x = v(xr.f32) - v(vg)
  set rg0 = "$&x"
  let x = v(out) - v(xr.f32)
  set rs0 = "$&x"
  let x = i(vin)
  set ii0 = "$&x"
  let x = i(vout)
  set io0 = "$&x"
* signal point: IN at 0.9 V + 10 mV, OUT at 0.9 V - 10 mV
  alter vin dc = 0.91
  alter vout dc = 0.89
  op
  let ronr = (v(xr.tap{$c}) - v(vg) - $tg0) / (v(src) - v(xr.tap{$c}) - $st0) * 100
  let r1p = (v(src) - v(vg)) / ($ii0 - i(vin))
  let rfp = (v(out) - v(vg)) / ($io0 - i(vout))
  let gr = rfp / r1p
  let gerr = 20 * log10(gr / 2^$c)
  echo "ron_r1_pct_c$c = $&ronr"
  echo "gain_ratio_c$c = $&gr"
  echo "ratio_err_db_c$c = $&gerr"
  if $c eq 0
    let rrf = (v(xr.f32) - v(vg) - $rg0) / (v(out) - v(xr.f32) - $rs0) * 100
    echo "ron_rf_pct = $&rrf"
  end
  ac lin 1 1k 1k
  let cvg = imag(-i(vvg)) / (2 * pi * 1e3) * 1e15
  let cvgr = real(cvg)
  echo "cvg_ff_c$c = $&cvgr"
end

* cpu time for the time table
shell sh $ROOT/bench/cpu.sh
.endc
.end
