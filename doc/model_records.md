# docent-gain: long records on the model

These records run on the Verilog-A model (model/docent_gain.va) with the cards fitted at each
corner. The cards in model/cards were written by `make model-cards` on 2026-12-23, which runs
the model bench at the five corners through `signoff sim` (norton extracted, rarray and gain_dec
from their schematics) and copies each card. The model bench gave these gain_match_db figures
(the specification's limit is 0.1 dB):

| Corner | gain_match_db | Model gain at 100 Hz (dB) | Transistors (dB) | Model bandwidth (kHz) | Transistors (kHz) | Model THD (dB) | Transistors THD (dB) |
|---|---|---|---|---|---|---|---|
| tt | 0.0137 | 30.082 | 30.085 | 52.0 | 53.9 | -92.84 | -92.84 |
| ss_cold | 0.0122 | 30.088 | 30.092 | 45.0 | 46.4 | -88.91 | -88.93 |
| ss_hot | 0.0179 | 30.090 | 30.094 | 39.5 | 41.0 | -91.73 | -91.74 |
| ff_cold | 0.0093 | 30.069 | 30.072 | 69.2 | 72.1 | -95.01 | -94.98 |
| ff_hot | 0.0110 | 30.064 | 30.067 | 57.7 | 62.1 | -94.97 | -94.93 |

The bandwidth is not a row of the model. Its error of 3 to 7 % comes from the two-pole fit
of the transresistance, and it leaves the gain from 100 Hz to 10 kHz within 0.02 dB.

## Trim curve

`make trimcurve` (run on 2026-12-23) sets all 64 trim codes at x32 with the inputs at common
mode, at every corner. Step is (Vod(63) - Vod(0)) / 63, DNL is taken against that step, and span
is the specification's trim_span definition. The curve follows the bit weights that the model
bench fitted to cdn6's 64 codes, so the DNL is cdn6's and the span follows Rf / R_T at every
corner. The curves are in build/records/trimcurve.csv.

| Corner | Step (mV) | Largest DNL (LSB) | Span (mV) | Vod at T = 32 (mV) |
|---|---|---|---|---|
| tt | 8.4536 | 0.0226 (code 7 to 8) | 261.97 | 0.1031 |
| ss_cold | 8.4637 | 0.0286 (code 23 to 24) | 262.26 | 0.1294 |
| ss_hot | 8.4555 | 0.0095 (code 55 to 56) | 262.09 | 0.0368 |
| ff_cold | 8.4554 | 0.0262 (code 39 to 40) | 262.01 | 0.1216 |
| ff_hot | 8.4417 | 0.0101 (code 7 to 8) | 261.65 | 0.0429 |

The offset at T = 32 is the residue of cdn6's divider alone, because the model carries no
mismatch unless ioff or voff is given.

## Synthetic ECG

`make ecg` (run on 2026-12-23, tt card) drives a synthetic ECG of 64 s (docent/ecg.py: 72 beats
a minute with a seeded RR walk of 3 %, R wave 10 mV at the input, 2 mV of baseline wander at
0.3 Hz and 0.2 mV of 50 Hz pick-up) through x32, sampled at 1 kHz. The first second is dropped.
The output spectrum is written to build/records/ecg_spectrum.csv, and the figures to
build/records/ecg.txt.

| Figure | Value |
|---|---|
| record after settling | 63 s |
| gain, least squares of Vod on Vid | 30.082 dB |
| gain over the 929 spectral bins within 40 dB of the largest, 0.5 to 100 Hz | 30.080 to 30.082 dB |
| gain at 50 Hz | 30.080 dB |
| residual after the straight-line fit, relative to the output | -72.8 dB |
| peak of Vod | 388 mV |
| output offset | 0.103 mV |

A real record (for example from the MIT-BIH Arrhythmia Database, Moody and Mark, 2001) can be
run the same way. None is kept in the project.
