# docent_cal: start-up offset search

docent_cal (rtl/docent_cal.sv) is placed beside the SAR ADC and runs on its clock, 10 MHz.
A pulse on start makes it ask the chip to hold INP and INN at VCM. Once hold_ack is seen, it
drives each gain code 0..5 in turn on cal_gain and searches the trim code T whose differential
output Vod is nearest zero, reading Vod through the ADC. The six words are kept, and from then
on T is the word of the gain code in use. Gain codes 6 and 7 use the x32 word.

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
| trim[5:0] | out | T: the search's code while busy, else the word of the gain code in use, 32 before a calibration has passed |
| cal_gain[2:0] | out | the gain code under search while busy, else gain |
| busy | out | a calibration is running, hold_ack wait included |
| done | out | the last calibration stored all six words |
| fail | out | the last calibration timed out on hold_ack; T stays at 32 |

trim and cal_gain are registered, so both follow gain one clock later. They are meant to drive
the amplifier's T and G pins directly.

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

## Verification

cal_sim (bench/cal_sim.py, row cal_logic_bench) runs docent_cal under Icarus inside ngspice
(d_cosim), closing the loop through the Verilog-A model of the amplifier with its dominant pole
set for a 20 kHz bandwidth at x32. bench/cal_top.sv adds the ADC's clock and conversion counter
(adc_valid every 16 clocks), and the deck quantises Vod to 0.25 mV and samples it at every
multiple of 1.6 us. Each case ends by stepping gain through 0..7 and reading T back. A word
fails when its |Vod| exceeds the smallest |Vod| of the model's own trim curve at that gain code
by more than one ADC step plus twice exp(-7) of a 32-code step (about 0.75 mV).

| Case | What it holds |
|---|---|
| seed0..seed3 | ioff and voff drawn with a fixed seed, about 36 mV sigma of Vod at x32 |
| near_minus_128mv | -128 mV at x32, where a short wait keeps code 48 |
| beyond_span | +303 mV at x32, beyond the short side of the span; the end code |
| ack_late | hold_ack 598 us after start |
| ack_never | no hold_ack: fail, hold_req released, T at 32 at every gain code |
| ack_drop | hold_ack low for 120 us during gain code 2, the inputs live (20 mV) for the first 60 us: restart |

Every case also fails on an unknown output, on hold_req low while busy, on T moving before
hold_ack, on a wrong final status and on gain codes 6 and 7 not reading the x32 word.

Results of `signoff sim signoff/docent_gain.toml cal_sim` at tt, the same with and without
`--schematic` (the loop runs through the model alone):

| Figure | Value |
|---|---|
| failures | 0 |
| words_missed | 0 |
| offset_post_x32_max_mv (cases inside the span) | 2.637 |
| search_max_us | 2367.8 |

The planted fault cal_truncate (the word is always c) gave failures = 24 in the same bench. A
copy with SETTLE_CONVERSIONS = 13 (a 20 us wait) gave failures = 7, among them code 48 kept at
x32 in near_minus_128mv (and ack_drop's restart, since that shorter search ended before the
drop). A copy that ignores a falling hold_ack gave failures = 2, both in
ack_drop: no restart, and a word at gain code 2 taken from the live input.

The reset test (tests/test_cal_reset.py, bench/cal_reset_tb.sv) runs under Icarus with a short
wait and time-out. It fails on any x or z output from the first reset on, through a time-out, a
whole search and a reset in the middle of a search.
