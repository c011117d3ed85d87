# docent-gain datasheet

docent-gain is a fully differential programmable-gain amplifier for the ECG and EEG channel of a
wearable monitor chip on SKY130. It gives gains of 0 to 35 dB in 1 dB steps (x1 to x32 in 6 dB
steps, each with a fine step of +0 to +5 dB) and carries a 6-bit offset trim, and it sits between a chopped preamplifier (output common mode 0.9 V) and a SAR
ADC. The amplifier is a class AB CMOS Norton transresistance amplifier after Elwan, Soliman and
Ismail ("A CMOS Norton Amplifier-Based Digitally Controlled VGA for Low-Power Wireless
Applications", IEEE Trans. Circuits Syst. II, 2001). The Norton core (norton) is drawn in Magic,
and the resistor arrays and the gain decoder are delivered as schematics. docent_cal, a small
logic block beside the SAR ADC, searches the trim word of every gain code at start-up.

## Block diagram

```
 INP --200R--+-- R1(G) --+ VGP    norton                                  +--> OUTP
             |           |   cf_ab P --> cf_out P --> out_ab P (Cc) ------+
             |  Rf(F)    |   cf_inv P --/  ^ cmfb (VC)                    |
             +-----------)------------------------------------ from OUTN  |
                         |   cdn6: I_T split by T[5:0] into VGP and VGN   |
 INN --200R--+-- R1(G) --+ VGN   cf_ab N --> cf_out N --> out_ab N (Cc) --+--> OUTN
             +-- Rf(F) from OUTP
 G[2:0] --> gain_dec --> one tap of each R1 string (codes 5..7 give x32)
 F[2:0] --> gain_dec --> one tap of each Rf string (codes 5..7 give +5 dB)
 SAR ADC reading of Vod --> docent_cal --> T[5:0], G[2:0], F[2:0] (0 while it searches), hold_req
```

Each input current enters a virtual ground held at VCM by a class AB current follower (cf_ab),
whose translinear loop sets its standby current from IBIAS. The crossing paths through the
inverting followers (cf_inv) give each output stage the difference of the two input currents,
so the common mode cancels before the output stages and the CMFB acts only on the output
nodes. The gain is Rf(F)/R1(G). The R1 string sets the 6 dB steps, and the Rf string grows from
32 units to 36, 40, 45, 51 and 57 units for the fine codes, so the unit quantization leaves at
most 0.06 dB. The bandwidth hardly moves with G and falls with F, because Rf sets the loop's
time constant with out_ab's Cc.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.98 V |
| INP, INN | input | from the preamplifier, common mode 0.9 V (see Input common mode) |
| OUTP, OUTN | output | to the SAR ADC, common mode at VCM, up to 5 pF each |
| VCM | input | 0.9 V reference, gate load only |
| IBIAS | input | 1 uA into the amplifier, from a source at VDD |
| G2..G0 | input | gain code: 0..5 give x1..x32, 6 and 7 give x32 |
| F2..F0 | input | fine code: 0..5 give +0..+5 dB, 6 and 7 give +5 dB |
| T5..T0 | input | trim code, 32 at mid-scale; raising T raises Vod |

docent_cal's ports are listed in its reference page (doc/docent_cal.md), and the Verilog-A
model's parameters in doc/model.md.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.7 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| VCM | | 0.9 | | V |
| IBIAS | | 1 | | uA |
| Source resistance per input | | 200 | | ohm |
| Load per output | | 5 | | pF |
| Input common mode | 0.85 | 0.9 | 0.95 | V |
| docent_cal clock | | 10 | | MHz |

## Start-up calibration

After power-on the amplifier settles within 100 us (67.8 us at the slowest corner), also when
the preamplifier comes up late: with the inputs held at 0 V until 150 us after power-on the
amplifier draws up to about 126 uA (it sources the input resistors' current) and settles to the
same operating point within about 8 us once the inputs reach the common mode (startup bench). The chip
then pulses start on docent_cal, which raises hold_req. While hold_req is high the chip must
hold INP and INN at 0.9 V and settled, and it answers with hold_ack. docent_cal then drives each
gain code 0..5 on cal_gain in turn, searches the trim code whose Vod reading is nearest zero
(six successive-approximation steps on the sign of Vod and one rounding read), waits 37
conversions (56 us, seven time constants at the 20 kHz bandwidth floor) after each change, and
stores one word per gain code. The whole search takes 2.1 to 2.4 ms at 625 kS/s. While it
searches, docent_cal drives the fine code to 0 on cal_fine; from then on cal_fine passes the fine
code in use, T follows the word of the gain code in use, and codes 6 and 7 take the x32 word.
One word serves every fine code of its gain code: at x32, +5 dB the trimmed offset stays within
8.5 mV (half an LSB there plus 1 mV) on every seed (trim bench, below). If hold_ack does
not come within 2 ms, the search ends with fail, releases hold_req and leaves T at 32. If
hold_ack falls during the search, the search starts again from gain code 0.

## Input common mode

At x32 a difference between the input common mode and VCM drives a common-mode current of
about 2.5 uA per 50 mV into each virtual ground. Every follower leg carries this without cutting
off. With the input common mode at 0.85 V and 0.95 V the gain error at x32 stays at or below
0.032 dB, and the output offset moves by at most 0.0008 mV (tt, ss_cold and ff_hot, extracted
core, no mismatch; `signoff sim signoff/docent_gain.toml incm --corner tt,ss_cold,ff_hot` on
ed3ca99, 2026-12-25). Under mismatch an input common mode 50 mV from 0.9 V moves the x32
offset by more than 6 mV, because mismatch turns part of the common-mode input current into a
differential one, so the trimmed offset holds with the input common mode at 0.9 V, where the
search runs.

## Gain codes

The gain is 6.02 G + F dB, 0 to 35.1 dB, for G = 0..5 and F = 0..5. The table gives the worst
gain error of each of the 36 codes over the five corners, at 100 Hz, and the lowest bandwidth at
F = 5, the fine code with the largest Rf and so the lowest bandwidth. It is generated by
`python3 -m docent.gain_table build/signoff/docent_gain/spec` from the ac and fine benches of
`.ci/run` on a clean clone of commit 0d5d41b with an empty HOME, 2026-12-25. F = 2 is the worst fine code, because 40 units are 0.062 dB short of 2 dB.

| G \ F | +0 dB | +1 dB | +2 dB | +3 dB | +4 dB | +5 dB |
|---|---|---|---|---|---|---|
| 0 (x1) | 0.020 (ff_hot) | 0.012 (ff_cold) | 0.084 (ff_hot) | 0.062 (ff_hot) | 0.036 (ff_cold) | 0.011 (ff_hot) |
| 1 (x2) | 0.021 (ff_hot) | 0.012 (ss_cold) | 0.084 (ff_hot) | 0.062 (ff_hot) | 0.035 (ff_cold) | 0.011 (ff_hot) |
| 2 (x4) | 0.022 (ff_hot) | 0.012 (ss_cold) | 0.085 (ff_hot) | 0.063 (ff_hot) | 0.034 (ff_cold) | 0.012 (ff_hot) |
| 3 (x8) | 0.024 (ff_hot) | 0.013 (ss_cold) | 0.087 (ff_hot) | 0.065 (ff_hot) | 0.034 (tt) | 0.014 (ff_hot) |
| 4 (x16) | 0.028 (ff_hot) | 0.015 (ss_cold) | 0.091 (ff_hot) | 0.069 (ff_hot) | 0.035 (ss_hot) | 0.019 (ff_hot) |
| 5 (x32) | 0.036 (ff_hot) | 0.020 (ss_hot) | 0.100 (ff_hot) | 0.078 (ff_hot) | 0.041 (ss_hot) | 0.028 (ff_hot) |

| G | least bandwidth at +5 dB, kHz | where |
|---|---|---|
| 0 (x1) | 30.4 | ss_hot |
| 1 (x2) | 30.6 | ss_hot |
| 2 (x4) | 31.1 | ss_hot |
| 3 (x8) | 31.9 | ss_hot |
| 4 (x16) | 32.9 | ss_cold |
| 5 (x32) | 33.2 | ss_hot |

Corners read: ff_cold, ff_hot, ss_cold, ss_hot, tt.

At x32 the bandwidth falls with the fine code: 84.2, 74.9, 67.1, 59.0, 51.1 and 44.9 kHz at tt
and 63.0, 55.9, 50.0, 43.8, 37.9 and 33.2 kHz at ss_hot for F = 0..5 (`signoff sim
signoff/docent_gain.toml ac --corner tt,ss_hot --at code=5 --at fcode=0,1,2,3,4,5`, 2026-12-25).
At the six crossings of the range the lowest is 23.4 kHz (ff transistors with high passives,
x32, F = 5; `signoff sim bench/crossings.toml fine`, 2026-12-25).

## Results

Worst figures over the five corners of the specification (tt 1.8 V 27 C; ss 1.7 V at -20 and
85 C with high resistors and capacitors; ff 1.98 V at -20 and 85 C with low ones) and over 50
mismatch seeds at tt for the trim rows. "Extracted core" means norton's Magic extraction
(capacitance only) inside the schematic netlists of rarray and gain_dec. The noise rows run on that netlist too, although the specification names schematic .noise: the extraction adds only
capacitance, and the figure judged and given here is the extraction's. Run:
`signoff run signoff/docent_gain.toml` in `.ci/run` on a clean clone of commit 0d5d41b with an empty HOME, 2026-12-25 (SIGNOFF PASS), unless the row names another.

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| Gain error at 100 Hz, codes 0..5 | <= 0.25 dB | 0.036 dB | ff_hot, x32 | extracted core |
| Gain error at 100 Hz, fine codes 1..5 at every gain code | <= 0.25 dB | 0.100 dB | ff_hot, x32, F = 2 | extracted core |
| -3 dB bandwidth at x32 | >= 20 kHz | 63.0 kHz | ss_hot | extracted core |
| -3 dB bandwidth at x32, +5 dB (target) | >= 20 kHz | 33.2 kHz | ss_hot | extracted core (fine bench) |
| THD, 1 Vpp differential output, 1 kHz, x32 | <= -60 dB | -92.4 dB | ff_hot | extracted core |
| THD as above, with mismatch (five seeds) | <= -60 dB | -90.1 dB | tt, seed 3 | extracted core, Cc 10 pF (`make thd-seeds`, 64581c8) |
| THD as above, +5 dB | <= -60 dB | -100.9 dB | tt (-101.2 at ss_hot) | extracted core (`signoff sim ... thd --at fcode=5`, 2026-12-25) |
| Supply current, tt | <= 50 uA | 37.7 uA | tt | extracted core |
| Quiescent current over typical | 0.6 to 1.8 | 0.995 to 1.035 | every corner | extracted core |
| Input-referred noise, 1 kHz, x32 | <= 120 nV/rtHz | 80.3 nV/rtHz | ff_hot | extracted core |
| Output offset at x32 before trim | <= 240 mV | 60.5 mV | tt, seed 29 | extracted core |
| Trim span, smaller side | >= 240 mV | 258.8 mV | tt, seed 2 | extracted core |
| Output offset at x32 after the trim search | <= 6 mV | 4.14 mV | tt, seed 4, input common mode 0.9 V | extracted core |
| Output offset at x32, +5 dB, with the word searched at +0 dB (target) | <= 8.5 mV | 7.58 mV | tt, seed 20 | extracted core |
| Phase margin, differential loop | >= 45 deg | 56.1 deg | ff_hot, x32 | extracted core |
| Phase margin, common-mode loop | >= 45 deg | 52.6 deg | ff_hot, x32 | extracted core |
| Phase margin, local loops, input CM 0.85 to 0.95 V | >= 45 deg | 55.2 deg | ff_cold, x1 | extracted core |
| Phase margins at +5 dB (printed, no row): differential, common-mode, local | | 67.9, 51.9, 52.9 deg | | extracted core |
| Settling after power-on | <= 100 us | 64.0 us | ss_hot, x1 | extracted core |
| Core loop gain at 100 Hz, norton alone, x32 | >= 40 dB | 49.4 dB | ff_hot | extraction (`signoff run signoff/norton.toml`) |
| Model against transistors, gain at x32, 100 Hz to 10 kHz | <= 0.1 dB | 0.018 dB | ss_hot | model against extracted core |
| The same at +5 dB (target) | <= 0.1 dB | 0.008 dB | ss_cold | model against extracted core |
| docent_cal bench, failed checks | 0 | 0 | | model and RTL (cal_sim) |
| docent_cal setup slack, routed | >= 0 ns | 76.9 ns | slow (ss 100 C 1.60 V) | routed block (cal_flow) |
| docent_cal hold slack, routed | >= 0 ns | 0.086 ns | fast (ff -40 C 1.95 V) | routed block (cal_flow) |
| docent_cal routing DRC | 0 | 0 | | routed block (cal_flow) |
| PSRR at 1 kHz, x32 (stretch) | >= 60 dB | 68.0 dB | ss_cold | extracted core |
| Input-referred noise, 1 kHz, x32, tt (stretch) | <= 60 nV/rtHz | 68.8 nV/rtHz | tt | extracted core, missed |

The output common mode stays within 0.2 mV of VCM at every corner. At the crossings of the
range outside the five corners (`make crossings` on 64581c8, 2026-12-25) every row holds: the
local loops keep 54.2 deg or more and the power-up settles within 73.0 us.

## Curves

The curves are at tt, 1.8 V, 27 C on the extracted core, drawn by `make plots` (doc/plots.py,
2026-12-23), except the trim curve, which runs on the Verilog-A model at every corner. At x32 the
THD stays below -82 dB up to 2 Vpp of differential output.

![Differential gain against frequency at every gain code](plots/gain.png)

![THD at 1 kHz, x32, against the differential output amplitude](plots/thd.png)

![Input-referred noise density at x32](plots/noise.png)

![Outputs and supply current after power-on at x32](plots/startup.png)

![The 64-code trim curve at x32 on the Verilog-A model, every corner (make trimcurve)](plots/trim.png)

The model's trim curve has a step of 8.34 to 8.57 mV, a largest DNL of 0.029 LSB and a span
of 258.6 to 265.6 mV over the five corners (doc/model_records.md).

![norton's layout (layout/plot.py)](plots/layout.png)

![docent_cal routed on sky130hd (layout/plot.py)](plots/cal_layout.png)

## Device choices

| Choice | Where | Why | What shows it |
|---|---|---|---|
| Floating NMOS in its own p-well over deep n-well, source tied to body | the floating pair of every class AB loop (cf_core in cf_ab and cf_inv, out_ab, bias) | The translinear loop equates two gate-source voltages. With the body at VSS the floating device sees body effect, and the standby current moves with process and signal; the reference circuit was built in a plain n-well process and its standby current came out 14 % above prediction for this reason | quiescent current within 0.995 to 1.035 of typical at every corner; LVS fails when one such device is drawn in the substrate (planted fault out_ab_mb_substrate) |
| LVT devices where three gate-source voltages stack | the cf_core error pair and its load, the floating PMOS and the ABP diodes, cdn6's reference amplifier and mirror units, cf_out's common-gate device | At 1.7 V, ss, -20 C three standard-threshold V_GS and a saturated tail do not fit between the rails | every row met at ss_cold and ss_hot, 1.7 V |
| res_high_po for every resistor | R1, Rf, R_T, the CMFB sense, the damping resistors | The kit's xhigh_po loses its temperature coefficient in ngspice and can give false operating points | gain error at most 0.039 dB over corners and crossings, since gain and trim span are ratios of one unit |
| Two-high diode units on cdn6's VG, the level-1 units eight high | cdn6 | Diode-connected stacks of four or eight long devices left their inner nodes floating at nA while VDD rose, which stalled the power-up simulation; two devices in series do not, at the level-1 units' width, with the mirror's copy at 8 of 23 units to make up the short stack's extra current | I_T within 1.3 % of eight-high diodes at every corner; start-up at ss_hot, x32 in 30 s of CPU (doc/failures.md, G3 and G3b) |
| MOS current division for the trim | cdn6 | Switches are part of the division, so their resistance gives no error, as in the reference circuit | trim span 258.8 mV or more over 50 seeds; DNL 0.028 LSB or less at the crossings (make crossings on 64581c8, 2026-12-25) |

## Against the reference circuit

The reference circuit is the fully differential VGA of Elwan, Soliman and Ismail (2 um CMOS,
3.0 V, measured; Section VI and Tables I and II of their paper). docent-gain targets biopotential
signals rather than a wireless baseband, so it trades bandwidth for supply current.

| Figure | Reference circuit (measured) | docent-gain (worst corner, simulated) |
|---|---|---|
| Supply | 3.0 V | 1.7 to 1.98 V |
| Standby current | 884 uA (VGA) | 37.7 uA at tt |
| Gain control range and step | 30 dB, 1 dB | 35.1 dB, 1 dB |
| Gain error | 0.4 dB | 0.036 dB |
| Bandwidth | more than 4.1 MHz, 15 pF | 63.0 kHz at 30 dB, 33.2 kHz at 35 dB, 5 pF |
| Input-referred noise | 16.5 nV/rtHz at 18 dB, 71 at 0 dB | 80.3 nV/rtHz at 30 dB (1 kHz) |
| Offset trim | 6 bits, output offset below 4 mV | 6 bits, output offset at most 4.14 mV (x32, 50 seeds) |
| Area | 1.45 mm x 1.28 mm | 0.40 mm2 for the drawn core (norton.area_um2 397,990 um2, `.ci/run` on a clean clone of commit 0d5d41b with an empty HOME, 2026-12-25) |
