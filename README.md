# docent-gain

docent-gain is a fully differential programmable-gain amplifier for the ECG/EEG channel of a
wearable monitor chip on SKY130: gains of x1 to x32 in 6 dB steps (gain code G = 0..5; 6 and 7
also give x32) and a 6-bit offset trim (T, mid-scale 32), built around a class AB CMOS Norton
transresistance amplifier after Elwan, Soliman and Ismail ("A CMOS Norton Amplifier-Based
Digitally Controlled VGA for Low-Power Wireless Applications", IEEE Trans. Circuits Syst. II,
2001). It sits between a chopped preamplifier (output common mode 0.9 V) and a SAR ADC, works from
1.7 to 1.98 V and -20 to 85 C, and takes its bias (1 uA) and its gain and trim codes from pins.

## Block diagram

```
            +---------------------------- rarray (P side) ---------------------------+
 INP -200R--+ R1 string 20k..640k -TG(code)-+ VGP          Rf 640k -TGf- from OUTN   |
            |                               |                                        |
            |   norton (the drawn core)     v                                        |
            |   cf_ab P --Z1--> DP --> cf_out P --> HZP --> out_ab P (Cc) --> OUTP --+--> OUTP
            |          --Z2--> XP --> cf_inv P --Z--> DN                             |
            |   cf_ab N --Z1--> DN --> cf_out N --> HZN --> out_ab N (Cc) --> OUTN --+--> OUTN
            |          --Z2--> XN --> cf_inv N --Z--> DP                             |
            |   cmfb: sense OUTP, OUTN vs VCM --> VC --> cf_out output-leg sources   |
            |   cdn6: I_T = VCM/R_T, split by T[5:0] --> VGP (A), VGN (B)            |
            |   bias: IBIAS --> NB, PB, class AB references ABN, ABP                 |
 INN -200R--+ R1 string (N side) -TG(code)-+ VGN          Rf from OUTP              |
            +------------------------------------------------------------------------+
 G[2:0] --> gain_dec --> S0..S5, S0B..S5B (one-hot, x32 for codes 5..7)
```

Each input current enters a virtual ground held at VCM by a class AB current follower; the
crossing paths through cf_inv make DP take I_P - I_N and DN the opposite, so the common mode
cancels before the output stages and the CMFB acts only on HZP and HZN. Gain = Rf/R1 with Rf
fixed, so the bandwidth does not move with the code. One file a block in circuit/; the
interfaces the plan leaves open (bias nets, resistor unit, trim sign, current convention) are in
doc/interfaces.md.

## Results

All figures: `signoff run signoff/docent_gain.toml` (run by `.ci/run` on a clean clone,
2026-12-23), on the schematic netlists (nothing is drawn yet), worst over the five corners of the
specification (tt; ss 1.7 V at -20 and 85 C, res and cap high; ff 1.98 V at -20 and 85 C, low) and,
for the trim rows, over 50 mismatch seeds at tt.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| gain error at 100 Hz, codes 0..5 | <= 0.25 dB | 0.035 dB | ff_hot, x32 | met |
| -3 dB bandwidth at x32 | >= 20 kHz | 45.9 kHz | ss_hot | met |
| THD, 1 Vpp diff. out, 1 kHz, x32 | <= -60 dB | -90.5 dB | ss_cold | met |
| supply current, tt | <= 50 uA | 36.8 uA | tt | met |
| quiescent current / typical | 0.6 .. 1.8 | 0.999 .. 1.024 | ss_hot, ff | met |
| input-referred noise, 1 kHz, x32 | <= 120 nV/rtHz | 101.9 nV/rtHz | ss_hot | met |
| offset before trim, x32 (50 seeds) | <= 240 mV | 84.1 mV | tt, seed 33 | met |
| trim span, smaller side (50 seeds) | >= 240 mV | 258.2 mV | tt, seed 2 | met |
| offset after the trim search (50 seeds) | <= 6 mV | 4.46 mV | tt, seed 28 | met |
| phase margin, differential loop, x1 and x32 | >= 45 deg | 61.4 deg | ff_hot, x32 | met |
| phase margin, common-mode loop, x1 and x32 | >= 45 deg | 56.2 deg | ff_hot, x32 | met |
| settling after power-on, x1 and x32 | <= 100 us | 46.7 us | ss_cold, x1 | met |
| Verilog-A model against transistors | <= 0.1 dB | - | - | not built (pending) |
| start-up search logic: bench, setup, hold, DRC | 0 failures, >= 0 ns, 0 | - | - | not built (pending) |
| PSRR at 1 kHz, x32 (stretch) | >= 60 dB | 63.5 dB | ss_hot | met |
| noise at 1 kHz, x32, tt (stretch) | <= 60 nV/rtHz | 87.7 nV/rtHz | tt | missed (pending) |

The verdict of that run is SIGNOFF OPEN: every row that is not met stands in signoff/pending
(the model, the start-up search logic and its flow, the missed stretch noise row), with the parts
not built yet (the layout of norton, the datasheet) and one design-review run missed at two
corners (output common mode within 10 mV of VCM: +42 mV at ss_cold, -37 mV at ff_hot).
In that CI run the sign-off's spec check took 623 s and `make test` 627 s, on 8 cores.

Plots (made by doc/plots.py at tt): doc/plots/gain.png (gain against frequency, every code) and
doc/plots/trim.png (output offset against the trim code at x32).

## Commands

- `make`: every bench at tt through `signoff sim` (prints each bench's figures and the rows
  they judge; signoff leaves the results table in build/signoff/docent_gain.sim/spec/table.md).
- `make test`: pytest of the measurement and sizing package (docent/), then
  `signoff run signoff/docent_gain.toml`: every bench at every corner of the specification and
  every mismatch sample. `.ci/run` installs what it needs and runs `make test`.

The project needs `signoff`, the machine's tested sign-off command (`signoff help`), besides
ngspice 45 (with libngspice), the sky130A kit under $PDK_ROOT, python3 with numpy and pytest. The
last line of `signoff run` is the verdict: only SIGNOFF PASS is signed off. What is not met or not
built yet stands in signoff/pending, which every run prints.

## Where things are

- circuit/: the blocks (hand-written SPICE, sizes explained beside the devices).
- bench/: the benches, plain ngspice decks (fixture.spice holds the specification's common
  conditions); iq.py and trim.py are command benches; stab_post.py and noise_post.py post scripts.
- docent/: sizing and measurement in Python (THD, phase margin by Tian's method, the trim search,
  the plan's budget arithmetic), with pytest in tests/ and synthetic inputs in tests/cases/.
- signoff/: the configuration, the locked limits (an equal copy of the specification's lock) and
  the pending list.
- doc/review.md (the review table), doc/failures.md (design failures, causes, fixes).
