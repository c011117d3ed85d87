# docent_cal: start-up offset search

docent_cal (rtl/docent_cal.sv) is placed beside the SAR ADC and runs on its clock, 10 MHz.
A pulse on start makes it ask the chip to hold INP and INN at VCM. Once hold_ack is seen, it
drives each gain code 0..5 in turn on cal_gain and searches the trim code T whose differential
output Vod is nearest zero, reading Vod through the ADC. The fine code is held at 0 on cal_fine
for the whole search, so every word is found at +0 dB. The six words are kept, and from then on
T is the word of the gain code in use and cal_fine passes the fine code in use. Gain codes 6 and
7 use the x32 word.

## Ports

| Port | Dir | Meaning |
|---|---|---|
| clk, rst_n | in | ADC clock; asynchronous reset, active low |
| start | in | a one-clock pulse starts a calibration of all six gain codes; ignored while busy |
| hold_req | out | asserted from start until the search ends or times out |
| hold_ack | in | the inputs are held and settled; synchronised by two flip-flops |
| adc_valid | in | one clock per conversion; adc_data is read on that clock |
| adc_data[13:0] | in | signed reading of Vod, 0.25 mV per LSB (-2.048 to +2.048 V) |
| gain[2:0] | in | the gain code in use |
| fine[2:0] | in | the fine code in use (0..5 = +0..+5 dB, 6 and 7 give +5 dB) |
| trim[5:0] | out | T: the search's code while busy, else the word of the gain code in use, 32 before a calibration has passed |
| cal_gain[2:0] | out | the gain code under search while busy, else gain |
| cal_fine[2:0] | out | 0 while busy, else fine |
| busy | out | a calibration is running, hold_ack wait included |
| done | out | the last calibration stored all six words |
| fail | out | the last calibration timed out on hold_ack; T stays at 32 |

trim, cal_gain and cal_fine are registered, so they follow gain and fine one clock later, and
cal_fine falls to 0 one clock after busy rises. They are meant to drive the amplifier's T, G and
F pins directly.

## Parameters

| Parameter | Default | Meaning |
|---|---|---|
| ADC_BITS | 14 | width of adc_data |
| SETTLE_CONVERSIONS | 36 | conversions discarded after each change of T or of the gain code |
| HOLD_TIMEOUT_CYCLES | 20000 | clocks to wait for hold_ack (2 ms) |

The settling wait is sized for 7 time constants at the 20 kHz bandwidth floor (55.7 us). With
one conversion every 1.6 us, the reading used is the 37th conversion after a change. A
conversion can have sampled up to one period before its adc_valid, so at least 35 periods
(56 us) have passed when Vod was sampled.

## Search

Each gain code gets the rounding search of the trim bench (docent.trim):

1. Six successive-approximation steps on the sign of Vod, MSB first: T = c + bit is kept when
   its reading is below zero.
2. The reading of the last kept probe is Vod(c), and the reading of the last probe not kept is
   Vod(c + 1). When no bit was kept (c = 0), Vod(0) is read as well.
3. The word is the one of c and c + 1 with the smaller |Vod|, c + 1 on a tie. An offset beyond
   either end of the span gives the end code (63 when every bit was kept, 0 when Vod(0) is
   not below zero).

A gain code takes six readings, or seven when c = 0, each after its settling wait: 355 us
(414 us), and 2.13 ms for all six codes at 625 kS/s.

## Hold handshake

hold_req rises with start, and the search does not move T from 32 until hold_ack has been
seen. If hold_ack stays low for HOLD_TIMEOUT_CYCLES, the calibration ends with fail, hold_req
falls and T stays at 32. If hold_ack falls during the search, every reading since the last
rise is void, so the search goes back to waiting for hold_ack (with a new time-out) and then
starts again from gain code 0. A reset in the middle of a search leaves T at 32.

## Fine code

The fine-step section taps Rf at 32, 36, 40, 45, 51 and 57 units for fine codes 0..5, so the
trim step at x32 grows with Rf from 8.5 to 15.1 mV of Vod, and the span with it. A word found at fine code 0
with a residual r0 leaves k r0 + (1 - k) Vos at fine code F, where k = Rf(F)/Rf(0) (up to 1.78)
and Vos is the part of the output offset that does not scale with Rf. One word per gain code is
kept, searched at fine code 0, as long as the trim bench holds the trimmed offset at x32 and fine
code 5 within 8.5 mV (half a trim step there plus 1 mV) on every seed. Otherwise a word per gain
and fine code would be needed.

