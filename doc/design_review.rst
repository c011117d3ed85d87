Design review
=============

Each finding of the reviews of the plan and of the first working circuit, with the failing case
that showed it, its severity, the fix or the reason for none, and the test or run that covers it.
Severity is *high* where a row of the specification or the function itself failed, *medium*
where a margin or a check was not honest, and *low* for documents. Results are those of the
sign-off run named at the end, on the schematic (norton is drawn but not yet simulated
extracted), worst over the five corners of the specification and, for the trim rows, over 50
mismatch seeds at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R1
     - CMFB acted before the differencing: outputs at a rail at every code
     - high
     - VC sets the CM current of the cf_out output legs only
     - stab bench, pm_common_mode >= 60.0 deg; ac bench vocm_mv within 0.2 mV at every corner
   * - R2
     - one inversion too many: Vod ~ 0
     - high
     - one cf_inv per crossing path
     - ac bench, gain_error <= 0.036 dB, gain_sign +1 at every code
   * - R3
     - single-ended bandwidth formula
     - medium
     - ``f_-3dB = 1/(pi Rf Cc)``, Cc 10 pF
     - ac bench, bandwidth_x32 >= 40.9 kHz (ss_hot, extracted core); stab bench,
       pm_differential >= 54.9 deg; model bench, the two-pole model within 0.018 dB of the
       transistors at x32 (model_gain_match)
   * - R4
     - trim ladder is a resistor between the virtual grounds
     - high
     - two-level array of identical units, pinched drains
     - cdn6 block bench, R_AB 1135 Mohm at ff_cold; noise and offset rows met
   * - R5
     - a sign-only search truncates
     - high
     - rounding search (docent.trim), the same algorithm as the logic's
     - tests/test_trim.py (one listed miss, the non-monotonic curve); offset_trimmed <= 4.25 mV
   * - R6
     - trim span tracked no resistor
     - high
     - I_T = VCM / (2 R_T) from resistor units
     - trim_span >= 259.7 mV over 50 seeds
   * - R7
     - tap switches lose gate drive at ss_cold
     - high
     - LVT transmission gates scaled with 2^code, replica in Rf
     - rarray block bench, Ron/R1 0.17 % at ss_cold; gain_error met
   * - R8
     - a trim at x32 does not hold at other codes
     - medium
     - one trim word per gain code in the logic
     - trim bench prints the offsets at codes 0..4; cal_sim checks every stored word, codes 6
       and 7 read the x32 word (failures 0)
   * - R9
     - input CM away from VCM drives a gain-scaled CM current
     - medium
     - every leg carries +-2.5 uA of CM current
     - incm bench; the loops bench reads input CM 0.85, 0.90 and 0.95 V in every run (design
       review E3): every corner and crossing reads at all three (2026-12-25)
   * - R10
     - current-offset budget out of reach
     - high
     - standby 0.25 uA, budget beside the devices
     - offset_untrimmed <= 83.4 mV over 50 seeds
   * - R11
     - follower current noise under its own floor
     - medium
     - quiet error pair, L=16 sources
     - noise_x32 <= 102.1 nV/rtHz (extracted core); stretch 60 missed at tt (87.7, pending)
   * - S1
     - start-up row passes a dead state
     - high
     - finals held against the live operating point
     - startup bench; it caught the x1 latch (failures note, item 6)
   * - S2
     - the search gets only a comparison
     - medium
     - signed ADC reading of Vod, 0.25 mV
     - trim bench; docent_cal reads a 14-bit signed Vod at 0.25 mV (cal_sim, failures 0)
   * - S3
     - nothing holds the inputs during the search
     - medium
     - hold request and acknowledge
     - cal_sim cases ack_late, ack_never and ack_drop; the datasheet's start-up calibration
       section says what the chip must do
   * - D1
     - cf_inv P local loop 16.5 deg at 1.13 MHz (ss_cold, x32)
     - high
     - GP-GN 8 pF, Rz Cz 65 k 8 pF in cf_core, a second network (74 k, 43 pF) in cf_inv
     - loops bench (Blackman's formula, no break inside norton): pm_local_loops >= 51.3 deg
       (ff_cold, x32); 14.2 deg before the fix
   * - D2
     - start-up passes a dead trim reference
     - medium
     - the bench also holds I_T within 1 % of the operating point
     - startup bench, which holds V(X) of cdn6 (I_T = V(X)/2R_T) within 1 % of the op. On a
       copy of the bench with 1 ohm from VDD to cdn6's G after the op, on the extracted core:
       X 287 mV against 897 mV (68 % off), settle_us 290, while the outputs stayed within
       0.06 mV and the supply current within 4.3 % (tt, x32, `signoff sim` of that copy)
   * - D3
     - the bench powered everything but VDD from t = 0
     - medium
     - VCM, inputs, IBIAS and logic levels ramp with VDD
     - startup bench, settle_us <= 74.7 us (ss_hot, x32, extracted core)
   * - D4
     - output CM 43 mV off VCM
     - high
     - CMFB with a mirror load at DC and a diode above 16 kHz
     - ac bench vocm_mv -0.04..+0.18 mV at every corner (extracted core)
   * - D5
     - crossings worse than the corners
     - medium
     - designed for the crossings
     - `make crossings` (bench/crossings.toml: ss 1.98 V -20 C high passives, ff 1.7 V 85 C low,
       ss with low passives, ff with high, tt at 1.7 and 1.98 V; extracted core, 2026-12-25,
       185 s): gain error <= 0.039 dB, bandwidth >= 32.9 kHz, pm_differential >= 62.0 deg, CM
       margin >= 52.9 deg (ss low passives), local loops >= 54.2 deg (ss low passives, x1),
       settle_us <= 73.0 us (ff high passives), gain_dec decodes every code, cdn6 span 259 to
       266 mV of Rf. Every row holds. The local loops had missed at ss low passives (42.5 deg,
       failures note X1) until the damping of design review E2
   * - D6
     - the noise reader left out every resistor
     - medium
     - docent.noise reads onoise_r ... rbody and rhead
     - tests/test_noise.py; the noise bench lists R1 units among the five largest
   * - D7
     - no junction areas, no wire loads
     - medium
     - ad/as/pd/ps on every MOS; estimated wire loads by docent.wires, kept apart
     - every row rerun on the schematic; then norton drawn and its estimate dropped, so its
       extraction carries its wiring and the top, rarray and gain_dec keep the estimate
       (tests/test_wires.py holds circuit/wires_top.spice current)
   * - D8
     - cf_out regulation 13.2 dB at ss_cold, D 14 mV below VCM
     - medium
     - LVT common gate W=40 L=0.5, pair and load W=4 L=4
     - loops bench: 31.2 dB and -4.2 mV at ss_cold (extracted core)
   * - D9
     - PB slews for ~45 us at power-up
     - medium
     - start-up pull-down on PB
     - startup bench
   * - D10
     - the tt start-up transient took minutes
     - low
     - VCM and the inputs ramp with VDD (the stacks of cdn6 chattered)
     - startup at tt 8 s; ss_hot still about 5 minutes alone (cdn6's series stacks near 0.3 V),
       about 20 minutes with other simulations sharing the cores (--release run, 2026-12-24);
       iq and startup have 60-minute time-outs in signoff/docent_gain.toml; open
   * - D11
     - review table and circuit files not as the specification asks
     - low
     - this page; circuit comments rewritten
     - read
   * - L1
     - probes inside the drawn core
     - high
     - every probed net labelled in norton's top cell; Blackman's formula needs no break
     - loops and stab benches on the extraction at every corner: pm_local_loops >= 48.1 deg
       (ff_cold, x32; 51.3 deg on the schematic), pm_common_mode >= 57.1 deg
   * - L2
     - one drawn cf_core cannot serve both followers
     - high
     - cf_ab and cf_inv drawn by one procedure with their own copies
     - LVS of each cell (layout first cut)
   * - L3
     - the logic's wait after a trim change sized at typical
     - high
     - counted wait for 7 time constants at 20 kHz
     - cal_sim, failures 0; a copy with a 20 us wait gave 7 failures (the -128 mV case)
   * - L4
     - two logic sequences end stuck or unknown
     - high
     - time-out, restart on hold_ack low, codes 6 and 7 on the x32 word
     - cal_sim (time-out, restart on a falling hold_ack, codes 6 and 7), failures 0; the reset
       test in Icarus (tests/test_cal_reset.py)
   * - L5
     - a fault in the drawn core reaches no figure of the model
     - medium
     - the layout script reads its sizes from the circuit files; the model fault goes in rarray
     - gain_dec_code4 caught by gain_error_typical; rarray_rf_unit_skipped caught by
       gain_error_typical and moves the model's fitted Rf from 640 k to 620 k
   * - E1
     - make test took 90 minutes on 8 cores (trim 245 CPU-min, startup 125, iq 57)
     - high
     - mended under G1 to G5: one thread a run, one op a loops or stab run, the trim readings
       cached, KLU where no .noise runs, cdn6's short diode units, the power-up on KLU
     - .ci/run of e9bd5c3 on a clean clone: make test 848 s on 8 cores, 4292 s of CPU in all,
       no run over 66 s of ngspice CPU; the time table printed by make test
   * - E2
     - cf_inv's local loop holds two integrators (X and GP), patched with 43 pF at GP: 42.5 deg at
       x32 at ss_low_rc
     - high
     - X of cf_inv is damped to VSS by 46 k and 12 pF, open at DC, and GP by cf_inv's own 65 k
       and 4 pF, in place of the 43 pF network; cf_ab's X by 150 k and 8 pF in place of its
       2 pF, with Cz 4 pF. Each loop holds one integrator from below its crossing on. The 75 k
       termination was retried and refused again, because a DC path at X takes a share of the
       crossing current (failures E2b to E2e). norton is redrawn for it and for E6 (part 8):
       the layout scripts draw each follower's damping from its circuit, and cmfb's
       degeneration runs in chains of eight bars. Missed aims: the damping's MIM area is 55 %
       of what it was (half was aimed at), and settle_us stays above 50 us at ss_hot and tt
     - `signoff run signoff/docent_gain.toml` on 64581c8 (2026-12-25): pm_local_loops 55.6 deg
       (ff_cold, x1), pm_differential 62.6 deg, pm_common_mode 54.6 deg, bandwidth at x32
       46.3 kHz or more, settle_us 67.8 us (ss_hot, x32); `make crossings` (same day): local
       loops 54.2 deg or more (ss_low_rc, x1), every row held; `signoff run
       signoff/norton.toml`: SIGNOFF PASS, 0.398 mm2; signoff/pending e2_aims
   * - E3
     - the loops bench runs input CM 0.9 V only, reads the first unity crossing and no gain
       margin; stab_post.py lacks the right-half-plane guard
     - medium
     - the loops bench runs input CM 0.95, 0.90 and 0.85 V itself (one op per case, nodesets
       from the last), prints every unity crossing and the gain margin of each loop and case,
       and pm_min_deg is the least of all; while it reads the follower cores it holds D with
       1 F, which moved the 0.90 V margins by 0.03 deg and removes the mode through cf_out and
       out_ab that hid cf_inv's loop at 0.85 V (failures E3a, L13); stab_post.py has the guard
     - tests/test_loop.py (three crossings, gain margin of three poles) and
       tests/test_blackman.py; every corner and crossing reads at all three common modes (the
       runs under E2), gain margin 10.4 dB or more
   * - E4
     - supply and iq ramp VDD alone and never hold their final state against the live operating
       point
     - medium
     - one power-up include (bench/powerup.spice) serves startup, supply and iq: VCM, the inputs,
       IBIAS and the logic pins rise with VDD, and a late case holds the inputs at 0 V until
       150 us. Every case's finals are held against the live op. supply prints no idd_ua from a
       state that is not live, iq refuses it and a transient-op fallback, and startup fails its
       row (290 us) when either case ends away from the live op
     - startup, supply and iq at tt, ss_hot and ff_cold, codes 0 and 5, extracted core (`signoff
       sim`, 2026-12-25, on the circuits before E2 and E6): settle_us 48.6 to 74.7 us, unchanged; the late case live everywhere,
       settled at most 7.6 us after the inputs reach the common mode; idd_ua 36.85, 36.83 and
       37.15 uA, unchanged; iq_ratio 0.9995 to 1.008; tests/test_powerup.py on a stand-in
       amplifier (a dead start fails both rows)
   * - E5
     - the delivered top held 0 V sources vbrkp and vbrkn between norton and the pins
     - medium
     - the top wires norton to its pins; the stab bench builds its own top (stab_top) with the
       break sources, under the same instance and net names
     - stab bench at tt: pm_differential 56.7 deg (x32), pm_common_mode 59.9 deg (x32),
       extracted core (signoff sim, tt, 2026-12-24); every row in the CI run of 5f27289
   * - E6
     - noise stretch 87.7 nV/rtHz at tt against 60; the listing names devices by number on the
       extraction
     - low (stretch)
     - three attempts (failures E6a to E6e): cf_core's I_ab sinks as stacks of three, 200 k in
       the sources of cf_out's D sinks and output-leg sources and of out_ab's HZN sinks, a tail
       of 17 units. The stretch is still missed, because the cf_ab error pairs and R1 already
       make about 54 nV/rtHz and more pair current costs cf_ab's local loop up to 6 deg. The
       noise bench names each extracted device after the schematic instance with the same kind,
       gate, body and nets (docent/noise.py)
     - `signoff run signoff/docent_gain.toml` on 64581c8: noise_x32 80.3 nV/rtHz worst (ff_hot),
       68.8 nV/rtHz at tt, supply 37.7 uA; tests/test_noise.py; signoff/pending
       noise_x32_typical_stretch
   * - E7
     - THD is measured where even harmonics cancel exactly (no mismatch)
     - medium
     - `make thd-seeds` runs the thd bench on signoff's mismatch samples 1 to 5 at tt (tt_mm
       models, one seed each) and prints thd_db per seed and the worst; bench/thd_seeds.py fails
       on a missing sample, a sample without mismatch or a repeated seed
     - `make thd-seeds` (tt, extracted core, 2026-12-25): -96.05, -92.01, -90.78, -93.90 and
       -98.69 dB for seeds 1 to 5, worst -90.78 dB (seed 3), -92.84 dB without mismatch
   * - E8
     - cf_core's I_ab comment against its op; the configuration said no row judges the loops
       bench; README and datasheet call the noise figure extracted only
     - low
     - the configuration names pm_local_loops as the loops bench's row; README and datasheet say
       that the noise row runs on the extraction (capacitance only) where the specification
       names schematic .noise; cf_core's comment now gives the floating pair's currents from the
       schematic's operating point at tt (MB 0.58 uA, MA 0.19 uA, each sink 0.39 uA)
     - read; an ngspice operating point of the whole amplifier on the schematic at tt, x32

   * - F1
     - the fine section's benches are not in the time budget (about 175 CPU-min more at today's
       operating-point times)
     - high
     - the fine bench is one deck per corner and coarse code: one AC point at 100 Hz per fine
       code and one sweep at F = 5, the fine code set by alter (a reset reloads the kit). Warm
       nodesets saved nothing here (the warm ops took as long as cold ones and loading the warm
       copy added 7 s), so each op starts cold; the trim bench reads F = 5 as one more op a seed
     - fine bench, 10.5 to 35 s of CPU a run; the time table of `.ci/run` on a clean clone of commit 0d5d41b with an empty HOME, 2026-12-25
   * - F2
     - the bandwidth at x32, F = 5 can miss 20 kHz (17.5 to 24.5 kHz by a two-pole estimate)
     - high
     - out_ab's Cc from 10 to 7.5 pF, nothing switched with F (failures F2): with 10 pF the
       crossing ff_high_rc gave 16.55 kHz at x32, F = 5
     - fine bench at the five corners and the six crossings (2026-12-25): 23.4 kHz at least
       (ff_high_rc, x32, F = 5), 30.4 kHz at the corners; the F = 0 margins shown again by stab
       and loops at the corners and crossings (pm_differential 55.6 deg or more, pm_common_mode
       49.2 deg or more at the crossings, local loops 54.2 deg); norton SIGNOFF PASS
   * - F3
     - a trim word searched at F = 0 does not scale to F = 5 (up to 8.1 mV for the worst seed)
     - high
     - the trim bench prints offset_post_f5_mv, the trimmed offset at x32 and F = 5 with the word
       searched at F = 0, inside each seed's loop (one op more a seed). Every seed stays within
       8.5 mV, so docent_cal keeps one word per gain code, searched at F = 0 and held there by
       cal_fine; the margin is 0.46 mV, so the bench must be rerun after any change to the core
       or rarray
     - trim bench, 50 seeds at tt (`signoff sim signoff/docent_gain.toml trim --corner tt
       --samples 50`, Cc 10 pF, 2026-12-25): 8.04 mV worst (seed 20, 4.52 mV at F = 0);
       cal_sim cases fine_before, fine_during and fine_after (failures 0)
   * - F4
     - nothing holds the model to the transistors at F > 0
     - medium
     - the model takes Rf(F) = rf n(F)/32 + ron0 with F decoded as the circuit does, and places
       the f3db_x32 pole from the F = 0 feedback. A fit at one load missed by 0.109 dB at F = 5,
       ss_hot (failures M3), so the core's return ratio is read at 32 and 57 units and the
       output stage's ro and ro_dc are fitted; the model bench prints gain_match_f5_db
     - model bench at the five corners (2026-12-25, Cc 10 pF): gain_match_f5_db 0.0037 to
       0.0095 dB, gain_match_db 0.010 to 0.025 dB; under rarray_rf_unit_skipped the fitted Rf
       moves from 640 k to 620 k
   * - F5
     - Rf stubs and higher VG resistance at F = 5; F codes 6 and 7 must select +5 dB; the fault
       rarray_rf_unit_skipped must follow the tapped string
     - medium
     - loops runs F = 5 at x1 with input CM 0.85 V (pm_min_f5_deg) and stab runs F = 5 at x32
       (pm_dm_f5_deg, pm_cm_f5_deg), printed beside the rows, which stay at F = 0. gain_dec's
       bench sets G = c and F = 7 - c, so F codes 6 and 7 are read. rarray_rf_unit_skipped now
       wires the 32nd unit from f30; a new fault, rarray_fine_tap_swapped (the F = 3 gate on the
       F = 2 tap), is caught by gain_error_fine
     - loops and stab at the corners and crossings (2026-12-25): pm_min_f5_deg 52.9 deg or more
       (ff_cold), pm_dm_f5 67.4 deg or more, pm_cm_f5 47.9 deg at ss_low_rc; gain_dec bench
       dec_fine_errors 0; both faults caught in `.ci/run` on a clean clone of commit 0d5d41b with an empty HOME, 2026-12-25

   * - G1
     - command benches ran ngspice on two threads (trim: 240 s of CPU for 131 s of wall time a seed)
     - high
     - every command bench sets one thread itself; the model bench runs its decks one at a time
       (failures G1)
     - the time table of make test: CPU over wall time for every bench (.ci/run of e9bd5c3: 0.94 to 0.99 for every bench that runs ngspice; cal_flow 1.60, the
       OpenROAD flow on several threads)
   * - G2
     - every operating point solved from nothing (2457 iterations), fifteen times a loops run
     - high
     - loops and stab solve one op and start every ac from it as nodesets (docent/warm.py); KLU
       wherever no .noise runs (failures G2)
     - loops 76.3 to 17.8 s and stab 18.6 to 10.3 s of CPU at tt, x32, margins equal to the
       printed digit; in .ci/run of e9bd5c3, loops 111 s and stab 72 s of CPU for ten runs each
   * - G3
     - the power-up stalled while VDD was below 0.35 V (ss_hot, x32: over 18 minutes)
     - high
     - cdn6's VG diode units two devices high with the copy at 8 of 23 mirror units (failures
       G3), redrawn; the startup bench on KLU, which clears what the extraction still stalled
       (failures G3b)
     - norton SIGNOFF PASS; startup at ss_hot, x32: 30 s of CPU, settle_us 74.75 against 74.73 on
       the sparse solver; all ten startup runs 231 s of CPU; cdn6 bench I_T within 1.3 % of the
       eight-high diodes at every corner, dnl 0.0226 LSB at tt as before
   * - G4
     - the trim bench read (T, G) = (32, 5) three times and the trimmed code twice
     - medium
     - one cache of readings per (T, G), the start-up logic's search unchanged; KLU (failures G4)
     - trim at tt on seeds 1 and 2: every figure equal, 30 s of CPU a seed (63 and 56 before)
   * - G5
     - the time table gave wall time only
     - medium
     - each deck appends its ngspice CPU time to cpu.txt (bench/cpu.sh), each command bench its
       own and its children's (docent.deck.record_cpu); docent.timetable prints wall, CPU and
       CPU over wall per bench and per fault, and make test its whole wall and CPU time
     - tests/test_timetable.py; make test in .ci/run of e9bd5c3: 848 s of wall time, 4292 s of
       CPU
   * - G6
     - a resistor from cf_inv's X to VB leaves the output common mode open-loop unstable
     - high
     - that candidate is out (failures E2a); stab_post.py refuses a return ratio with a
       right-half-plane pole or read above its dominant pole, as loops_post.py does
     - tests/test_stab_post.py; the common-mode sweep starts at 10 mHz, pm_cm unchanged
   * - G7
     - stab and loops could not judge a schematic: their probes hung on floating nodes
     - medium
     - probes in their own files under the schematic's names, resolved to the view simulated
       (failures G7)
     - stab and loops at tt with --schematic: within 1.2 deg of the extraction except four
       margins at 2.8 to 3.5 deg (no wiring capacitance in the schematic); signoff/pending
       g7_schematic_margins

