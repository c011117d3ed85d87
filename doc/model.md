# docent-gain: Verilog-A model

`model/docent_gain.va` is a behavioural model of the whole amplifier for OpenVAF and ngspice. It
has the pins of the top cell `docent_gain` in the same order, so a deck instantiates it as
`N1 VDD VSS INP INN OUTP OUTN VCM IBIAS G0 G1 G2 F0 F1 F2 T0 T1 T2 T3 T4 T5 name` with
`.model name docent_gain ...`, after `pre_osdi /absolute/path/docent_gain.osdi` inside `.control`.
It holds only continuous-time constructs. Logic inputs read as 1 above VDD/2.

## Equations

Each side has a virtual ground (VGP, VGN) that the follower holds at VCM through its input
resistance rx. The input reaches it through R1 of the gain code and its tap gate, the crossed
output through Rf of the fine code and its tap gate, which has the size of the code-0 gate:

    R1(c) = (2^(5-c) - 1 + first) runit + ron0 / 2^c,   c = min(G, 5)
    Rf(f) = rf n(f) / 32 + ron0,   f = min(F, 5)

| f | 0 | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|
| n(f), Rf units | 32 | 36 | 40 | 45 | 51 | 57 |
| 20 log10(n(f) / 32), dB | 0 | 1.02 | 1.94 | 2.96 | 4.05 | 5.01 |

rf is the fitted resistance of the 32 units between OUT and the F = 0 tap. The other taps are
scaled from it by their unit counts, as the tapped string is built, and are not fitted one by
one.

The followers pass the currents that enter rx, I_P and I_N, to a transresistance with a
dominant and a second pole, and a cubic term gives the third-order distortion:

    y = zt g (I_P - I_N) / ((1 + s g / 2 pi fp1) (1 + s / 2 pi fp2)),   Vod = y - c3 y^3

The outputs are VCM +- Vod/2 behind ro. The core's output stage has a DC resistance ro_dc, which
the feedback network loads with RL = Rf(f) + R1(c) || rx on each output. zt and fp1 hold at the
F = 0 load RL0, and at another load

    g = (RL / (RL + ro_dc)) / (RL0 / (RL0 + ro_dc))

raises the DC transresistance and lowers the dominant pole by the same factor, so the
gain-bandwidth product stays. At tt, ro_dc is about 1.4 Mohm, so at F = 5 the DC loop gain falls
to 0.80 of its F = 0 value where beta alone would give 0.56, while above the dominant pole it
falls to 0.575 (beta and ro). With ro at its 10 ohm default and ro_dc at 0, g is 1 and the
loop follows beta alone. The trim divider draws I_T = VCM / (2 rt) from the
two virtual grounds together and steers

    I(VGP) - I(VGN) = I_T / 64 (sum_k (2 T_k - 1) 2^k tw_k - twt) + ioff

so raising T raises Vod by about 8.5 mV a code at x32, and by n(f) / 32 times that at fine
code f. R1(c) and Rf(f) carry their thermal noise. VDD draws idd, and IBIAS sinks into rbias.

## Parameters

Fitted per corner by the model bench (`signoff sim signoff/docent_gain.toml model`), from the
block benches at that corner:

| Parameter | Unit | Meaning | Block bench |
|---|---|---|---|
| runit | ohm | resistor unit of the R1 string | rarray |
| first | | first string unit over runit (the 200 ohm source completes it) | rarray |
| rf | ohm | Rf at F = 0, 32 units without the tap gate | rarray |
| ron0 | ohm | on-resistance of the code-0 tap gate and of each Rf tap gate | rarray |
| cvg | F | capacitance at each virtual ground, code 5 | rarray |
| rx | ohm | follower input resistance, from the common-mode impedance at VG | core |
| zt | ohm | transresistance at DC with the outputs open, at the F = 0 load | core (return ratios at two loads) |
| fp1, fp2 | Hz | dominant and second pole of the transresistance, fp1 at the F = 0 load | core (return ratios at two loads) |
| ro | ohm | output resistance at every frequency | core (return ratios at two loads) |
| ro_dc | ohm | DC resistance of the output stage, which moves zt and fp1 with the load | core (return ratios at two loads) |
| rt | ohm | trim reference resistance R_T | cdn6 |
| tw0..tw5, twt | | weights of the trim bits and of the terminating unit | cdn6 (64 codes) |
| c3 | 1/V^2 | cubic coefficient, from the THD at x32 and the loop gain at 3 kHz | thd |

