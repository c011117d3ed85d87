# docent-gain

docent-gain is a fully differential programmable-gain amplifier for the ECG/EEG channel of a
wearable monitor chip on SKY130: gains of 0 to 35 dB in 1 dB steps, as x1 to x32 in 6 dB steps
(gain code G = 0..5; 6 and 7 also give x32) and a fine step of +0 to +5 dB (fine code F = 0..5; 6
and 7 also give +5 dB), and a 6-bit offset trim (T, mid-scale 32), built around a class AB CMOS Norton
transresistance amplifier after Elwan, Soliman and Ismail ("A CMOS Norton Amplifier-Based
Digitally Controlled VGA for Low-Power Wireless Applications", IEEE Trans. Circuits Syst. II,
2001). It sits between a chopped preamplifier (output common mode 0.9 V) and a SAR ADC, works from
1.7 to 1.98 V and -20 to 85 C, and takes its bias (1 uA) and its gain, fine and trim codes from pins.

## Block diagram

```
            +---------------------------- rarray (P side) ---------------------------+
 INP -200R--+ R1 string 20k..640k -TG(G)----+ VGP   Rf 640k..1.14M -TG(F)- from OUTN |
            |                               |                                        |
            |   norton (the drawn core)     v                                        |
            |   cf_ab P --Z1--> DP --> cf_out P --> HZP --> out_ab P (Cc) --> OUTP --+--> OUTP
            |          --Z2--> XP --> cf_inv P --Z--> DN                             |
            |   cf_ab N --Z1--> DN --> cf_out N --> HZN --> out_ab N (Cc) --> OUTN --+--> OUTN
            |          --Z2--> XN --> cf_inv N --Z--> DP                             |
            |   cmfb: sense OUTP, OUTN vs VCM --> VC --> cf_out output-leg sources   |
            |   cdn6: I_T = VCM/R_T, split by T[5:0] --> VGP (A), VGN (B)            |
            |   bias: IBIAS --> NB, PB, class AB references ABN, ABP                 |
 INN -200R--+ R1 string (N side) -TG(G)---+ VGN   Rf(F) from OUTP                    |
            +------------------------------------------------------------------------+
 G[2:0] --> gain_dec --> S0..S5, S0B..S5B (one-hot, x32 for codes 5..7)
 F[2:0] --> gain_dec --> SF0..SF5, SF0B..SF5B (one-hot, +5 dB for codes 5..7)
```

Each input current enters a virtual ground held at VCM by a class AB current follower; the
crossing paths through cf_inv make DP take I_P - I_N and DN the opposite, so the common mode
cancels before the output stages and the CMFB acts only on HZP and HZN. Gain = Rf(F)/R1(G): the
R1 string gives the 6 dB steps and taps on the Rf string (32, 36, 40, 45, 51 and 57 units) the
1 dB steps, so the bandwidth hardly moves with G and falls with F. One file a block in circuit/; the
interfaces the plan leaves open (bias nets, resistor unit, trim sign, current convention) are in
doc/interfaces.md.

## Results

Figures from `signoff run signoff/docent_gain.toml` and `signoff run signoff/norton.toml`, run by
`.ci/run` on a clean clone of commit 04bc462 with an empty HOME, 2026-12-25 (as `make test`).
Both end SIGNOFF PASS: every binding row of the specification is met, the fine-step section's
included, and every planted fault is caught; the stretch noise row is missed. Every figure of the
specification's rows below is the same to the printed digit as in `.ci/run` of 0d5d41b, before the
model cards were written again. `signoff run --release` on each configuration, in the clone of
0d5d41b, also ended SIGNOFF PASS, with no pending item holding either (2026-12-25). docent_gain
simulates norton's extraction (Magic, capacitance only, from build/layout/norton.gds) inside the
schematic netlists of rarray and gain_dec, which keep their junction areas and estimated wire
loads. Worst over the five corners of the specification (tt; ss 1.7 V at -20 and 85 C, res and
cap high; ff 1.98 V at -20 and 85 C, low) and, for the trim rows, over 50 mismatch seeds at tt.
"Extracted core" in the table means that netlist; signoff's own table calls it "met on the
schematic" because rarray and gain_dec are not drawn.
The noise rows run on that netlist too, although the specification names schematic .noise: the
extraction adds only capacitance, and the figure judged and given here is the extraction's.

