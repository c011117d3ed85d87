# docent-gain: block interfaces

The plan (the architecture document of the specification's owner, section "Blocks") fixes each
block's ports; this page fixes what the plan leaves open: the bias nets, the resistor unit, the
trim sign and the names that benches probe.

## Supplies and levels
VDD 1.7 to 1.98 V, VSS 0 V. VCM is an ideal 0.9 V source at the pins: gate load only.
Logic inputs (G2..G0, F2..F0, T5..T0) are at 0 or VDD.

## Bias nets (made in `bias`, read by the other blocks)
| net | what it is | unit device that it biases |
|---|---|---|
| NB | gate of the NMOS current sinks | sky130_fd_pr__nfet_01v8 W=1u L=4u, source and body at VSS: sinks 0.25 uA (the bias block's diode is four such units, one instance each, carrying IBIAS = 1 uA) |
| PB | gate of the PMOS current sources | sky130_fd_pr__pfet_01v8 W=1u L=4u, source and body at VDD: sources 0.25 uA |

| ABN | gate of the floating NMOS of every class AB pair (Monticelli): two NMOS diodes (W=8 L=8, W=2 L=2) at 0.25 uA | the push-pull NMOS W=8 L=8 and the floating NMOS W=2 L=2 of cf_core; out_ab scales it |
| ABP | gate of the floating LVT PMOS: VDD less two LVT PMOS diodes (W=8 L=8, W=2 L=2) at 0.25 uA | likewise for the PMOS side |

A block that needs another current makes it from NB or PB with its own mirrors, one
instance per unit (copies made with m share one mismatch draw; only common-mode tails use m).

## Current convention
The plan's signal path counts the current that leaves a follower's Z for the next node. The
circuits count as Elwan et al. do: the current into a terminal. A cf_ab copy takes from its Z
node what X takes from the input; so does cf_inv's. Along a crossing path the flow turns round
once, at the node between cf_ab's Z2 and cf_inv's X, and D gets I_P - I_N with no inverting
mirror (see cf_inv).

## Resistor unit
One unit = sky130_fd_pr__res_high_po w=1.41 l=85.635: 20.0 kOhm at tt, 27 C (325 ohm/sq body
plus heads). The first unit of each input string is l=84.765 (19.8 kOhm), so that the 200 ohm
source completes it. R1, Rf and the trim reference R_T are all made of this unit, one instance
each, so that gain and trim span follow resistor ratios.

## Fine-step section
The pins of the top as built:

| Pin | Kind | Meaning |
|---|---|---|
| G2..G0 | in | gain code, 0..5 = x1..x32; 6 and 7 give x32 |
| F2..F0 | in | fine code, 0..5 = +0..+5 dB; 6 and 7 give +5 dB |
| T5..T0 | in | trim code, 32 at mid-scale |

gain_dec decodes F into one-hot selects SF0..SF5 and their complements SF0B..SF5B, as it
decodes G into S0..S5. In rarray the Rf string's node after k units is `f<k>`, and the fine
taps sit at f32, f36, f40, f45, f51 and f57 (Rf = 32 to 57 units), each reaching VG through a
gate that copies the code-0 tap gate of the R1 string. The trim LSB scales with Rf(F), from
8.5 mV of Vod at F = 0 to 15.1 mV at F = 5.

## Trim sign
Bit Tk = 1 steers its share of I_T into A (= VGP), Tk = 0 into B (= VGN). Current into VGP
leaves through Rf from OUTN, so raising T raises Vod = V(OUTP) - V(OUTN). LSB 8.5 mV of Vod.
