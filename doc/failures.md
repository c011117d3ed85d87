# Design failures met while building, with cause and fix

Each was seen in a simulation named beside it (ngspice 45, sky130A models, tt unless stated).

| # | Failure | Seen in | Cause | Fix |
|---|---|---|---|---|
| 1 | The whole amplifier oscillated from its operating point: XP and XN (the X of each cf_inv) swung rail to rail at ~4 MHz, and the supply current averaged 20 uA against 17 uA at the operating point. | transient from the operating point, code 5 | cf_inv's X hangs on the high impedance of a cf_ab copy, so the cf_core loop saw almost no capacitance at X; its damping had been set for the ~1 pF of tap gates that cf_ab sees at VG. cf_inv alone oscillated with 50 fF or 300 fF at X. | 2 pF (MIM) from X to VSS in cf_core, so both followers see a capacitance at X. |
| 2 | cf_out's regulated cascode rang (0.2 V sustained at D). | cf_out alone, 50 fF at D | The regulating pair's output (the gate of the common-gate device) was the only slow node, and its pole sat near the pole of D. | 0.5 pF at that gate: the loop crosses near 1 MHz, far below the pole of D. |
| 3 | Input-referred noise at x32 was 973 nV/rtHz. | noise bench | X's voltage noise reaches the output times 1 + Rf/R1 = 33, and the first cf_core had an error pair of W=4 L=4 at 0.25 uA a side, with unit-sized current sources (W=1 L=4) at GP and GN whose flicker noise is divided by the pair's small gm. | cf_core's pair is nfet_01v8_lvt W=100 L=4 at 2 uA a side; the load mirror has 100 k of source degeneration; the I_ab source and sink, out_ab's and cf_out's current sources are of the unit's W/L at L=16; the push-pull devices are W=8 L=8. 973 -> 88 nV/rtHz. |
| 4 | The output common mode sat 10.6 mV above VCM, whatever the CMFB pair's current. | ac bench (output CM printed) | The CMFB has a diode load, so the pair's imbalance is the CM error: the cf_out sources needed 1.08 uA where the pair at balance gave 0.975 uA; doubling the tail with the diode doubled both. | The tail (nine units and a W=1 L=12 trimmer) is set so that the pair balances at tt: -0.2 mV. |
| 5 | Common-mode phase margin 42 deg, later 22 deg. | stability bench | The sense node CMS (1 MOhm against the pair's gate and the resistors' capacitance, near 0.6 MHz) sat close to the CM crossover; doubling the cf_out sources for item 7 doubled the CM loop gain (crossover 350 kHz). | 0.5 pF across each sense resistor, and 45 k of source degeneration in the CMFB pair: 58 deg at 155 kHz. |
| 6 | At x1 the outputs latched at VDD after power-up (supply current 58 uA, outputs at 1.80 V), while the operating point was live. Caught by the start-up bench's comparison with the live operating point (second review of the plan, case 1). | start-up bench, code 0 | During the ramp the outputs follow VDD; at x1 the virtual grounds are held only through 640 k, so the followers carry large common-mode currents before the crossing path cancels them. cf_out is class A: with I_s = 1.15 uA the not-yet-cancelled current drove D to VDD, and the CMFB (twice its rest current at most, 2.2 uA) could not pull HZ up. | cf_out's I_s doubled (six L=16 sinks, 2.3 uA) and its CM-controlled sources doubled (eight units against the CMFB's four-unit diode): the CMFB can now push 4.4 uA into each HZ. Code 0 settles in 44 us. |
| 7 | Three attempts on item 6 that did not fix it, kept for the record: a bleed current on the load mirror's diode (the mirror had floated when X ran far below VB); a Miller capacitor (4 pF, later with a 100 k nulling resistor) from GP to X in place of the series Rz Cz damping; source degeneration of the push-pull legs (kept, for matching). | start-up bench, code 0; cf_ab alone | The Miller version damped the small signal but, kicked by 8 uA for 2 us through 320 k, held cf_ab in a 0.5 V, 600 kHz limit cycle (its feedforward zero sat at gm_pp/Cm ~ 560 kHz). | Back to the series Rz Cz at GP (the kick then dies out), and item 6's fix. |
| 8 | Once cdn6 was in, the amplifier oscillated at 1.1 MHz at x1 from its operating point (cf_inv's GP swinging 0.2 V), and the start-up bench at x1 never settled. | transient from the operating point and start-up bench, code 0 | cdn6 draws 0.21 uA of common mode from each virtual ground, so the followers' legs carry unequal currents; the floating class AB pair (1/gm ~ 140 k) drives the gates of MN0 and its copies (~1.5 pF) with a pole near 0.7 MHz that only the NMOS half of cf_core's loop sees. | 2 pF from GP to GN in cf_core (doubling I_ab, or 5 pF, also cured it in the same run). |
| 9 | A weak point left open: cf_ab alone, fed through 320 k and carrying 2.8 uA of DC either way, still peaks 13 to 14 dB in its current transfer (5.5 dB at rest). It recovers from an 8 uA kick and the whole amplifier passes every row, but the margin is thin. | cf_ab alone, AC at three DC currents | the class AB loop's dynamics move with the legs' currents | to revisit with the corners (candidates: more floating-pair current, a larger GP-GN capacitor). |
| L10 | The follower cores' local loops had too little margin: cf_inv 18 to 19 deg near 1 MHz at x1 and x32, 6 deg at x32 with the input common mode at 0.85 V; cf_ab 39 deg at x1. | loops bench (Blackman's formula at X, GP and GN held), tt | The loop has two high-impedance nodes, GP and X. The lead of the Rz Cz network at GP is bounded by Cz over GP's own capacitance (4 pF against about 2.5 pF), and 130 k with that capacitance put a pole at the crossover. With 2.5 uA of common mode MN0 carries nearly all of it, the loop gain doubles, and the floating pair's pole at GN, which only the NMOS half sees, takes the rest. | Cgg 2 pF to 8 pF; cf_core's Rz Cz 65 k and 8 pF; cf_inv adds 74 k and 43 pF at GP. 50.5 to 58 deg at every corner, x1 and x32, and 49.6 deg or more in the common-mode cases that can be read (L13). |
| L11 | Attempts on L10 that were not kept: Cz 16 to 51 pF in cf_core with Rz 37 to 70 k (cf_inv reached 59 to 64 deg, but cf_ab's virtual ground at x32 slowed to a 29 kHz crossover and pm_differential at x32 fell from 65 to 38 deg at tt and to 35 deg at ff_hot, bandwidth_x32 from 61 to 29 kHz at tt); 100 k push-pull degeneration (no gain in margin); twice I_ab with a W=4 floating pair (the x32 common-mode case fell to 18 deg); 4 pF at X (the crossover moved onto the zero). | loops, stab and ac benches, tt | The margin is set by the lead network's capacitance ratio, and the differential loop needs cf_ab's loop fast at x32. | L10's fix, which damps cf_inv harder than cf_ab. |
| L12 | cf_out's regulation had 12.8 dB of loop gain at 100 Hz at ss_cold (9.3 mV and 18 dB at ss_hot), and D sat 14.4 mV below VCM. | loops bench, ss_cold | MCG (LVT W=4 L=1 at 2.3 uA) put its gate within 0.25 V of VDD at 1.7 V, -20 C, where the regulator's W=1 L=2 load had little room, and the L=2 pair had little gain. | MCG W=40 L=0.5 (weak inversion, lower V_GS), pair and load W=4 L=4: 31 dB and D within 4.2 mV of VCM at ss_cold, at most 43 dB and 1.8 mV elsewhere. |
| L13 | Open: at ff_hot, x32, input common mode 0.85 V, cf_inv's return ratio at XP has a pair of right-half-plane poles near 2 kHz (its phase turns up past 180 deg, reading 411 deg), so no margin can be read there and the loops bench refuses the case. The amplifier itself is stable there: a 50 nA, 2 us kick into XP from the operating point dies out (6 mV during the kick, below 1 nV after 0.5 ms). A rerun on 2026-12-23 (loops bench, x32, vicm = 0.85, extracted core) found the same refusal at tt, ss_hot, ff_cold and ff_hot (reading 407 to 410 deg near 0.6 to 1 MHz); only ss_cold reads, 49.6 deg. The review table had said one case. The kick, now bench/kick.sp (outputs free), dies out at all four (same day: XP moves 2.3 to 3.3 mV during the kick, 3.6 nV or less from 100 to 200 us and 0.17 nV or less from 400 to 600 us). | loops bench with vicm = 0.85, ff_hot, code 5; transient from the operating point | The impedance at XP with the loop alive has right-half-plane zeros: the circuit with XP held (and the outputs held) is unstable near 2 kHz. Holding D, HZ or PB as well removes it, so that mode runs through cf_out, out_ab's input and the PMOS bias. | Not found yet. |
| C10 | The output common mode missed VCM by +42 mV at ss_cold and -37 mV at ff_hot (-0.2 mV at tt). | ac bench, vocm_mv, every corner | The CMFB's diode load gave the loop a DC gain near one at VC, so the corner shift of the current that the cf_out sources need showed as CM error. | Mirror load at DC, diode above 16 kHz (lg takes rr through 4 MOhm and VC through 5 pF): 0.17 mV or less at every corner and code. |
| C11 | With the first mirror load (2 pF, 4 MOhm, 45 k degeneration) the CM margin fell to 44 deg at tt and 30 deg at ss with low resistors. | stability bench, tt and ss_low_rc | The mirror half doubles the low-frequency gain, so the zero sits at 2/(rb cc), not 1/(rb cc), close to the 160 kHz crossover. | 5 pF and 135 k of degeneration (crossover 85 kHz): 60.7 deg worst corner, 53.6 deg at ss_low_rc. |
| C12 | With rb cc at 40 us the start-up took 88 us at ss_cold. | start-up bench, ss_cold | cc charges through rb, and the weak fast path maps its error to ten times as much output CM error. | rb cc at 20 us and a tail of cf_out's sink devices, so cc starts near its final charge: 45 us worst. |
| C13 | PB rode up with VDD and took about 45 us to come back; a PMOS pull-down stopped near 1 V and an NMOS one driven from an NB-biased inverter pulled PB to 0.18 V. | start-up bench, tt | 0.25 uA against about 20 pF of source gates; body effect on the PMOS; the inverter's NB sink is weak while IBIAS ramps. | A copy of the PB unit against a half-unit sink drives a CMOS inverter and an NMOS pull-down on PB, off at rest. |
| X1 | At ss transistors with low passives (a crossing outside the corners), cf_inv's local loop has 42.5 deg of margin at x32 and 43.4 deg at x1, under 45; every other row holds there. | make crossings, loops bench, ss_low_rc, extracted core | Attempts (loops bench, ss_low_rc, x32, extracted core, 2026-12-23). 1: Rz2 of cf_inv's second damping network from about 30 to 111 k (l = 32 to 120): 39.8 to 42.8 deg. 2: Cz2 of 65 and 116 pF: 43.3 and 44.0 deg. 3: 30 k with 80 pF: 42.8 deg (2 pF more at cf_inv's X: 37.5 deg). So the GP network is not the limit: with ss transistors the floating pair's pole at GN, which only the NMOS half of the loop sees, sits near the 0.54 MHz crossover. 4: 8 pF more from GP to GN in cf_inv alone (2 pF gave 44.1 deg, 4 pF 45.6 deg): 47.3 deg at x32 and 47.7 deg at x1, 49.0 deg or more at every corner, and every row of `make crossings` met (a trial commit, 5048 s, that was reverted and never landed). But the power-up transient at tt then took ngspice over 6 minutes for one code of the supply bench (57 s before), and in the CI run of that commit supply_current and quiescent_ratio at tt did not finish within signoff's 30 minutes (SIGNOFF FAIL). 5 (2026-12-24, not committed): 4 pF from GP to GN instead (45 by 45 um, drawn by layout/follower.tcl beside cf_inv's other capacitors): the supply bench at tt on that extraction (`signoff sim signoff/docent_gain.toml supply --corner tt`) had not finished after 11.6 minutes (6 minutes of CPU, a CI run sharing the cores) and was stopped, so the slow power-up comes with 4 pF too. | Not mended: attempt 4 reverted. Listed in signoff/pending as crossings_d5 with its best figure; the slow power-up with the second GP-GN capacitor was not analysed. |
| CAL1 | docent_cal's first cut read Vod at c + 1 again after the SAR whenever it kept bit 1, a seventh trim change and 59 us more for most gain codes, unlike the search of the trim bench. | cal_sim, seed0 (T went 27, then 28 a second time) | The rounding step assumed that c + 1 had not been read when c is odd. c + 1 is always a SAR probe that was not kept (the one for the lowest zero bit of c), so only Vod(0) can be missing. | The last reading not kept is held as Vod(c + 1) and the last kept one as Vod(c); only c = 0 takes one more reading. |
| CAL2 | ngspice printed "time reversal" errors from the Icarus shim at three conversion instants, with Icarus 3 ns ahead of ngspice. | cal_sim, seed0, with the sampling strobe generated in Icarus | d_cosim cannot take back a time step: ngspice rejected a step after Icarus had already run ahead to emit the strobe, while Vod crossed zero and all fourteen ADC bits changed. | The strobe that samples Vod is a pulse source in the deck, aligned with the counter in the testbench's Verilog, so Icarus drives only the trim and gain pins and the status. No reversal since. |
| F1 | docent_cal's flow stopped at its first OpenROAD step: "STA-0171 ... 1_2_yosys.v line 26, syntax error". | flow/run.sh, synthesis to floorplan | Yosys 0.69 writes `input signed [13:0] adc_data` in the gate netlist, and the Verilog reader of the installed OpenROAD does not accept `signed`. | flow/run.sh stops the flow after synthesis, drops `signed` from the netlist's declarations (it means nothing in a gate netlist) and runs on to the end. |
| M1 | The first planted rarray fault (unit 32 of Rf deleted, unit 31 run to rfv) gave -42.8 dB at x32 with the outputs at VDD, not a gain error of 0.28 dB. | ac bench on a patched copy, tt | Node f31 kept only its estimated wire-load capacitor (circuit/wires_top.spice), so the operating point was singular, gmin stepping failed and ngspice went on from a false point. | The fault changes one net name instead (the last unit starts at f30), which leaves every node a DC path: -0.29 dB at every code. |
| M2 | Under that fault the model's gain stayed at 30.08 dB although the fit gave Rf = 620.0 k. | model bench on a patched copy, tt | The model had no rf parameter (it used 32 runit), and ngspice only warns about an unknown .model parameter and drops it. | rf is a parameter of the model, and the model's decks fail on "unrecognized parameter": 29.81 dB, as the transistors give. |
| E1a | Reading the trim curve as dc sweeps of two code nodes (all 64 trim codes at x32, then the gain codes at the trimmed word, each point started from the last) was slower than the sixteen operating points it replaced: after 5 min 19 s of wall time (3 min 40 s of CPU each) neither of two seeds had finished, where the old method took 2 min 17 s for both (about 208 s of CPU a seed, 16 dynamic gmin steppings in each log). | `signoff sim signoff/docent_gain.toml trim --corner tt --samples 2 -j 2`, extracted core, 2026-12-24 | Not analysed. A sweep point reached through a code change that flips several bits may fail the plain Newton step and fall back to gmin stepping, and 64 points are far more than the 16 that the search needs. | Not kept: the bench still solves each point from nothing. Next to try: an operating point started from the last solution for only the codes that the search asks for. |
| E2a | cf_inv's local loop holds two integrators (X on a cf_ab copy's drain with 2 pF, and GP), patched with 43 pF through 74 k at GP. | loops bench, extracted core, tt, x32: pm_fip 50.6 deg at 431 kHz | X of cf_inv has no resistive path, so below Rz's zero the loop rolls off at 40 dB a decade. | Tried: X of cf_inv terminated to VB by a res_high_po, xcz2 and xrz2 removed, the 2 pF at X kept in cf_ab only. With 150 k (l=161), pm_fip 52.3 deg at 1.21 MHz. With 75 k (l=81), pm_fip 89.2 deg at 831 kHz and pm_min_deg 66.5 (cdn6's reference), tt, x32, input CM 0.9 V, extracted; norton SIGNOFF PASS, core_loop_gain 47.3 dB worst (ss_hot), 0.49 mm2. Not taken in: with it the stab bench (`signoff sim signoff/docent_gain.toml stab --corner tt`, x32) read the common-mode return ratio at VC as -5.5e4 - 9.5e4 j at 10 Hz (arg -119.8 deg), which the reader refuses, so pm_common_mode had no value; the cause was not looked for. The 75 k termination also adds about 13 nV/rtHz input-referred in quadrature (by hand, not simulated). The change is not in the design. |
| T1 | The thd bench takes about 2 minutes of CPU a corner (over 10 CPU-minutes in all), the longest of the plain decks that print one figure. | `signoff sim signoff/docent_gain.toml thd --corner tt` and `--corner ss_hot`, extracted core, 2026-12-24: 117 s of CPU at each with the sparse solver | The 12 ms transient of the whole amplifier at a 1 us step cap is 12,008 time points (the cap sets the count; the error control adds 8), each a few Newton iterations on the extraction, about 8 to 10 ms a point; the operating point is a few seconds of it. | KLU and a 2 us step cap (about 1/500 of the period; docent.thd asks for 1/200 or finer): 43 s at tt and 38 s at ss_hot, thd_db -92.835 dB against -92.837 dB at tt and -91.735 dB against -91.741 dB at ss_hot. KLU alone gave 96 s and 86 s with thd_db within 0.001 dB. The 4 ms of settling and the eight periods stay. |
| T2 | The model bench takes about 2 minutes of CPU a corner, and ran two ngspice at once (CPU above its wall time). | `signoff sim signoff/docent_gain.toml model --corner tt`, extracted core, 2026-12-24: 133 s of CPU, 97 s of it in the thd deck | Its thd deck is the thd bench's 12 ms transient (T1); the core deck took 14 s, cdn6's 64 operating points 12 s, the gain of the transistors 8 s, the rest under 1 s each (each deck's time is on the bench's stderr). | The decks run one after another, with KLU except cdn6's, and the thd deck takes T1's 2 us step cap: 60 s at tt (thd 37 s, core 9 s, cdn6 10 s, gain 3 s), gain_match_db 0.01366 dB as before, thd_circuit_db -92.835 dB against -92.837 dB, c3 0.0046645 against 0.0046633; KLU alone gave 124 s with every figure unchanged. |
| G3 | The power-up transient stalled while VDD was below about 0.35 V: at ss_hot, code 5, on the extraction the first 1 us took 228 s and 27157 Newton iterations, and the whole 300 us run did not finish in 18 minutes. | startup bench, ss_hot, code 5, extracted core; the same deck on norton's schematic cut to its first 3 us | cdn6's eight diode-connected units on VG, each eight W=1 L=20 devices in series, whose inner nodes float at nA or less until the copy turns on. First 3 us on the schematic, transient iterations: 45388 as drawn; 102 with only the VG units two devices high; 20744 with only the level-1 units two high; 20549 with the inner nodes of the VG stacks tied; 9550 with VG held at VSS while VDD < 0.45 V; 5690 with abstol=1e-10 vntol=1e-5 on the tran; 51571 with VG on three units of three and 79641 on four units of four (each set at the level-1 W/L). Equal W/L does not make a short stack a copy of the eight-high unit: a two-high diode set fed 0.42 uA gives 4.6 % (ff_cold) to 6.9 % (ss_hot) less current through the level-1 units than an eight-high set. | VG takes the copy through two units of two W=1 L=19.9 devices; the mirror gives 8 of 23 units to VG (15 to X, one fewer than before), and L=19.9 centres the ratio. The level-1 units are unchanged. cdn6 bench (`signoff sim signoff/docent_gain.toml cdn6 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`, 2026-12-24), I_T against the eight-high diodes: +0.07 % tt, +1.18 % ss_cold, -1.22 % ss_hot, +1.31 % ff_cold, -1.16 % ff_hot; dnl_max_lsb 0.0226 at tt as before. The startup bench at ss_hot, code 5, on the extraction: settle_us 74.73, startup_live 1, 320 s of CPU. Not mended: on the extraction the first 1 us still takes about 100,000 of the run's 105,551 transient iterations (2668 accepted points, 211 s of analysis in a lone ngspice). The same run took 5,327 iterations (17 s) without the 200 coupling capacitors under 0.1 fF on the inner nodes of the serpentine resistors, 11,125 (29 s) without the two shorted dummies (an nfet_01v8_lvt W=10 L=4 and a pfet_01v8_lvt W=4 L=8) to which Magic gives a tap ring's junction, 140 and 113 um2 (with normal junctions instead they run as drawn), and 10,886 (35 s) with method=gear; settle_us stayed within 0.06 us in each. |
| G1 | The trim bench's libngspice ran two OpenMP threads (240 s of CPU for 131 s of wall time on one seed), and iq and model started ngspice without a thread setting. | trim bench, tt, one seed, extracted core (design review G1) | The configuration's `set num_threads=1` is written to a .spiceinit that reaches only the decks that signoff runs itself; a command bench starts in the project's root. The model bench also ran two decks at once. | Every command bench sends `set num_threads=1` before it loads a deck, and the model bench runs its decks one after another. CPU over wall time 0.77 to 1.00 for trim, iq, model and cal_sim (`signoff sim ... --corner tt`, 2026-12-24). |
| G2 | Every operating point was solved from nothing by dynamic gmin stepping (2457 Newton iterations at tt on the extraction), fifteen times in each loops run and four times in each stab run. | loops bench, tt, x32: 76.3 s of CPU; stab bench, tt, x32: 18.6 s | ngspice starts each analysis's op from the devices' initial voltages. | loops and stab solve one op, write it with wrnodev and load a copy of the deck with it as .nodeset lines (docent/warm.py), so every ac starts 7 iterations from its answer, under KLU: loops 17.8 s, stab 10.3 s, every margin equal to the printed digit at tt (x1, x32), ss_cold and ff_hot (x32). Tried first, and kept alongside: KLU alone halves each ac sweep. |
| G4 | The trim bench simulated 16 operating points a seed, three of them repeats of (T, G) = (32, 5) and two of the trimmed code. | trim bench, tt, seeds 1 and 2: 63 and 56 s of CPU | Each figure read its own codes. | One cache of readings per (T, G) shared by offset_pre, the search, offset_post, span and the offsets at codes 0..4, and KLU for the operating points: 13 ops and 30 s a seed, every figure equal (offset_post at seed 1: 1.9212 against 1.9211 mV). The search itself is the start-up logic's, unchanged. |
| G3b | After the diode units were shortened (G3) the extracted power-up still spent about 100,000 Newton iterations in its first microsecond at ss_hot (243 s of CPU for code 5). | startup bench, ss_hot, code 5, extracted core, sparse solver | Not a property of one device: removing any of several small groups of elements (the 58 shorted dummies, or the 200 coupling capacitors under 0.1 fF on the serpentine resistors' inner nodes) cured it, while scaling every capacitor by 1.001 did not. It behaves as pivot order and round-off in the sparse solver near VDD = 0. | The startup bench runs on KLU. Every corner and both codes: settle_us within 0.14 us of the sparse solver's (largest at ff_hot, x1: 50.813 against 50.956 us), startup_live 1 in all ten runs, 231 s of CPU for the ten against 694 s, 30 s at ss_hot, x32 (`signoff sim signoff/docent_gain.toml startup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at code=0,5`, 2026-12-24). supply and iq were already on KLU. |
| G7 | stab and loops could not run on norton's schematic: they probe the extraction's flat names, so under `--schematic` their capacitors and sources landed on new floating nodes (loops stopped on "timestep too small"). | `signoff sim ... stab --schematic` and `loops --schematic`, tt | The probes named nets as the extraction flattens them (xdut.xcore.xcm_cms). | The probes sit in bench/stab_probes.spice and bench/loops_probes.spice with the schematic's names (xdut.xcore.xcm.cms); docent/warm.py resolves each against the op's nodes, so the same file reaches either view, and a name found in neither fails the run. At tt the schematic's margins are within 1.2 deg of the extraction's except pm_fip and pm_fin (3.3 to 3.5 deg), pm_fap at x1 (2.8) and pm_cm (2.8): the schematic has no wiring capacitance for norton. Open (signoff/pending g7_schematic_margins). |
| T3 | The trim bench is still the largest share of the sign-off: 1945 s of CPU for its 50 seeds (53 s the longest seed), about half of all the benches' CPU. | `.ci/run` of e9bd5c3, time table | Each seed solves 13 operating points of the whole amplifier on the extraction (trim_ops = 13 in all 50 runs), each by dynamic gmin stepping from nothing (about 2 to 3 s under KLU); a .nodeset from an op at other codes does not help. | Kept: the 50 seeds and the start-up logic's search are the specification's. Not tried: reading the codes as steps of one transient (about 2.3 s of CPU a read by the design review's estimate, no faster than an op under KLU). |
| E4 | supply and iq powered up with VDD alone (VCM, the inputs, IBIAS and the logic pins at full level from t = 0) and read the supply current without comparing the final state with the live operating point, so a dead or latched start would have passed as quiescent current. | design review E4; supply bench, every corner | Only the startup bench ramped the surroundings and held its finals against the op, in its own control lines. | One power-up include (bench/powerup.spice) for startup, supply and iq: the surroundings rise with VDD, a second case holds the inputs at 0 V until 150 us, and each case's finals are held against the live op; supply prints no idd_ua from a state that is not live, and iq also refuses a transient-op fallback. idd_ua unchanged to the printed digit at tt (36.851 uA), ss_hot (36.832) and ff_cold (37.146); supply_live 1 (`signoff sim signoff/docent_gain.toml supply --corner tt`, and ss_hot, ff_cold, 2026-12-24). The late case settles at every code and corner run (at most 7.6 us after the inputs reach the common mode, ff_cold, x32) and draws up to 126 uA while the inputs sit at 0 V. Not kept: a 1 us step cap on the late case (late_settle_us within 0.012 us, no clear saving of CPU on the shared machine: 18.1 and 26.4 s against 21.8 and 25.2 s at tt and ss_hot, x32). |
| E7 | thd_x32 runs without mismatch, where the differential output has no even order. | design review E7 | The row has no samples, so signoff gives the thd bench the typical models with MC_MM_SWITCH=0. | `make thd-seeds` runs the thd bench on signoff's mismatch samples 1 to 5 at tt (the kit's tt_mm models, one seed each) and prints thd_db per seed and the worst: -96.05, -92.01, -90.78, -93.90 and -98.69 dB, worst -90.78 dB, against -92.84 dB without mismatch (`signoff sim signoff/docent_gain.toml thd --corner tt --samples 5`, extracted core, 2026-12-24). |
| E6a | The stretch row noise_x32_typical was missed: 87.7 nV/rtHz at tt against 60. | `signoff sim signoff/docent_gain.toml noise --corner tt --schematic`, 2026-12-24 | Shares of the output noise: cf_ab's error pairs 29 %, the I_ab sinks at GN 16 %, cf_out's D sinks 13 %, its output-leg sources 12 % (91 % flicker), R1 9 %. | Attempt 1 (adf2db5): 200 k of res_high_po in the sources of the I_ab sources and sinks (cf_core, out_ab), of cf_out's D sinks and output-leg sources, widths raised to keep the currents, and the error pair's tail at W=4 L=16: 67.4 nV/rtHz at tt, 79.6 at ff_hot. Kept in part (E6b to E6d). |
| E6b | Attempt 2 (05a366c, eleven W=4 L=16 tail units to hold the pair's gm at ff_cold) reached 65.4 nV/rtHz at tt but took 2.2 deg from the local loops at ff_hot (pm_fip at x1 49.5 against 51.7) and 2.5 deg at ss_hot. | `signoff sim signoff/docent_gain.toml loops --corner ss_hot,ff_hot --schematic`, 2026-12-25 | A poly-degenerated sink is PTAT against the plain NB diode: I_ab rose 19 % at ff_hot, which moved the floating pair's split and the push-pull standby. | Attempt 3 (96361c9): each I_ab sink of cf_core is three devices in series on NB (the lower two in triode), its sources plain again; the largest loss against the schematic before E6 is then 0.9 deg (ff_cold, x32). |
| E6c | The stab bench could not read the differential loop at ss_cold: arg T was -32.7 deg at its first point, 10 Hz. | `signoff sim signoff/docent_gain.toml stab --corner ss_cold --schematic` at 96361c9, 2026-12-25 | The degenerated I_ab sources of out_ab raised HZ's resistance: the loop's DC gain rose 12 dB and its dominant pole fell to 16 Hz. | out_ab's sources plain again (50d852e): the pole is at 40 Hz and pm_dm 67.4 deg there; noise +0.2 nV/rtHz. |
| E6d | Start-up at ss_hot took 108.3 us against 100 (69.8 before E6). | startup bench at e879d99 with its probe renamed to the schematic's xdut.xcore.xtrim.x, `--schematic --at code=5`, 2026-12-25 | IBIAS alone charges NB at power-on, and the gate area on NB had grown from 2,360 to 14,100 um2 (tail units at L=16, W=24 L=16 sinks, stacks of W=12 L=16): NB reached 0.62 V at 40 us instead of 12 us. | acdedb4: tail back to W=1 L=4 (17 units, 4.2 uA), cf_out's and out_ab's sinks W=12 L=8, cf_core's stacks W=9 L=12, 4,970 um2 on NB: 87.0 us at ss_hot; noise 68.9 nV/rtHz at tt. |
| E6e | After three attempts the stretch is still missed: 68.9 nV/rtHz at tt against 60. | `signoff sim signoff/docent_gain.toml noise --corner tt --schematic` at acdedb4, 2026-12-25 | cf_ab's error pairs alone (mostly channel thermal noise at gm 52 uS, four devices at 21 to 23 nV/rtHz) and R1 make 54 nV/rtHz. A tail 35 % larger with the pair at twice its W reached 58 nV/rtHz, but the larger tail alone took 5 deg from cf_ab's local loop at x1 (pm_fap 49.3 against 54.4 at tt) and with the wider pair 6 deg, because the higher gm moves the crossover toward the pole of GP through Rz. | Not kept: the pair's gm can only grow together with the damping network (Rz, Cz) of cf_core. Stands in signoff/pending. |
| E6f | On norton's extraction the noise bench named its largest contributors by number (xdut.xcore.x501), so the listing of every CI run said nothing. | noise bench, tt, extracted core | The extraction numbers devices; it keeps only the net names. | 717c8ab: bench/noise_post.py names each extracted finger, stack and resistor segment after the schematic device with the same kind, gate, body and nets (docent/noise.py). On the extraction drawn before E6 (tt) every device but the 90 dummies found its schematic name; the named contributors sum to 87.66 nV/rtHz against the bench's 87.70, the rest being the fixture's 200 ohm, which are no kit devices. |
| E6g | norton's LVS failed after the E6 circuits: the layout held 132 nfet_01v8 and 42 res_high_po against 164 and 74 in the schematic. | `signoff extract signoff/norton.toml norton`, 2026-12-25 | The layout scripts still drew cf_core's I_ab sinks as single devices, and none of the source resistors of cf_out and out_ab. | cf_core's sinks are two stacks of three on one diffusion, the degenerated sinks and sources are drawn in pairs that share a drain, and their resistors (four bars each) sit in one array beside each block's bands, fed below them. The floorplan was packed at the same time (bias beside cmfb, out_ab beyond cf_out): SIGNOFF PASS, 0.633 mm2 against 0.717 before. |
| E6h | The planted fault out_ab_mb_substrate failed to apply ("1 out of 1 hunk FAILED"), so the run failed at faults. | `signoff run signoff/norton.toml`, 2026-12-25 | The patch's context was out_ab's old sink row. | The patch was made again on the new rows. It still fails LVS, as it must. |
| E2b | The termination of failures note E2a (75 k from cf_inv's X to VB, the GP network and cf_inv's 2 pF at X removed), retried with the present stability bench (common-mode sweep from 10 mHz with a 1 MF hold, right-half-plane guard): the common-mode return ratio at VC is negative at DC, -2.03e5 at x1 and -1.99e5 at x32 at 0.01 Hz, so no margin is read. The local loops read pm_fip 90.8 deg (x1) and 93.5 deg (x32). | `signoff sim signoff/docent_gain.toml stab loops --corner tt --schematic`, 2026-12-25 | A DC path at X takes a share of the crossing current, so D no longer gets exactly I_P - I_N, and with the CMFB held the output common mode has a right-half-plane pole (design review G6). | Not kept: X of cf_inv keeps no DC path (E2d). |
| E2c | Other structures for cf_inv's loop, at x32 on norton's schematic. Miller compensation from X to GP through 75 k with 2 to 8 pF: -49 to -87 deg near 1.4 to 2.9 MHz. 75 k and 12 pF from X, open at DC, without the GP network: 5 deg at 2 MHz. 75 k and 8 pF from X with 4 pF through 65 k at GP: 66 to 73 deg at input CM 0.90 V, but 40.6 (ss_cold) and 44.7 deg (tt) at 0.85 V and 41.5 to 47.5 deg at 0.95 V. | loops bench, schematic, tt, ss_cold and ff_hot, 2026-12-25 | Miller needs the push-pull's gm above the error pair's, and here it is about a third of it. Without a zero at GP, GP alone integrates and the loop crosses on the floating pair's pole. With 2.5 uA of input common mode the crossing path's push-pull carries about three times its idle current, its gm doubles and the crossing moves to 2 to 2.7 MHz. | Not kept. A smaller resistor at X with a larger capacitor keeps that crossing lower (E2d). |
| E2d | cf_inv's local loop held two integrators, X on a copy's drain and GP, patched with 43 pF through 74 k at GP in each cf_inv, 8 pF GP-GN and 8 pF Cz in every core (design review E2). | loops bench, extracted core, ss_low_rc, x32: 42.5 deg (failures note X1) | X has no resistive path, so below the zero at GP the loop fell at 40 dB a decade. | X of cf_inv is damped to VSS by 46 k and 12 pF, open at DC, and GP by cf_inv's own 65 k and 4 pF; the 43 pF network is gone. The loop holds one integrator (GP) from about 290 kHz to past the crossing, and X alone at DC. cf_ab is damped the same way (E2e). Extracted core, 2026-12-25, loops bench with input CM 0.95, 0.90 and 0.85 V (`signoff sim signoff/docent_gain.toml loops stab ac startup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` and `signoff sim bench/crossings.toml loops stab startup` at the six crossings): pm_fip 60.3 deg or more at the corners and 54.0 deg at ss_low_rc, x1; stab pm_dm 62.2 and pm_cm 57.3 deg or more at the corners, 61.2 and 49.7 deg at ss_low_rc (49.5 there before the change). MIM of the local damping 43,772 um2 against 79,574 (55 %, half was aimed at). Startup settle_us 25.8 to 36.8 us at tt, ss_hot and the ff corners, 56.9 us at ss_cold, x1 (66.8 us there before the change, same bench and day), and 53.3 us at ff_high_rc. At tt, noise 87.7 nV/rtHz as before, THD -92.9 dB, PSRR 69.4 dB. norton is 0.438 mm2 (SIGNOFF PASS), with cmfb's degeneration redrawn in chains of eight bars, since cmfb's 342 um height had set norton's. |
| E2e | cf_ab's local loop at x1 had 47.7 (ff_cold, input CM 0.85 V) to 54.4 deg at the five corners and 48.7 deg at ss_low_rc, under the 55 deg aimed at (the locked limit is 45). | loops bench, extracted core, code 0, 2026-12-25 (cf_ab as before, with cf_inv of E2d) | At x1 the virtual ground sits on about 320 k (20 k at x32), so the loop gain is sixteen times that at x32: X's pole and GP's both lay below the crossing near 0.5 MHz. A larger Cz slows the loop at x32, whose virtual ground the differential loop needs fast: Cz 12.8 pF gave 62.8 deg at x1 but took pm_dm at x32 from 57.2 to 52.3 deg (schematic, tt). | X of cf_ab damped to VSS by 150 k and 8 pF, open at DC, in place of its 2 pF, and Cz 4 pF: the shunt cuts the loop gain at x1 alone. Extracted core, same runs as E2d: pm_fap 56.7 deg or more at the corners (ff_cold, x1) and 56.7 deg at the crossings; pm_dm rose to 62.2 deg or more, bandwidth at x32 46.5 kHz or more (40.4 before, ss_hot). |
| E3a | At input CM 0.85 V the loops bench could not read cf_inv's loop at four corners (failures note L13). | loops bench, ff_hot, x32, schematic, 2026-12-25: arg T rises to 253.8 deg at 1 MHz | With XP held and D free the circuit is unstable near 2 kHz through cf_out, out_ab's input and PB, a mode outside cf_inv's loop. | The bench holds D, cf_out's low-impedance input, with 1 F while it reads the follower cores: the margins at 0.90 V moved by 0.03 deg (tt and ff_hot, x32, schematic), and every corner and crossing now reads at 0.85 V. |
| E3b | With the common modes inside the loops bench, every ac of the second case aborted ("KLU mode cannot create a new element"). | loops bench, tt, schematic, 2026-12-25 | The second case's op was solved in the warm copy, so its nodesets named the probes' copies (pfap and the rest), nodes that only a source holds. | docent/warm.py leaves out the nodesets of nodes that a probe's own source holds. |
| E2f | After the noise work (E6) the power-up settles in 67.8 us at ss_hot, x32 (28.5 us there before it, with E2's damping) and 51.9 us at tt, against the 50 us aimed at. | .ci/run of ed3ca99 (startup bench, extracted core); probes on norton's schematic at ss_hot, code 5 (`signoff sim signoff/docent_gain.toml startup --corner ss_hot --at code=5 --schematic` on copies of the tree with the bench's X probe renamed to the schematic's xdut.xcore.xtrim.x), 2026-12-25 | On the extraction at ss_hot, code 5, the output common mode is 0.866 V at 40 us and creeps to 0.9 V with a time constant near the CMFB's rb cc (20 us), while its lg node and cf_ab's GP settle last (65 and 75 us). The schematic probes: as built 55.6 us; cf_out's output-leg sources plain again (W=1 L=4) 56.9 us; the CMFB's load units matched to those sources (W=6 L=4 with 200 k) 64.0 us; cf_core's I_ab sinks single W=4 L=16 again 40.2 us; cf_out's D sinks plain W=4 L=16 again 24.3 us, but noise at tt 74.6 against 68.9 nV/rtHz; the D sinks as three-high stacks of W=9 L=12 71.4 us (noise 69.5). So the degenerated D sinks and the gate area on NB both set the tail; the mechanism was not found. | Not kept: the aim stays in signoff/pending (e2_aims). Next to try: a start-up current that charges NB, or D sinks whose current tracks the CMFB's tail over temperature. |
| M3 | With the fine section the model missed the transistors by 0.109 dB at x32, F = 5, ss_hot (0.067 dB at tt), against 0.012 dB at F = 0; its bandwidth at F = 5 was 21.2 kHz against 23.2 kHz. | model bench, `signoff sim signoff/docent_gain.toml model --corner ss_hot` and `--corner tt`, merged circuit (h-fm after ef2202f), 2026-12-25 | The model scaled the loop gain with beta alone, as if the core were an ideal transresistance behind 10 ohm. The core bench closed by 57 units of Rf gives 0.80 of the 32-unit return ratio at 10 Hz and 0.575 from 1 to 30 kHz, where beta gives 0.562: the output stage has about 1.4 Mohm at DC and 30 kohm above the dominant pole, and Rf loads both. | The model bench reads the core's return ratio at 32 and 57 units in one deck and fits ro and ro_dc with zt, fp1 and fp2; the model moves the DC transresistance and the dominant pole with the load (doc/model.md). gain_match_f5_db 0.0037 dB at tt and 0.0065 dB at ss_hot (0.0054 to 0.0095 dB at the five corners), gain_match_db 0.0102 to 0.0250 dB (`signoff sim signoff/docent_gain.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`, 2026-12-25). |
| CAL3 | The reset test read cal_fine at 5 while busy, on the first clock of each search, and at 0 where it expected the fine code during a reset. | tests/test_cal_reset.py, Icarus, 2026-12-25 | cal_fine is registered from busy like trim and cal_gain, so it falls one clock after busy rises, and reset clears it. The test assumed the same clock and ignored reset. | The check starts at busy's second clock and expects 0 in reset. The logic is unchanged, because no reading is taken before hold_ack has passed two flip-flops and a settling wait. |
| CAL4 | cal_sim's first fine_before case (ioff -25 nA, voff 0.5 mV) could not tell a search at fine code 5 from one at 0: a copy of docent_cal whose cal_fine followed fine while busy stored the same words and failed only on the cal_fine check (failures = 2). | `signoff sim signoff/docent_gain.toml cal_sim --corner tt --schematic` on the copy, 2026-12-25 | The model's offset grows with Rf almost whole, so the best code at x32 is the same at both fine codes unless the residual sits near a tie and part of Vod does not grow with Rf. | fine_before with ioff -2.5 nA and voff 2 mV (best code 24 at fine code 0, 25 at fine code 5): the copy gave failures = 3, among them word 25 at x32 missing 24 by 1.245 mV. |
| F2 | With the fine-step section, the bandwidth at x32, F = 5 fell to 16.6 kHz at the crossing ff_high_rc (23.1 kHz at ss_hot, 31.2 kHz at tt), under the 20 kHz aimed at for every one of the 36 codes (design review F2). | fine bench, extracted core, code 5: `signoff sim bench/crossings.toml fine --corner ff_high_rc --at code=5` and `signoff sim signoff/docent_gain.toml fine --corner ss_hot,tt --at code=5`, 2026-12-25 | Rf grows from 32 to 57 units at F = 5, so the dominant time constant Rf Cc grows 1.78 times, and the closed-loop extension that the lower margin gives at F = 0 is lost with the smaller feedback factor. | out_ab's Cc from 10 to 7.5 pF (MIM 61.2 um square), Rz kept, and no part of Cc switched with F. Fine bench at every corner and crossing, every code (`signoff sim signoff/docent_gain.toml fine` and `signoff sim bench/crossings.toml fine --corner ...` at the six crossings, 2026-12-25): bandwidth at F = 5 from 23.4 kHz (ff_high_rc, x32) and 30.4 kHz at the corners (ss_hot, x1); pm_dm at x32, F = 0 59.3 deg at tt and 55.8 deg at ss_low_rc. |
| G8 | `make test` took 1234 s of wall time on 8 cores, over the 20 minutes, once the fine section was in. | `.ci/run` on a clean clone of c29dfab, 2026-12-25 (docent_gain's signoff run 1155 s, faults 278 s of it) | The fine bench adds 30 runs (726 s of CPU), and the planted fault rarray_fine_tap_swapped reran the locked row gain_error_fine at every corner, 30 runs more (512 s). | The fault is judged by the project's own row gain_error_fine_typical (the same figure at tt, codes 0..5), as the lock's gain_error_typical serves the coarse faults, while gain_error_fine still holds every corner: 6 runs and 101 s of CPU. `.ci/run` of 0d5d41b: make test 1150 s, faults 113 s. |
| M4 | The committed model cards belonged to the circuit before out_ab's Cc went from 10 to 7.5 pF: at x32, F = 5 they missed the transistors by 0.23 dB (tt) to 0.41 dB (ss_hot), and their bandwidth at x32 was 0.64 to 0.68 of the transistors' at every corner and both fine codes. | the cards of ca837cd simulated against the transistor curves of `signoff sim signoff/docent_gain.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` at 30813a3, 2026-12-25 | `make model-cards` ran 27 minutes before Cc was changed (8ae0d7d), and nothing ran the committed cards against the circuit: CI fits a card of its own in every run and judges that one alone (model_gain_match). | The cards written again from that run (0.012 dB or less at F = 0, 0.008 dB or less at F = 5, bandwidth 0.82 to 0.96 of the transistors'), and the trim curve and ECG record run again on them (doc/model_records.md). The model bench now simulates the committed card of its corner too, and the project's row model_cards_match holds it to 0.1 dB at every corner: with the stale cards put back, the bench at ss_hot prints card_match_db 0.40981 and the row is missed (`signoff sim signoff/docent_gain.toml model --corner ss_hot` on a copy of the tree, 2026-12-25). |
| G9 | `make test` took 1336 s of wall time on 8 cores and 9280 s of CPU (154.7 CPU-minutes), over the 20 minutes and the 150 CPU-minutes. | `.ci/run` on a clean clone of 04bc462 with an empty HOME, 2026-12-25 (green; both configurations SIGNOFF PASS); again on 207868b (documents and this list only changed): 1280 s of wall time and 8944 s of CPU, green; on bce2e3b (the model bench's two gain decks made one, every figure unchanged at tt), cloned beside the shared folder so that the lock was compared: 1496 s and 10505 s, green, with trim alone at 4153 s of CPU against 3273 s two runs before on the same trim bench | Not the change of that commit: the model bench's new deck took under 0.1 s of CPU a corner. The same benches took 7529 s of CPU in `.ci/run` of 81e5db2 on an earlier machine. On this one, every bench took more CPU than in that commit's table (loops 1200 s against 642, thd 460 against 326, iq 486 against 345, trim 3273 against 3160), and the loops bench of 0d5d41b, run alone at tt, code 0, took 128 s of CPU here (`signoff sim signoff/docent_gain.toml loops --corner tt --at code=0` on a clone of 0d5d41b, and 127 s on 04bc462). A deck of the loops run cut to one op and three ac sweeps took 12.5 to 12.8 s of CPU in three runs with signoff's .spiceinit, while two runs of it with one same line of that file in place differed by up to 5 s (15.3 and 20.1 s with none). In two profiles of the whole loops run (without and with signoff's .spiceinit), its 50 ac sweeps took 54 and 114 s, its four operating points 12 and 18 s, and its four loads of the warm copy 45 and 10 s. | Not mended; it stands in signoff/pending (g9_time_budget). Trim (14 operating points a seed, each from nothing, 3 to 5.5 s under KLU) and loops hold half of the CPU, and neither can drop a seed, a code or a point of a sweep. |
