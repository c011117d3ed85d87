# docent-gain: the project's review table

Each finding of the design review of the plan (R1..R11), and each case of the second review of
the plan (S1..S3), with the bench, test or run that covers it and its result now. "tt" is the
typical corner (tt, 1.8 V, 27 C); figures name the run that made them (see the foot of the page).

| Finding | What must hold | Covered by | Result now |
|---|---|---|---|
| R1 CMFB acted before the differencing | CMFB acts only on HZP/HZN; output CM within 10 mV of VCM; pm_common_mode at x1 and x32 at every corner | circuit: cmfb drives only cf_out's output-leg sources (norton, cf_out); ac bench prints vocm_mv; stab bench (pm_cm_deg, Blackman's formula at VC) | pm_common_mode met at every corner, least 56.2 deg (ff_hot, x32). Output CM at tt -0.2 mV, but +42 mV at ss_cold and -37 mV at ff_hot: missed at two corners (pending: output_cm_r1) |
| R2 one inversion too many | gain at every code with the right sign | ac bench: gain_err_db and gain_sign at codes 0..5 (and 6, 7) | gain error at most 0.035 dB (ff_hot, x32) over codes 0..5 and all corners; gain_sign = +1 everywhere; codes 6 and 7 give x32 (30.086 dB at tt, ac bench at code=6,7) |
| R3 single-ended bandwidth formula | f_-3dB = 1/(pi Rf Cc); bandwidth and differential phase margin at every corner; model match | ac bench (bw_khz), stab bench (pm_dm_deg, Tian's method at the top cell's break points) | bandwidth at least 45.9 kHz (ss_hot), pm_differential at least 61.4 deg (ff_hot, x32); the model is not built (pending: model) |
| R4 trim ladder is a resistor between the virtual grounds | R_AB >= 1 Mohm at ff_cold; offset and noise rows | cdn6 block bench (r_ab_mohm); noise and trim benches | R_AB 1135 Mohm at ff_cold, 1446 at tt (cdn6 block bench, scratch runs of the block at each corner); noise and offset rows met |
| R5 a sign-only search truncates | the search rounds; the bench's search is the logic's algorithm; 50 seeds | docent.trim.search (tests/test_trim.py on synthetic curves in tests/cases: monotonic, DNL step at the MSB either way, non-monotonic (a listed miss), outside the span); trim bench runs the same search on the ADC reading of Vod | pytest: 84 passed, 1 listed miss (the non-monotonic curve: the search returns 33 where 31 is best, +3.4 mV, still under 6 mV); trim bench: offset_trimmed at most 4.46 mV over 50 seeds, 6 reads a search, none outside the span |
| R6 trim span and LSB tracked no resistor | I_T from VCM across res_high_po units; span and LSB over 50 seeds; span at every corner | cdn6 (I_T = VCM/R_T, R_T of the project's resistor unit); cdn6 block bench prints span_mv at each corner; trim bench over 50 seeds | trim_span 258 to 266 mV over 50 seeds; the cdn6 block bench gives 262.4 mV across a 32-unit Rf at every corner (and 225..312 mV against a fixed 640 k, which is the point of R6) |
| R7 tap switches lose gate drive at ss_cold | transmission gates sized with 2^code, replica in series with Rf; Ron/R1 <= 0.25 % at ss_cold | rarray block bench (ron_r1_pct_c0..c5, ron_rf_pct); gain_error at every code and corner | Ron/R1 0.039 % at tt and 0.171 % at ss_cold at every code; ratio error at x32 within +-0.016 dB over the corners (rarray block bench, scratch runs by the rarray helper; 0.039 % at tt in signoff sim) |
| R8 a trim at x32 does not hold at other codes | one trim word per gain code (logic); the trimmed offset at codes 0..4 printed | trim bench prints offset_post_c0_mv .. c4_mv | after a trim at x32 the offset at x1 is up to 74 mV (mean 18 mV), at x16 up to 39 mV (trim bench, offset_post_c0..c4_mv): one word per gain code is needed, as R8 says; one word per code is docent_cal's (pending: docent_cal) |
| R9 input CM away from VCM | every leg carries +-2.5 uA of CM current; gain error and offset shift at 0.85 and 0.95 V | incm bench (gain_err_cm085_db, gain_err_cm095_db, dvos_cm085_mv, dvos_cm095_mv) | gain error 0.016 dB at 0.85 V and 0.95 V, output CM -0.2 mV, offset shift < 0.001 mV (`signoff sim ... incm --corner tt` on the final circuit, 2026-12-23, nominal devices: the shift through mismatch is not yet measured over seeds) |
| R10 current-offset budget | device-by-device offset budget beside the devices; offset_untrimmed over 50 seeds | comments in cf_core, cf_ab, cf_inv; trim bench (offset_pre_mv) | offset_untrimmed at most 84 mV over 50 seeds (mean 20 mV), inside 240 |
| R11 follower current noise under its own floor | every device at VG or HZ in the noise budget; noise at every corner; the largest contributors printed | noise bench (vn_nv) and bench/noise_post.py (five largest contributors) | noise_x32 at most 102 nV/rtHz (ss_hot), 88 at tt; contributors at tt: the four devices of the two cf_ab error pairs (23.4..23.7 nV/rtHz each), then the I_ab sinks of cf_core (17.3 each) (`signoff sim ... noise --corner tt` with bench/noise_post.py, final circuit, 2026-12-23). Stretch 60 at tt missed (pending) |
| S1 start-up row passes a dead state | the start-up bench also holds the final outputs (10 mV) and supply current (5 %) against the live operating point, else prints a failing time | startup bench (startup_live, live_dv_mv, live_di_pct; settle_us = 290 when not live) | Fixed, and it caught a real latch: the outputs stuck at VDD at x1 (doc/failures.md, item 6). settle_us at most 46.7 us (ss_cold, x1) with startup_live = 1 at every corner and code |
| S2 the search gets only a comparison | docent_cal's input is the signed ADC reading of Vod, resolution well below one LSB; raising T raises Vod; the trim bench runs the same algorithm | trim bench: docent.trim.search on Vod rounded to 0.25 mV (block interfaces page: raising T raises Vod) | Bench side fixed; the logic is not built yet (pending: docent_cal, with this input written into its description) |
| S3 nothing holds the inputs at common mode during the search | a hold request and acknowledge; the chip holds INP and INN at 0.9 V, settled, during the search; stated in the datasheet | pending: docent_cal (hold request/acknowledge in its description) and datasheet | Not built yet (pending) |

Runs: the whole sign-off of the commit that adds this page, `signoff run signoff/docent_gain.toml` in `.ci/run` on a clean clone, 2026-12-23 (schematic netlists, five corners, 50 mismatch seeds at tt)

## Later reviews: what the helpers found in files they did not own

| Finding | Where | Status |
|---|---|---|
| The plan's bandwidth figures disagree with its own formula: f_-3dB = 1/(pi Rf Cc) with Rf = 640 k gives 83..50 kHz for Cc = 6..10 pF, not 40..70 kHz; and T >= 450 at 100 Hz needs f_-3dB >= 45 kHz | architecture, Budgets | reported to the plan's owner here; the design uses Cc = 10 pF (63 kHz at tt, 45.9 kHz at ss_hot) |
| 31 LSB x 8.5 mV is 263.5 mV, not 265; the MSB DNL is 31.5 delta, not 32 delta | architecture, Budgets: Trim | noted; span and DNL measured directly (trim and cdn6 benches) |
| The kit's ss section loads nominal resistors: a corner with res high must add them itself | kit | signoff swaps the passive corner in; the benches rely on it |
| wrdata writes no file when a vector is missing, so an old output could be read | benches | each run has its own folder (signoff), and the readers refuse a missing file |
| The Fig. 9 R-2R ladder does not divide exactly in the kit's BSIM4 models (0.36 LSB offset at T = 32, 0.70 LSB DNL at the MSB with 5 series devices per ladder device) | reference paper, Fig. 9 | cdn6 uses a two-level array of identical units instead (see cdn6) |
| cdn6 draws its current out of A and B (0.21 uA of common mode out of each virtual ground), the opposite sign of the plan | cdn6 | the followers take either sign (class AB); the trim sign is as the block interfaces page says |
| ngspice's default trapezoidal integration gave a false 1..3 % current error in power-up transients of cdn6 that decayed over 100 us; gear removes it | known traps of ngspice | cdn6's bench sets gear; the supply and start-up benches keep the default: their figures (36.8 uA; settling with the live check) are not near a limit, to revisit |
| VG carries 0.73 pF (x1) to 1.92 pF (x32) from the tap gates and the idle string | rarray | used in cf_core's loop design (2 pF at X) |
| nfet_01v8_lvt w=4 nf=4 stops ngspice ("Pclm is not positive"): wide LVT devices are built with m or one wide finger | known traps of the kit | noted here (the traps page is the owner's) |