Fixed: idd = 36 uA (not fitted), rbias = 500 kohm, rsrc = 200 ohm (the source resistance that
f3db_x32 assumes).

The instance parameters serve the logic bench, which draws offsets and a bandwidth per instance:

| Instance parameter | Unit | Default | Meaning |
|---|---|---|---|
| ioff | A | 0 | current between the virtual grounds; positive raises Vod |
| voff | V | 0 | voltage between the virtual grounds; positive raises Vod |
| f3db_x32 | Hz | 0 | 0 keeps fp1; otherwise fp1 is placed so that the -3 dB bandwidth at x32, F = 0 is this |

The placed pole is solved from the feedback factor at F = 0 whatever the fine code is, because
the dominant pole belongs to the core. At F > 0 it moves only by g, and the loop gain above it
falls with Rf(f), so the bandwidth falls too: with the default parameters, 20 kHz asked at F = 0
gives 11.3 kHz at F = 5. A pole solved from Rf(f) would keep 20 kHz at every fine code and hide a
slow search at F > 0 from the logic bench. The placement leaves out the pole of ro with the
5 pF loads, which puts the bandwidth at F = 0 about 1.6 % above the one asked when ro is 30 kohm.

## Fit

The core bench's return ratio T(f) is taken at the core's outputs with norton closed at x32 by
resistor units, once with the bench's 32 units of Rf and once with 57 (the F = 5 load), in the
same deck. Each is divided by the feedback factor of its network,
beta = (R1 || rx) / (rx (Rf + R1 || rx)), and zt, fp1, fp2, ro and ro_dc are fitted to both
together, T / beta = y(f) RL / (RL + ro) per unit current, in magnitude and phase from 10 Hz up
to each unity crossing. A single load cannot tell zt from its load: fitted at 32 units alone,
the model missed the transistors by 0.109 dB at F = 5 and ss_hot, with the gain-bandwidth 4 %
low (failures note M3). c3 is taken at the swing ahead of ro. cdn6 is simulated from its
schematic (circuit/cdn6.spice) with the circuit of its block bench, because norton's extraction
is flat and holds no cdn6 cell. The model bench then
compiles the model, simulates its gain and the transistors' at code 5 in the common conditions
and prints the largest difference from 100 Hz to 10 kHz as gain_match_db, at F = 0. The same
two decks are then stepped to F = 5 and the bench prints that difference as gain_match_f5_db,
whose design target is also 0.1 dB. A gain step from F = 0 to F = 5 of less than half of
20 log10(57/32) fails the bench, since both sweeps would then be of F = 0.

## Committed cards

`make model-cards` copies each corner's fitted card into model/cards, where the long records
(doc/model_records.md) and anyone who simulates the amplifier as a model find it. A card is a
snapshot of the circuit it was fitted from, so the model bench also holds the committed card of
its corner against the transistors in every run: it checks that the card's temperature and
supply are the corner's, simulates the card in the same common conditions (the model alone, so
without the kit's models) and prints card_match_db, the larger of its gain differences at F = 0
and F = 5 from 100 Hz to 10 kHz, with the card's gains and bandwidths. The project's row
model_cards_match holds card_match_db to 0.1 dB at every corner; a missing card, or a card of
another corner, fails the bench. A change of the circuit that moves the gain at x32 by more than
that therefore fails CI until the cards are written again. The card's bandwidth is printed and
not judged: a freshly fitted card is itself 7 to 18 % low at F = 0 (doc/model_records.md).
