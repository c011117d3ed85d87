* gain_dec bench: all 8 gain codes and all 8 fine codes, one-hot check and static supply current
* One decoder instance per case (xd0..xd7), each with its own supply source so that its static
* current is read alone. Case c sets the gain code G = c and the fine code F = 7 - c, so every code
* of each decoder is read once and a decoder that listened to the other's pins would be seen.
* Inputs at 0 or {vdd}, as the logic pins of the IP.
* dec_errors: number of wrong outputs over the 8 cases x 24 outputs; a high output must be above
*   90 % of VDD, a low one below 10 %. Codes 0..5 raise S<code>, codes 6 and 7 raise S5; fine codes
*   0..5 raise SF<code>, fine codes 6 and 7 raise SF5; every complement must be the complement of
*   its select.
* dec_fine_errors: the part of dec_errors on the fine selects.
* dec_iq_na: the largest static supply current over the 8 cases, in nA (leakage only).
* dec_iq_mean_na: the mean of the same over the 8 cases.

.param vdd=1.8
.include ../circuit/gain_dec.spice

vhi hi 0 {vdd}

* case c: G2 G1 G0 = binary c, F2 F1 F0 = binary 7 - c, each instance fed by its own VDD source
vdd0 vd0 0 {vdd}
xd0 vd0 0 0 0 0 hi hi hi d0s0 d0s1 d0s2 d0s3 d0s4 d0s5 d0b0 d0b1 d0b2 d0b3 d0b4 d0b5 d0f0 d0f1 d0f2 d0f3 d0f4 d0f5 d0fb0 d0fb1 d0fb2 d0fb3 d0fb4 d0fb5 gain_dec
vdd1 vd1 0 {vdd}
xd1 vd1 0 hi 0 0 0 hi hi d1s0 d1s1 d1s2 d1s3 d1s4 d1s5 d1b0 d1b1 d1b2 d1b3 d1b4 d1b5 d1f0 d1f1 d1f2 d1f3 d1f4 d1f5 d1fb0 d1fb1 d1fb2 d1fb3 d1fb4 d1fb5 gain_dec
vdd2 vd2 0 {vdd}
xd2 vd2 0 0 hi 0 hi 0 hi d2s0 d2s1 d2s2 d2s3 d2s4 d2s5 d2b0 d2b1 d2b2 d2b3 d2b4 d2b5 d2f0 d2f1 d2f2 d2f3 d2f4 d2f5 d2fb0 d2fb1 d2fb2 d2fb3 d2fb4 d2fb5 gain_dec
vdd3 vd3 0 {vdd}
xd3 vd3 0 hi hi 0 0 0 hi d3s0 d3s1 d3s2 d3s3 d3s4 d3s5 d3b0 d3b1 d3b2 d3b3 d3b4 d3b5 d3f0 d3f1 d3f2 d3f3 d3f4 d3f5 d3fb0 d3fb1 d3fb2 d3fb3 d3fb4 d3fb5 gain_dec
vdd4 vd4 0 {vdd}
xd4 vd4 0 0 0 hi hi hi 0 d4s0 d4s1 d4s2 d4s3 d4s4 d4s5 d4b0 d4b1 d4b2 d4b3 d4b4 d4b5 d4f0 d4f1 d4f2 d4f3 d4f4 d4f5 d4fb0 d4fb1 d4fb2 d4fb3 d4fb4 d4fb5 gain_dec
vdd5 vd5 0 {vdd}
xd5 vd5 0 hi 0 hi 0 hi 0 d5s0 d5s1 d5s2 d5s3 d5s4 d5s5 d5b0 d5b1 d5b2 d5b3 d5b4 d5b5 d5f0 d5f1 d5f2 d5f3 d5f4 d5f5 d5fb0 d5fb1 d5fb2 d5fb3 d5fb4 d5fb5 gain_dec
vdd6 vd6 0 {vdd}
xd6 vd6 0 0 hi hi hi 0 0 d6s0 d6s1 d6s2 d6s3 d6s4 d6s5 d6b0 d6b1 d6b2 d6b3 d6b4 d6b5 d6f0 d6f1 d6f2 d6f3 d6f4 d6f5 d6fb0 d6fb1 d6fb2 d6fb3 d6fb4 d6fb5 gain_dec
vdd7 vd7 0 {vdd}
xd7 vd7 0 hi hi hi 0 0 0 d7s0 d7s1 d7s2 d7s3 d7s4 d7s5 d7b0 d7b1 d7b2 d7b3 d7b4 d7b5 d7f0 d7f1 d7f2 d7f3 d7f4 d7f5 d7fb0 d7fb1 d7fb2 d7fb3 d7fb4 d7fb5 gain_dec

.option klu
.control
op
let vsup = v(hi)
let vh = 0.9 * vsup
let vl = 0.1 * vsup
let nerr = 0
let nfine = 0
let iqmax = 0
let iqsum = 0
foreach c 0 1 2 3 4 5 6 7
  let sel = $c
  if sel gt 5
    let sel = 5
  end
  let fsel = 7 - $c
  if fsel gt 5
    let fsel = 5
  end
  foreach k 0 1 2 3 4 5
    let s = v(d{$c}s{$k})
    let sb = v(d{$c}b{$k})
    if sel eq $k
      let nerr = nerr + (s lt vh) + (sb gt vl)
    else
      let nerr = nerr + (s gt vl) + (sb lt vh)
    end
    let s = v(d{$c}f{$k})
    let sb = v(d{$c}fb{$k})
    if fsel eq $k
      let nfine = nfine + (s lt vh) + (sb gt vl)
    else
      let nfine = nfine + (s gt vl) + (sb lt vh)
    end
  end
  let iq = -i(vdd{$c})
  let iqsum = iqsum + iq
  if iq gt iqmax
    let iqmax = iq
  end
end
let nerr = nerr + nfine
let iqna = iqmax * 1e9
let iqmean = iqsum / 8 * 1e9
echo "dec_errors = $&nerr"
echo "dec_fine_errors = $&nfine"
echo "dec_iq_na = $&iqna"
echo "dec_iq_mean_na = $&iqmean"

* cpu time for the time table
shell sh $ROOT/bench/cpu.sh
.endc
.end