| Row | Limit | Worst | Where | From | Status |
|---|---|---|---|---|---|
| gain error at 100 Hz, codes 0..5 | <= 0.25 dB | 0.036 dB | ff_hot, x32 | extracted core | met |
| gain error at 100 Hz, tt | <= 0.25 dB | 0.012 dB | tt, x32 | extracted core | met |
| gain error of the fine-step section, F = 1..5 at every G | <= 0.25 dB | 0.100 dB | ff_hot, x32, F = 2 | extracted core | met |
| -3 dB bandwidth at x32 | >= 20 kHz | 63.0 kHz | ss_hot | extracted core | met |
| THD, 1 Vpp diff. out, 1 kHz, x32 | <= -60 dB | -92.4 dB | ff_hot | extracted core | met |
| supply current, tt | <= 50 uA | 37.7 uA | tt | extracted core | met |
| quiescent current / typical | 0.6 .. 1.8 | 0.995 .. 1.035 | | extracted core | met |
| input-referred noise, 1 kHz, x32 | <= 120 nV/rtHz | 80.3 nV/rtHz | ff_hot | extracted core | met |
| offset before trim, x32 (50 seeds) | <= 240 mV | 60.5 mV | tt, seed 29 | extracted core | met |
| trim span, smaller side (50 seeds) | >= 240 mV | 258.8 mV | tt, seed 2 | extracted core | met |
| offset after the trim search (50 seeds) | <= 6 mV | 4.14 mV | tt, seed 4, input common mode 0.9 V | extracted core | met |
| phase margin, differential loop, x1 and x32 | >= 45 deg | 56.1 deg | ff_hot, x32 | extracted core | met |
| phase margin, common-mode loop, x1 and x32 | >= 45 deg | 52.6 deg | ff_hot, x32 | extracted core | met |
| phase margin, local loops, x1 and x32, input CM 0.85 to 0.95 V | >= 45 deg | 55.2 deg | ff_cold, x1 | extracted core | met |
| settling after power-on, x1 and x32 | <= 100 us | 64.0 us | ss_hot, x1 | extracted core | met |
| core loop gain at 100 Hz, norton alone at x32 | >= 40 dB | 49.4 dB | ff_hot | extraction | met |
| Verilog-A model against transistors, gain at x32 | <= 0.1 dB | 0.018 dB | ss_hot | model against extracted core | met |
| committed model cards against transistors, x32 at F = 0 and 5 (the project's row) | <= 0.1 dB | 0.018 dB | ss_hot | cards against extracted core | met |
| start-up search logic: failed checks in cal_sim | 0 | 0 | | model and RTL | met |
| start-up search logic: setup slack, routed | >= 0 ns | 76.9 ns | slow corner | routed block | met |
| start-up search logic: hold slack, routed | >= 0 ns | 0.086 ns | fast corner | routed block | met |
| start-up search logic: routing DRC | 0 | 0 | | routed block | met |
| PSRR at 1 kHz, x32 (stretch) | >= 60 dB | 68.0 dB | ss_cold | extracted core | met |
| noise at 1 kHz, x32, tt (stretch) | <= 60 nV/rtHz | 68.8 nV/rtHz | tt | extracted core | missed (pending) |

The output common mode sits within 0.2 mV of VCM at every corner (ac bench). Five planted faults
are caught: gain_dec_code4 (a wrong literal in the code-4 decoder) and rarray_rf_unit_skipped
(the 32nd unit of Rf wired from f30, one unit short at every fine code, which also moves the
model's fitted Rf from 640 k to 620 k) by gain_error_typical, rarray_fine_tap_swapped (the F = 3
gate on the F = 2 tap) by gain_error_fine_typical, the project's own short row at tt beside the
locked gain_error_fine, cal_truncate (docent_cal keeps c where it must round) by
cal_logic_bench, and out_ab_mb_substrate (out_ab's floating NMOS drawn in the substrate instead
of its deep n-well island) by LVS. norton passes DRC (KLayout deck and Magic's rules)
and LVS in netgen, in 0.398 mm2 (norton.area_um2 397,990 um2; doc/plots/layout.png, made by
layout/plot.py). The local-loop row reads every follower core at input common modes of 0.85, 0.90
and 0.95 V in one run, and the loops bench prints each loop's unity crossings and gain margin.
The start-up row also holds a second power-up in which the inputs stay at 0 V until 150 us; both
must end at the live operating point. The stab and loops benches print the margins at F = 5
beside their rows (51.9 deg or more), the trim bench the trimmed offset at x32, F = 5 with the
word searched at F = 0 (7.58 mV at worst against the 8.5 mV that keeps one word per gain code),
and the model bench its match at F = 5 (0.008 dB at worst). The model bench also simulates the
committed card of each corner (model/cards, on which the long records run) and holds it against
the same transistor curves at F = 0 and F = 5 (row model_cards_match): the cards written before
Cc went to 7.5 pF gave up to 0.41 dB there (failures note M4). The datasheet gives the gain table
of all 36 codes.

Outside CI (2026-12-25): `make crossings` on 64581c8 (out_ab's Cc still at 10 pF) held every row
at the six crossings of the range (settle_us 73.0 us or less, at ff transistors with high
passives), and `make thd-seeds` gave -90.1 dB at worst over five mismatch seeds at tt (seed 3;
-94.0 dB without mismatch). With Cc at 7.5 pF the fine, stab and loops benches at the crossings
gave a bandwidth of 23.4 kHz or more at every code with F = 5, pm_differential 55.6 deg or more,
pm_common_mode 49.2 deg or more and the local loops 54.2 deg or more; startup was not rerun there.
The stretch noise row, the aims of the design review that are still missed and the other open
items stand in signoff/pending, which every run prints.

### Time of the sign-off

In that run `make test` took 1336 s of wall time on 8 cores and 9280 s of CPU (9032 s user, 248 s
system, every child process included), over the 20 minutes and the 150 CPU-minutes; it stands in
signoff/pending (g9_time_budget, failures note G9). `.ci/run` of 207868b, which changed only documents
and that list, took 1280 s of wall time and 8944 s of CPU, and `.ci/run` of bce2e3b (a clone beside
the shared folder, so the lock was compared too) 1496 s and 10505 s, trim alone 4153 s of CPU on
an unchanged trim bench; both were green with both configurations SIGNOFF PASS. docent_gain's `signoff run` took 1251 s and
norton's 73 s. The time table that `make test` prints after each configuration
(docent.timetable, from the CPU time that each run writes to cpu.txt) gave, in CPU seconds: trim
3273 (50 seeds, 91 s the longest seed), loops 1200 (three input common modes a run, and F = 5 at
x1), fine 922 (30 runs), startup 548 (two power-ups a run), model 544, iq 484, thd 460, ac 401,
stab 253 (F = 5 at x32 besides), cal_flow 213, cal_sim 69, psrr 55, noise 55, supply 48, and
norton's core 82; the planted faults' reruns add 377 s. Every bench that runs ngspice has CPU
over wall time between 0.93 and 1.00; cal_flow has 1.43, because the OpenROAD flow uses several
threads and runs no ngspice. The same benches took 1139 s of wall time and 7529 s of CPU in
`.ci/run` of 81e5db2 on an earlier machine (1150 s and 7668 s for 0d5d41b), and on this machine
the loops bench of 0d5d41b alone takes twice the CPU of its own CI run; the change of 04bc462 adds
under 0.1 s of CPU a corner. The run of c29dfab, in which the fine fault reran the locked row at
all five corners (30 runs, 512 s of CPU), took 1234 s (failures note G8). Before the changes of
the design review's E and G items the same `.ci/run` took 85 and 90 minutes (commits 315e93a and
52f4421).

## Commands

- `make`: every bench at tt through `signoff sim` (prints each bench's figures and the rows
  they judge; signoff leaves the results table in build/signoff/docent_gain.sim/spec/table.md).
- `make layout`: norton's GDS from layout/norton.tcl (Magic).
- `make crossings`: the benches at the crossings of the range, outside CI.
- `make thd-seeds`: the thd bench at tt on five mismatch seeds (bench/thd_seeds.py prints each
  seed and the worst), outside CI.
- `make plots`: the datasheet's curves at tt on norton's extraction and the model's trim curve
  (doc/plots.py; needs matplotlib), and the layout's picture.
- `make model-cards`: the model bench at the five corners, writing the fitted cards in
  model/cards; `make ecg` and `make trimcurve`: the long records on those cards. Run it after
  any change of the circuit: every CI run holds the committed cards against the transistors
  (row model_cards_match) and fails on a card that the circuit has left behind.
- `make flow`: docent_cal through the OpenROAD flow outside signoff, and its layout picture.
- `make test`: pytest of the measurement and sizing package (docent/), the layout, then
  `signoff run` on signoff/docent_gain.toml and signoff/norton.toml: every bench at every corner of the specification and
  every mismatch sample. After each configuration it prints the time of each bench
  (`python3 -m docent.timetable build/signoff/NAME`: runs, wall and CPU time, CPU over wall and the
  longest run, per bench and per planted fault), and at the end its own wall and CPU time.
  `.ci/run` installs what it needs and runs `make test`.

The project needs `signoff`, the machine's tested sign-off command (`signoff help`), besides
ngspice 45 (with libngspice and its Icarus shim for d_cosim), the sky130A kit under $PDK_ROOT,
Magic, netgen, KLayout, Icarus Verilog, OpenVAF, Yosys, OpenROAD-flow-scripts ($FLOW_HOME) and
python3 with numpy and pytest. The
last line of `signoff run` is the verdict: only SIGNOFF PASS is signed off. What is not met or not
built yet stands in signoff/pending, which every run prints.

## Where things are

- circuit/: the blocks (hand-written SPICE, sizes explained beside the devices).
- bench/: the benches, plain ngspice decks (fixture.spice places the top cell in the
  specification's common conditions, which conditions.spice holds; stab.sp builds its own top with
  the loop-break sources, since the delivered top has none); iq.py and trim.py are command benches; stab_post.py, loops_post.py, core_post.py and noise_post.py post scripts;
  core.sp is norton's own bench; kick.sp kicks cf_inv's virtual ground from the operating point
  (outside CI: `signoff sim signoff/docent_gain.toml kick --at code=5 --at vicm=0.85`);
  powerup.spice is the power-up that startup, supply and iq share; crossings.toml the
  crossings for `make crossings`; model.py,
  cal_sim.py and cal_flow.py are the command benches of the model and of docent_cal.
  stab_probes.spice and loops_probes.spice hold those benches' probes under the schematic's net
  names, which docent/warm.py resolves to the view simulated; stab and loops solve one operating
  point and start every AC analysis from it (docent/warm.py). Every deck ends by running
  cpu.sh, which appends its ngspice's CPU time to cpu.txt in the run folder for the time table.
- model/: the Verilog-A model (docent_gain.va) and the cards fitted at each corner (generated by
  `make model-cards`, and held to the transistors in every CI run by the model bench).
- rtl/: docent_cal, the start-up offset search (SystemVerilog); flow/: its OpenROAD flow.
- docent/: sizing and measurement in Python (THD, return ratios by Tian's and Blackman's methods, the
  trim search, the noise reader, the wire-load estimate, budget arithmetic), with pytest in tests/ and synthetic inputs in tests/cases/.
- signoff/: the configuration, the locked limits (an equal copy of the specification's lock) and
  the pending list.
- layout/: norton's layout, Magic Tcl on the kit's device generators, sizes read from the
  circuit files (`make layout` builds build/layout/norton.gds, never committed).
- doc/datasheet.md, doc/design_review.rst (the review table), doc/failures.md (design failures,
  causes, fixes), doc/interfaces.md, doc/model.md, doc/model_records.md, doc/docent_cal.md,
  doc/cal_flow.md, and the plots in doc/plots/ (doc/plots.py, layout/plot.py).