cal_fine is 0 from the clock after busy rises until the search ends, whatever fine does, and
passes fine otherwise. A change of the fine code needs no new search.

## Verification

cal_sim (bench/cal_sim.py, row cal_logic_bench) runs docent_cal under Icarus inside ngspice
(d_cosim), closing the loop through the Verilog-A model of the amplifier with its dominant pole
set for a 20 kHz bandwidth at x32. bench/cal_top.sv adds the ADC's clock and conversion counter
(adc_valid every 16 clocks), and the deck quantises Vod to 0.25 mV and samples it at every
multiple of 1.6 us. The model's F pins are driven from cal_fine, so a search at another fine
code would find the words of another trim curve. Each case ends by stepping gain through 0..7
at the case's fine code, then fine through 0..7 at gain code 5, reading T, cal_gain and cal_fine
back. A word fails when its |Vod| exceeds the smallest |Vod| of the model's own trim curve at
fine code 0 and that gain code by more than one ADC step plus twice exp(-7) of a 32-code step
(about 0.75 mV).

| Case | What it holds |
|---|---|
| seed0..seed3 | ioff and voff drawn with a fixed seed, about 36 mV sigma of Vod at x32 |
| near_minus_128mv | -128 mV at x32, where a short wait keeps code 48 |
| beyond_span | +303 mV at x32, beyond the short side of the span; the end code |
| ack_late | hold_ack 598 us after start |
| ack_never | no hold_ack: fail, hold_req released, T at 32 at every gain code |
| ack_drop | hold_ack low for 120 us during gain code 2, the inputs live (20 mV) for the first 60 us: restart |
| fine_before | fine code 5 from before start to the readback |
| fine_during | fine code 3, 7 and 1 in turn during the search |
| fine_after | fine code 0 during the search, 4 from 50 us before the readback |

Every case also fails on an unknown output, on hold_req low while busy, on T moving before
hold_ack, on a wrong final status, on gain codes 6 and 7 not reading the x32 word, on cal_fine
other than 0 from busy's second clock on, on cal_gain or cal_fine not following gain and fine
after the search, and on T changing with the fine code.

Results of `signoff sim signoff/docent_gain.toml cal_sim --corner tt` (2026-12-25):

| Figure | Value |
|---|---|
| failures | 0 |
| words_missed | 0 |
| offset_post_x32_max_mv (cases inside the span) | 2.956 |
| offset_post_x32_f5_max_mv (the x32 word at fine code 5, not judged) | 5.117 |
| search_max_us | 2367.8 |

The trim bench prints the same figure on the transistors (offset_post_f5_mv). Over its 50 seeds
at tt (`signoff sim signoff/docent_gain.toml trim --corner tt --samples 50`, 2026-12-25) it
reached 8.04 mV at seed 20, whose residual at fine code 0 is 4.52 mV, so every seed stays within
8.5 mV and one word per gain code is kept. The margin is 0.46 mV.

The planted fault cal_truncate (the word is always c) gave failures = 34 in the same bench
(a patched copy, `--schematic`, 2026-12-25). A copy whose cal_fine follows fine during the
search gave failures = 3: cal_fine during the search in fine_before and fine_during, and word 25
at x32 in fine_before, 1.245 mV worse than 24. On the bench before the fine cases, a copy with
SETTLE_CONVERSIONS = 13 (a 20 us wait) gave failures = 7, among them code 48 kept at x32 in
near_minus_128mv (and ack_drop's restart, since that shorter search ended before the drop), and
a copy that ignores a falling hold_ack gave failures = 2, both in ack_drop: no restart, and a
word at gain code 2 taken from the live input.

The reset test (tests/test_cal_reset.py, bench/cal_reset_tb.sv) runs under Icarus with a short
wait and time-out. It fails on any x or z output from the first reset on, through a time-out, a
whole search with the fine code changed before and during it, a readback over every gain and
fine code, and a reset in the middle of a search. It also fails on cal_fine other than 0 from
busy's second clock on.
