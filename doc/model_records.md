# docent-gain: long records on the model

These records run on the Verilog-A model (model/docent_gain.va) with the cards fitted at each
corner. The cards in model/cards were written on 2026-12-25 by the commands of
`make model-cards`: the model bench at the five corners through `signoff sim` (norton
extracted, rarray and gain_dec with the fine section from their schematics, two benches at a
time), then docent.model_records, which copies each card. The model bench gave these figures at
F = 0, the row model_gain_match (the specification's limit is 0.1 dB):

| Corner | gain_match_db | Model gain at 100 Hz (dB) | Transistors (dB) | Model bandwidth (kHz) | Transistors (kHz) | Model THD (dB) | Transistors THD (dB) |
|---|---|---|---|---|---|---|---|
| tt | 0.0156 | 30.087 | 30.091 | 56.9 | 62.6 | -93.98 | -94.00 |
| ss_cold | 0.0187 | 30.097 | 30.101 | 45.9 | 48.0 | -94.92 | -94.94 |
| ss_hot | 0.0250 | 30.097 | 30.101 | 42.6 | 46.4 | -93.75 | -93.78 |
| ff_cold | 0.0102 | 30.073 | 30.076 | 76.6 | 86.1 | -94.59 | -94.58 |
| ff_hot | 0.0166 | 30.064 | 30.067 | 62.2 | 72.8 | -90.96 | -90.95 |

and at F = 5 in the same run (design target 0.1 dB), with the fitted output resistances:

| Corner | gain_match_f5_db | Model gain at 100 Hz (dB) | Transistors (dB) | Model bandwidth (kHz) | Transistors (kHz) | ro (kohm) | ro_dc (Mohm) |
|---|---|---|---|---|---|---|---|
| tt | 0.0037 | 35.098 | 35.101 | 30.0 | 31.3 | 30.0 | 1.36 |
| ss_cold | 0.0083 | 35.103 | 35.106 | 23.2 | 23.7 | 26.6 | 1.43 |
| ss_hot | 0.0065 | 35.104 | 35.108 | 22.4 | 23.2 | 34.5 | 1.57 |
| ff_cold | 0.0054 | 35.084 | 35.088 | 41.2 | 43.1 | 27.2 | 1.15 |
| ff_hot | 0.0095 | 35.072 | 35.075 | 33.9 | 35.9 | 33.7 | 1.26 |

The bandwidth is not a row of the model. The model's is 4 to 15 % low at F = 0 and 2 to 6 % low
at F = 5, from the two-pole fit of the transresistance, and it leaves the gain from 100 Hz to
10 kHz within 0.03 dB at both fine codes.

## Trim curve

`make trimcurve` (run on 2026-12-25) sets all 64 trim codes at x32, F = 0, with the inputs at
common mode, at every corner. Step is (Vod(63) - Vod(0)) / 63, DNL is taken against that
step, and span is the specification's trim_span definition. The curve follows the bit weights that the model
bench fitted to cdn6's 64 codes, so the DNL is cdn6's and the span follows Rf / R_T at every
corner. The curves are in build/records/trimcurve.csv.

| Corner | Step (mV) | Largest DNL (LSB) | Span (mV) | Vod at T = 32 (mV) |
|---|---|---|---|---|
| tt | 8.4650 | 0.0227 (code 7 to 8) | 262.32 | 0.1032 |
| ss_cold | 8.5729 | 0.0285 (code 55 to 56) | 265.64 | 0.1304 |
| ss_hot | 8.3599 | 0.0095 (code 7 to 8) | 259.12 | 0.0364 |
| ff_cold | 8.5700 | 0.0261 (code 7 to 8) | 265.56 | 0.1225 |
| ff_hot | 8.3444 | 0.0101 (code 7 to 8) | 258.64 | 0.0423 |

The offset at T = 32 is the residue of cdn6's divider alone, because the model carries no
mismatch unless ioff or voff is given.

## Synthetic ECG

`make ecg` (run on 2026-12-25, tt card) drives a synthetic ECG of 64 s (docent/ecg.py: 72 beats
a minute with a seeded RR walk of 3 %, R wave 10 mV at the input, 2 mV of baseline wander at
0.3 Hz and 0.2 mV of 50 Hz pick-up) through x32, sampled at 1 kHz. The first second is dropped.
The output spectrum is written to build/records/ecg_spectrum.csv, and the figures to
build/records/ecg.txt.

| Figure | Value |
|---|---|
| record after settling | 63 s |
| gain, least squares of Vod on Vid | 30.087 dB |
| gain over the 929 spectral bins within 40 dB of the largest, 0.5 to 100 Hz | 30.086 to 30.087 dB |
| gain at 50 Hz | 30.086 dB |
| residual after the straight-line fit, relative to the output | -72.8 dB |
| peak of Vod | 388 mV |
| output offset | 0.103 mV |

A real record (for example from the MIT-BIH Arrhythmia Database, Moody and Mark, 2001) can be
run the same way. None is kept in the project.
