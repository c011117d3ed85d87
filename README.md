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

Figures from `signoff run signoff/docent_gain.toml` and `signoff run signoff/norton.toml`, run by
`.ci/run` on a clean clone (2026-12-23). docent_gain simulates the schematic netlists, with
junction areas and estimated wire loads, worst over the five corners of the specification (tt;
ss 1.7 V at -20 and 85 C, res and cap high; ff 1.98 V at -20 and 85 C, low) and, for the trim
rows, over 50 mismatch seeds at tt. norton is drawn and its own row runs on its extraction; the
whole amplifier does not yet simulate that extraction (pending).

| Row | Limit | Worst | Where | From | Status |
|---|---|---|---|---|---|
| gain error at 100 Hz, codes 0..5 | <= 0.25 dB | 0.036 dB | ff_hot, x32 | schematic | met |
| gain error at 100 Hz, tt | <= 0.25 dB | 0.017 dB | tt, x32 | schematic | met |
| -3 dB bandwidth at x32 | >= 20 kHz | 43.3 kHz | ss_hot | schematic | met |
| THD, 1 Vpp diff. out, 1 kHz, x32 | <= -60 dB | -90.3 dB | ss_cold | schematic | met |
| supply current, tt | <= 50 uA | 36.9 uA | tt | schematic | met |
| quiescent current / typical | 0.6 .. 1.8 | 1.00 .. 1.015 | | schematic | met |
| input-referred noise, 1 kHz, x32 | <= 120 nV/rtHz | 101.8 nV/rtHz | ss_hot | schematic | met |
| offset before trim, x32 (50 seeds) | <= 240 mV | 83.4 mV | tt, seed 39 | schematic | met |
| trim span, smaller side (50 seeds) | >= 240 mV | 259.7 mV | tt, seed 21 | schematic | met |
| offset after the trim search (50 seeds) | <= 6 mV | 4.25 mV | tt, seed 41 | schematic | met |
| phase margin, differential loop, x1 and x32 | >= 45 deg | 53.5 deg | ff_hot, x32 | schematic | met |
| phase margin, common-mode loop, x1 and x32 | >= 45 deg | 60.0 deg | ff_hot, x32 | schematic | met |
| phase margin, local loops, x1 and x32 | >= 45 deg | 51.3 deg | ff_cold, x32 | schematic | met |
| settling after power-on, x1 and x32 | <= 100 us | 69.5 us | ss_hot, x32 | schematic | met |
| core loop gain at 100 Hz, norton alone at x32 | >= 40 dB | 47.4 dB | ss_hot | extraction | met |
| Verilog-A model against transistors | <= 0.1 dB | - | - | - | not built (pending) |
| start-up search logic: bench, setup, hold, DRC | 0, >= 0 ns, >= 0 ns, 0 | - | - | - | not built (pending) |
| PSRR at 1 kHz, x32 (stretch) | >= 60 dB | 70.2 dB | ss_cold | schematic | met |
| noise at 1 kHz, x32, tt (stretch) | <= 60 nV/rtHz | 87.7 nV/rtHz | tt | schematic | missed (pending) |

The output common mode sits within 0.2 mV of VCM at every corner (ac bench). The planted fault
gain_dec_code4 (a wrong literal in the code-4 decoder) is caught by gain_error_typical. norton
passes DRC (KLayout deck and Magic's rules) and LVS in netgen, 478 devices in 0.74 mm2
(doc/plots/layout.png, made by layout/plot.py). The verdict of docent_gain is SIGNOFF OPEN:
what is not met or not built stands in signoff/pending, which every run prints. norton's own
run ends SIGNOFF PASS. In that CI run docent_gain's sign-off took 1016 s, norton's 66 s and
`make test` 1089 s, on 8 cores.

Plots made by doc/plots.py at tt (doc/plots/gain.png, doc/plots/trim.png) were made on the circuit
before the damping, CMFB and start-up changes of this revision and are not yet redrawn.

## Commands

- `make`: every bench at tt through `signoff sim` (prints each bench's figures and the rows
  they judge; signoff leaves the results table in build/signoff/docent_gain.sim/spec/table.md).
- `make layout`: norton's GDS from layout/norton.tcl (Magic).
- `make crossings`: the benches at the crossings of the range, outside CI.
- `make test`: pytest of the measurement and sizing package (docent/), the layout, then
  `signoff run` on signoff/docent_gain.toml and signoff/norton.toml: every bench at every corner of the specification and
  every mismatch sample. `.ci/run` installs what it needs and runs `make test`.

The project needs `signoff`, the machine's tested sign-off command (`signoff help`), besides
ngspice 45 (with libngspice), the sky130A kit under $PDK_ROOT, python3 with numpy and pytest. The
last line of `signoff run` is the verdict: only SIGNOFF PASS is signed off. What is not met or not
built yet stands in signoff/pending, which every run prints.

## Where things are

- circuit/: the blocks (hand-written SPICE, sizes explained beside the devices).
- bench/: the benches, plain ngspice decks (fixture.spice holds the specification's common
  conditions); iq.py and trim.py are command benches; stab_post.py, loops_post.py, core_post.py and noise_post.py post scripts;
  core.sp is norton's own bench; crossings.toml the crossings for `make crossings`.
- docent/: sizing and measurement in Python (THD, return ratios by Tian's and Blackman's methods, the
  trim search, the noise reader, the wire-load estimate, budget arithmetic), with pytest in tests/ and synthetic inputs in tests/cases/.
- signoff/: the configuration, the locked limits (an equal copy of the specification's lock) and
  the pending list.
- layout/: norton's layout, Magic Tcl on the kit's device generators, sizes read from the
  circuit files (`make layout` builds build/layout/norton.gds, never committed).
- doc/design_review.rst (the review table), doc/failures.md (design failures, causes, fixes),
  doc/interfaces.md.