Findings of later reviews
-------------------------

.. list-table::
   :header-rows: 1

   * - Finding
     - Status
   * - The plan's bandwidth figures disagree with its formula (Cc 6..10 pF gives 83..50 kHz)
     - reported; Cc is 10 pF
   * - The Fig. 9 ladder does not divide exactly in the kit's models
     - cdn6 uses a two-level array of identical units
   * - cdn6 draws its current out of the virtual grounds (0.21 uA of CM each)
     - the followers take either sign
   * - Extracted wiring is far above the wire-load estimate (VGP 360 fF, HZP 630 fF, cdn6 VG 860 fF)
     - most of it is device-level (MIM bottom plates, gate straps); every row now runs on the
       extraction and holds, with the local-loop margin down from 51.3 to 48.1 deg
   * - cf_inv's second damping capacitor is 43 pF (147 um square a side)
     - removed: X of each follower is damped by a series R and C, open at DC (design review E2)
   * - At x32, input CM 0.85 V, cf_inv's return ratio cannot be read (poles near 2 kHz with the outputs and XP held):
       first seen at ff_hot; a rerun (2026-12-23) found it at tt, ss_hot, ff_cold and ff_hot, so the
       earlier 'one case' was stale
     - closed: the mode ran through cf_out and out_ab, outside cf_inv's loop; the loops bench
       holds D while it reads the follower cores and reads every case (failures note E3a)

   * - A floating NMOS drawn outside its deep n-well (a layout slip)
     - planted as out_ab_mb_substrate, caught by LVS in norton's fault check

   * - The rarray and cdn6 block benches carry their own .param vdd=1.8, which could override the corner's supply
     - removed; a rerun of both benches at the six crossings (2026-12-23) printed the same figures as before, so the corner's supply had been the one simulated
   * - Removing a net from a schematic leaves its estimated wire-load capacitor as a floating node until circuit/wires_top.spice is regenerated
     - tests/test_wires.py fails on a stale file; a planted fault that deleted a unit hit this and was redrawn as a wrong net name (failures note M1)
   * - ngspice only warns on a model card's unknown parameter, so a fitted value can be dropped unseen
     - the model has its own rf parameter, and the model decks fail on a parameter the model does not know (failures note M2)
   * - The plan's port table of docent_cal has no fail output, which the hold time-out needs
     - docent_cal has fail (doc/docent_cal.md); the plan is the specification owner's document and is left as it is
   * - This Yosys writes signed port declarations that this OpenROAD's netlist reader rejects (STA-0171)
     - flow/run.sh strips signed from the synthesised netlist before floorplan (failures note F1)
   * - With ABC_CLOCK_PERIOD_IN_PS unset, the flow takes the SDC's period in ns as ps
     - flow/config.mk sets it from the 100 ns clock
   * - The plan's review document names the review table under another path, and the second review's cases S1 to S3 stand only in the plan's own text
     - the table is here, in doc/; S1 to S3 are entered from the plan's text
   * - The phase-margin rows run at F = 0 only, while out_ab's Cc is now sized for F = 5
     - stab and loops print the F = 5 margins beside the rows (pm_dm_f5_deg, pm_cm_f5_deg,
       pm_min_f5_deg); no row judges them, which is the specification's owner's to decide
   * - The trimmed offset at F = 5 with the F = 0 word is 8.04 mV against the 8.5 mV allowed,
       a margin of 0.46 mV
     - one word per gain code kept; the trim bench prints offset_post_f5_mv in every CI run,
       though no row judges it
   * - The committed model cards (model/cards, on which the long records run) were fitted
       before out_ab's Cc went from 10 to 7.5 pF, and nothing held them to the circuit: at x32,
       F = 5 they missed the transistors by up to 0.41 dB (ss_hot) and their bandwidth at x32
       was a third low at every corner (medium: no row of the specification judges the cards,
       but every long record on them was of another circuit)
     - the cards written again by make model-cards; the model bench now simulates the
       committed card of its corner at F = 0 and F = 5 against the same transistor curves, and
       the project's row model_cards_match holds it to 0.1 dB at every corner of every CI run
       (failures note M4; the stale ss_hot card fails that row in a rerun of the bench)
   * - The datasheet gives an input common mode of 0.85 to 0.95 V, but 50 mV from 0.9 V
       mismatch moves the trimmed x32 offset past 6 mV
     - no circuit change (the preamplifier's common mode is 0.9 V); the datasheet says so

Runs: `signoff run signoff/docent_gain.toml` (extracted core) and `signoff run
signoff/norton.toml` in `.ci/run` on a clean clone of commit 9698697, 2026-12-24, both SIGNOFF
PASS; `make crossings` for D5. G1 to G7: the runs named in each row, and `.ci/run` on a clean
clone of e9bd5c3, 2026-12-24 (docent_gain SIGNOFF OPEN with gain_error_fine not built, every
other row met; norton SIGNOFF PASS). E2 to E7: the runs named in each row and `.ci/run` on a
clean clone of ed3ca99, 2026-12-25. F1 to F5: the runs named in each row, `signoff run
--release` on each configuration (SIGNOFF PASS, 2026-12-25) and `.ci/run` on a clean clone of commit 0d5d41b with an empty HOME, 2026-12-25.
