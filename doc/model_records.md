# docent-gain: long records on the model

These records run on the Verilog-A model (model/docent_gain.va) with the cards fitted at each
corner. The cards in model/cards were written again on 2026-12-25, after out_ab's Cc went from
10 to 7.5 pF, by the commands of `make model-cards`: the model bench at the five corners through
`signoff sim` (norton extracted, rarray and gain_dec with the fine section from their
schematics), then docent.model_records, which copies each card. The model bench gave these
figures at F = 0, the row model_gain_match (the specification's limit is 0.1 dB):

| Corner | gain_match_db | Model gain at 100 Hz (dB) | Transistors (dB) | Model bandwidth (kHz) | Transistors (kHz) | Model THD (dB) | Transistors THD (dB) |
|---|---|---|---|---|---|---|---|
| tt | 0.0124 | 30.087 | 30.091 | 74.3 | 84.3 | -95.79 | -95.80 |
| ss_cold | 0.0146 | 30.097 | 30.101 | 63.0 | 68.2 | -96.85 | -96.88 |
| ss_hot | 0.0182 | 30.097 | 30.101 | 56.1 | 63.1 | -95.57 | -95.60 |
| ff_cold | 0.0074 | 30.073 | 30.076 | 99.2 | 115.1 | -96.33 | -96.32 |
| ff_hot | 0.0122 | 30.064 | 30.067 | 80.1 | 97.4 | -92.37 | -92.36 |

and at F = 5 in the same run (design target 0.1 dB), with the fitted output resistances:

| Corner | gain_match_f5_db | Model gain at 100 Hz (dB) | Transistors (dB) | Model bandwidth (kHz) | Transistors (kHz) | ro (kohm) | ro_dc (Mohm) |
|---|---|---|---|---|---|---|---|
| tt | 0.0037 | 35.098 | 35.101 | 41.9 | 45.0 | 31.5 | 1.35 |
| ss_cold | 0.0051 | 35.103 | 35.107 | 32.5 | 33.9 | 27.3 | 1.43 |
| ss_hot | 0.0052 | 35.104 | 35.108 | 31.2 | 33.3 | 33.8 | 1.57 |
| ff_cold | 0.0045 | 35.084 | 35.088 | 57.2 | 62.1 | 28.3 | 1.15 |
| ff_hot | 0.0080 | 35.072 | 35.075 | 46.8 | 51.9 | 34.3 | 1.25 |

(`signoff sim signoff/docent_gain.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out
build/model` at commit 30813a3 with bench/model.py as it stood there, 2026-12-25.)

The bandwidth is not a row of the model. The model's is 7 to 18 % low at F = 0 (ff_hot the
furthest) and 4 to 10 % low at F = 5, and the gain from 100 Hz to 10 kHz stays within 0.02 dB at
both fine codes. On the tt run, a fit of the core's return ratio carried past its unity crossing
(down to |T| = 0.5 and 0.3) moved the model's bandwidth by under 1 %, so the gap does not come
from the band of the two-pole fit; its cause was not found.

### The committed cards against the transistors

The cards are committed, and the long records run on them outside CI, so a change of the circuit
can leave them behind: the cards written before Cc went to 7.5 pF missed the transistors by up to
0.41 dB at x32, F = 5 (ss_hot), and their bandwidth at x32 was a third low at every corner and
both fine codes (failures note M4). Read on the transistor curves of the run above, against the
cards as they were and as written again:

| Corner | Stale card, F = 0 / F = 5 (dB) | Stale card bandwidth / transistors, F = 0 / F = 5 | New card, F = 0 / F = 5 (dB) | New card bandwidth / transistors, F = 0 / F = 5 |
|---|---|---|---|---|
| tt | 0.039 / 0.233 | 0.675 / 0.668 | 0.012 / 0.004 | 0.882 / 0.932 |
| ss_cold | 0.086 / 0.368 | 0.673 / 0.684 | 0.015 / 0.005 | 0.923 / 0.959 |
| ss_hot | 0.077 / 0.410 | 0.676 / 0.673 | 0.018 / 0.005 | 0.889 / 0.937 |
| ff_cold | 0.017 / 0.123 | 0.666 / 0.663 | 0.007 / 0.005 | 0.862 / 0.922 |
| ff_hot | 0.023 / 0.178 | 0.638 / 0.652 | 0.012 / 0.008 | 0.822 / 0.901 |

Since then the model bench, at every corner of every CI run, also simulates the committed card of
its corner in the common conditions at the card's own temperature and supply (which must be the
corner's), and holds its gain at x32 against the same transistor curves at F = 0 and F = 5:
card_match_db, the larger of the two, is the project's row model_cards_match (at most 0.1 dB,
the limit of model_gain_match). A change of the circuit that moves the gain by more than that
fails CI until `make model-cards` writes the cards again. The bench prints the card's bandwidth
at both fine codes beside it; no row judges the bandwidth.

## Trim curve

`make trimcurve` (run on 2026-12-25, on the cards written again) sets all 64 trim codes at x32, F = 0, with the inputs at
common mode, at every corner. Step is (Vod(63) - Vod(0)) / 63, DNL is taken against that
step, and span is the specification's trim_span definition. The cards written again gave the same table to the printed digit: the trim
parameters come from rarray and cdn6, which Cc does not touch. The curve follows the bit weights that the model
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

`make ecg` (run on 2026-12-25, tt card as written again) drives a synthetic ECG of 64 s (docent/ecg.py: 72 beats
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
| residual after the straight-line fit, relative to the output | -75.3 dB |
| peak of Vod | 388 mV |
| output offset | 0.103 mV |

A real record (for example from the MIT-BIH Arrhythmia Database, Moody and Mark, 2001) can be
run the same way. None is kept in the project.
