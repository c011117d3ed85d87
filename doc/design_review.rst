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
     - f_-3dB = 1/(pi Rf Cc), Cc 10 pF
     - ac bench, bandwidth_x32 >= 43.3 kHz (ss_hot); stab bench, pm_differential >= 53.5 deg;
       model_gain_match not built (pending)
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
     - trim bench prints the offsets at codes 0..4; docent_cal not built (pending)
   * - R9
     - input CM away from VCM drives a gain-scaled CM current
     - medium
     - every leg carries +-2.5 uA of CM current
     - incm bench; loops bench at vicm 0.85 and 0.95 V (one case unread, see L13 in the failures note)
   * - R10
     - current-offset budget out of reach
     - high
     - standby 0.25 uA, budget beside the devices
     - offset_untrimmed <= 83.4 mV over 50 seeds
   * - R11
     - follower current noise under its own floor
     - medium
     - quiet error pair, L=16 sources
     - noise_x32 <= 101.8 nV/rtHz; stretch 60 missed at tt (87.7, pending)
   * - S1
     - start-up row passes a dead state
     - high
     - finals held against the live operating point
     - startup bench; it caught the x1 latch (failures note, item 6)
   * - S2
     - the search gets only a comparison
     - medium
     - signed ADC reading of Vod, 0.25 mV
     - trim bench; docent_cal not built (pending)
   * - S3
     - nothing holds the inputs during the search
     - medium
     - hold request and acknowledge
     - docent_cal and datasheet not built (pending)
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
     - startup bench; on a copy with cdn6's G held at VDD: I_T 9.3 % off, settle_us 290 (tt,
       x32, `signoff sim signoff/docent_gain.toml startup --corner tt --at code=5`)
   * - D3
     - the bench powered everything but VDD from t = 0
     - medium
     - VCM, inputs, IBIAS and logic levels ramp with VDD
     - startup bench, settle_us <= 69.5 us (ss_hot, x32)
   * - D4
     - output CM 43 mV off VCM
     - high
     - CMFB with a mirror load at DC and a diode above 16 kHz
     - ac bench vocm_mv -0.04..+0.17 mV at every corner
   * - D5
     - crossings worse than the corners
     - medium
     - designed for the crossings
     - bench/crossings.toml by `make crossings`; CM margin 53.6 deg at ss with low passives
       (before the last merge); the whole crossing run is not yet redone (pending)
   * - D6
     - the noise reader left out every resistor
     - medium
     - docent.noise reads onoise_r ... rbody and rhead
     - tests/test_noise.py; the noise bench lists R1 units among the five largest
   * - D7
     - no junction areas, no wire loads
     - medium
     - ad/as/pd/ps on every MOS; estimated wire loads by docent.wires, kept apart
     - every row rerun; tests/test_wires.py holds the generated files current
   * - D8
     - cf_out regulation 13.2 dB at ss_cold, D 14 mV below VCM
     - medium
     - LVT common gate W=40 L=0.5, pair and load W=4 L=4
     - loops bench: 31.2 dB and -4.2 mV at ss_cold
   * - D9
     - PB slews for ~45 us at power-up
     - medium
     - start-up pull-down on PB
     - startup bench
   * - D10
     - the tt start-up transient took minutes
     - low
     - VCM and the inputs ramp with VDD (the stacks of cdn6 chattered)
     - startup at tt 8 s; ss_hot still about 5 minutes (cdn6's series stacks near 0.3 V), open
   * - D11
     - review table and circuit files not as the specification asks
     - low
     - this page; circuit comments rewritten
     - read
   * - L1
     - probes inside the drawn core
     - high
     - every probed net labelled in norton's top cell; Blackman's formula needs no break
     - loops and stab benches on the extraction: not yet run (pending)
   * - L2
     - one drawn cf_core cannot serve both followers
     - high
     - cf_ab and cf_inv drawn by one procedure with their own copies
     - LVS of each cell (layout first cut)
   * - L3
     - the logic's wait after a trim change sized at typical
     - high
     - counted wait for 7 time constants at 20 kHz
     - cal_logic_bench, not built (pending)
   * - L4
     - two logic sequences end stuck or unknown
     - high
     - time-out, restart on hold_ack low, codes 6 and 7 on the x32 word
     - cal_logic_bench and the reset test, not built (pending)
   * - L5
     - a fault in the drawn core reaches no figure of the model
     - medium
     - the layout script reads its sizes from the circuit files; the model fault goes in rarray
     - first circuit fault gain_dec_code4, caught by gain_error_typical; the model fault is not built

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
     - most of it is device-level (MIM bottom plates, gate straps); it counts once the rows run extracted
   * - cf_inv's second damping capacitor is 43 pF (147 um square a side)
     - kept: damping cf_core harder cut pm_differential to 35 deg
   * - At ff_hot, x32, input CM 0.85 V, cf_inv's return ratio cannot be read (poles near 2 kHz with the outputs and XP held)
     - open; the circuit is stable there (a kick dies out), failures note L13

Run: `signoff run signoff/docent_gain.toml` (1016 s) and `signoff run signoff/norton.toml` (66 s)
in `.ci/run` on a clean clone, 2026-12-23, 8 cores.
