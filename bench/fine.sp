* fine: gain error of the fine-step 1 dB section at 100 Hz (row gain_error_fine) and its bandwidth
* gain_err_db_f<F> = abs(20 log10 abs(Vod/Vid) - (20 log10(2^code) + F)) at 100 Hz for F = 1..5 at
* the coarse code of the run; gain_err_db is the largest of the five. Vid is the source voltage
* before the 200 ohm. bw_khz: where abs(Vod/Vid) falls 3 dB below its 100 Hz value, at F = 5, where
* Rf and so the bandwidth's time constant is largest.
.include fixture.spice
vdd VDD 0 dc {vdd}
vip SP 0 dc 0.9 ac 0.5
vin SN 0 dc 0.9 ac 0.5 180
.option klu
.control
set worst = 0

* the ideal coarse gain from the gain pins (codes 6 and 7 also mean x32)
let code = (@vg0[dc] + 2*@vg1[dc] + 4*@vg2[dc]) / @vdd[dc]
if code > 5
  let code = 5
end
let ideal = 20*log10(2^code)
set ideal_db = "$&ideal"
let level = @vdd[dc]
set logic_high = "$&level"

* one point at 100 Hz a fine code, and the sweep at F = 5
* The fine code is set by alter, because a reset reloads the whole circuit. Each ac solves its op
* from nothing (dynamic gmin stepping): started from the last op's nodesets (docent/warm.py), the
* ops took as long here, and loading the warm copy added about 7 s.
foreach f 1 2 3 4 5
  let b2 = floor($f / 4)
  let b1 = floor(($f - 4 * b2) / 2)
  let b0 = $f - 4 * b2 - 2 * b1
  let level = b0 * $logic_high
  alter vf0 dc = $&level
  let level = b1 * $logic_high
  alter vf1 dc = $&level
  let level = b2 * $logic_high
  alter vf2 dc = $&level
  if $f < 5
    ac lin 1 100 100
    let av = (v(outp)-v(outn))/(v(sp)-v(sn))
    let g100_db = vdb(av)
  else
    ac dec 20 10 10meg
    let av = (v(outp)-v(outn))/(v(sp)-v(sn))
    meas ac g100_db find vdb(av) at=100
  end
  let err = abs(g100_db - $ideal_db - $f)
  echo "gain_err_db_f$f = $&err"
  if err > $worst
    set worst = "$&err"
  end
end
echo "gain_err_db = $worst"
let g3_db = g100_db - 3
meas ac bw_hz when vdb(av)=g3_db fall=1
let bw_khz = bw_hz/1000
print bw_khz

* cpu time for the time table
shell sh $ROOT/bench/cpu.sh
.endc
.end
