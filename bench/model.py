"""model: the Verilog-A model fitted at one corner and held against the transistors (row
model_gain_match).

The block benches run first, at the corner, through the header and the cells' netlist that
signoff hands over: the core (norton alone closed at x32 by resistor units, as bench/core.sp),
rarray (bench/rarray.sp), cdn6 (all 64 trim codes of the cdn6 block bench's circuit) and thd
(bench/thd.sp). docent.model_fit turns their figures into the model's parameters. The model is
compiled into the run's folder, and the gain at code 5 of the model and of the whole amplifier
(bench/fixture.spice) are compared from 100 Hz to 10 kHz, at fine code 0 (the row) and again at
fine code 5 in the same decks.

The committed card of the corner (model/cards, on which the long records run) is then simulated
in the same conditions at its own temperature and supply, and held against the same transistor
curves at both fine codes: card_match_db, the larger of the two, is the project's row
model_cards_match. A card written before a change of the circuit fails it.

Prints gain_match_db and gain_match_f5_db, the gains and bandwidths of both at each fine code,
card_match_db with the committed card's own figures, and every fitted parameter as
"name = number"; writes model_card.spice, the fitted .model line; exits non-zero when a
simulation or a fit fails, or when the committed card is missing, is of another corner or
cannot be simulated (after printing the fitted figures).
"""
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from docent import model_fit, model_records  # noqa: E402
from docent.deck import BENCH, bench_body, deck, header_text, need_env, record_cpu  # noqa: E402
from docent.errors import MeasureError  # noqa: E402
from docent.loop import tian_return_ratio  # noqa: E402
from docent.model_deck import CARD, compile_model, model_fixture, run  # noqa: E402
from docent.ngspice_io import read_measures, read_wrdata  # noqa: E402
from docent.spectrum import thd_db  # noqa: E402

THD_AMPLITUDE_V = 0.5
THD_SETTLE_S = 4e-3
EXTRA_UNITS = 25


def netlist_defines(netlist, cell):
    text = Path(netlist).read_text()
    return re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.IGNORECASE | re.MULTILINE) is not None


def block_body(name, netlist):
    """A block bench without the cells that the netlist already holds and without its own vdd."""
    out = []
    for line in bench_body(name).splitlines():
        words = line.split()
        if words and words[0].lower() == ".param" and re.match(r"vdd\s*=", " ".join(words[1:])):
            continue
        if words and words[0].lower() == ".include" and "/circuit/" in words[1]:
            cell = Path(words[1]).stem
            if netlist_defines(netlist, cell):
                continue
        out.append(line)
    return "\n".join(out) + "\n"


def control_split(body):
    """The circuit part of a deck body and its control block."""
    head, marker, tail = body.partition(".control")
    if not marker:
        raise MeasureError("bench body has no .control block")
    return head, marker + tail


def simulate(folder, name, text, model=False, klu=True):
    """One deck on one thread; KLU unless the block bench keeps the sparse solver (cdn6)."""
    if ".control\n" not in text:
        raise MeasureError(f"deck {name} has no .control block")
    option = ".option klu\n" if klu else ""
    return run(folder, name, text.replace(".control\n", f"{option}.control\nset num_threads=1\n", 1), model)


# block decks

def core_deck(header, netlist):
    """The core bench with a second Rf load: 25 more units a side (F = 5), shorted by rtap until
    the last two AC runs, so that the fit can tell how the load moves the transresistance."""
    circuit, control = control_split(block_body("core.sp", netlist))
    circuit += "irxp 0 VGP dc 0 ac 0\nirxn 0 VGN dc 0 ac 0\n"
    for side, vg in (("p", "VGP"), ("n", "VGN")):
        last = re.search(rf"^xrf{side}32 f{side}31 {vg} 0 (.*)$", circuit, re.MULTILINE)
        if last is None:
            raise MeasureError(f"bench/core.sp no longer ends its Rf string with xrf{side}32 at {vg}")
        unit = last.group(1)
        circuit = circuit.replace(last.group(0), f"xrf{side}32 f{side}31 f{side}32 0 {unit}", 1)
        nodes = [f"f{side}{k}" for k in range(32, EXTRA_UNITS + 32)] + [vg]
        circuit += "".join(f"xrf{side}{k + 33} {nodes[k]} {nodes[k + 1]} 0 {unit}\n"
                           for k in range(EXTRA_UNITS))
        circuit += f"rtap{side} f{side}32 {vg} 1m\n"
    extra = """
* common-mode impedance at the virtual grounds
alter iinjp acmag = 0
alter iinjn acmag = 0
alter irxp acmag = 1
alter irxn acmag = 1
ac lin 1 100 100
let zcm = real(v(vgp))
echo "zcm_ohm = $&zcm"

* return ratio again with 57 units of Rf a side (plots ac4 and ac5)
alter irxp acmag = 0
alter irxn acmag = 0
alter rtapp = 1e15
alter rtapn = 1e15
alter vbrkp acmag = 1
alter vbrkn acmag = 1
ac dec 20 10 100meg
let v1 = (v(outp)-v(outn))/2
let i1 = (i(vbrkp)-i(vbrkn))/2
alter vbrkp acmag = 0
alter vbrkn acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
ac dec 20 10 100meg
let v2 = (v(outp)-v(outn))/2
let i2 = (i(vbrkp)-i(vbrkn))/2
let v1r = ac4.v1
let i1r = ac4.i1
wrdata core_dm57.txt v1r i1r v2 i2
"""
    anchor = "* cpu time for the time table"
    if anchor not in control or "iinjn acphase = 180" not in control:
        raise MeasureError("bench/core.sp no longer has the injection or the cpu line that this bench expects")
    control = control.replace(anchor, extra.lstrip("\n") + "\n" + anchor, 1)
    return deck("model: core at x32", header, circuit + control, netlist)


def rarray_deck(header, netlist):
    body = block_body("rarray.sp", netlist)
    anchor = '  echo "gain_ratio_c$c = $&gr"'
    if anchor not in body:
        raise MeasureError("bench/rarray.sp no longer prints gain_ratio_c<c> as this bench expects")
    body = body.replace(anchor, anchor + '\n  echo "rf_path_ohm = $&rfp"', 1)
    return deck("model: rarray", header, body, netlist)


def cdn6_deck(header, netlist):
    circuit, _ = control_split(block_body("cdn6.sp", netlist))
    control = """.control
let code = 0
while code < 64
  let b0 = code % 2
  let b1 = floor(code/2) % 2
  let b2 = floor(code/4) % 2
  let b3 = floor(code/8) % 2
  let b4 = floor(code/16) % 2
  let b5 = floor(code/32) % 2
  alterparam t0v = $&b0
  alterparam t1v = $&b1
  alterparam t2v = $&b2
  alterparam t3v = $&b3
  alterparam t4v = $&b4
  alterparam t5v = $&b5
  reset
  op
  let dif = i(va) - i(vb)
  let total = -(i(va) + i(vb))
  echo "trim_point $&code $&dif $&total"
  let code = code + 1
end
.endc
"""
    return deck("model: cdn6, every trim code", header, circuit + control, netlist)


def thd_deck(header, netlist):
    return deck("model: thd at x32", header, block_body("thd.sp", netlist), netlist)


FINE_CODE = 5
FINE_STEP_DB = 20 * math.log10(57 / 32)

GAIN_CONTROL = """vdd VDD 0 dc {{vdd}}
vip SP 0 dc 0.9 ac 0.5
vin SN 0 dc 0.9 ac 0.5 180
.control
{load}ac dec 20 10 1meg
let av = (v(outp)-v(outn))/(v(sp)-v(sn))
wrdata {name}.txt av
{fine_pins}ac dec 20 10 1meg
let av = (v(outp)-v(outn))/(v(sp)-v(sn))
wrdata {name}_f{fine}.txt av
.endc
"""


def fine_pins(vdd):
    """The fine code's sources stepped by alter, since alterparam needs a reset, which parses the
    kit's models again."""
    return "".join(f"alter vf{bit} dc = {float(vdd) * ((FINE_CODE >> bit) & 1):g}\n" for bit in range(3))


def circuit_gain_deck(header, netlist, vdd):
    control = GAIN_CONTROL.format(load="", name="gain_circuit", fine=FINE_CODE, fine_pins=fine_pins(vdd))
    body = f".include {BENCH / 'fixture.spice'}\n" + control
    return deck("model: gain of the transistors at x32", header, body, netlist)


def model_gain_deck(header, osdi, card, vdd, name="gain_model", title="the Verilog-A model"):
    """The model's gain at x32 at both fine codes. The committed card's deck passes its own .temp
    and .param vdd as the header: the model alone needs no kit (committed_card checks that they
    are the corner's)."""
    load = f"pre_osdi {osdi}\n"
    control = GAIN_CONTROL.format(load=load, name=name, fine=FINE_CODE, fine_pins=fine_pins(vdd))
    body = card.rstrip("\n") + "\n" + model_fixture() + control
    return f"* model: gain of {title} at x32\n{header}\n{body}\n.end\n"


def model_thd_deck(header, osdi, card):
    out = []
    for line in bench_body("thd.sp").splitlines():
        words = line.split()
        if words and words[0].lower() == ".include" and words[1].endswith("fixture.spice"):
            out.append(card + model_fixture())
        elif words and words[0].lower() == ".control":
            out += [line, f"pre_osdi {osdi}"]
        else:
            out.append(line.replace("wrdata thd.txt", "wrdata thd_model.txt"))
    body = "\n".join(out) + "\n"
    if "thd_model.txt" not in body or "pre_osdi" not in body:
        raise MeasureError("bench/thd.sp no longer has the fixture include or the wrdata this bench expects")
    return f"* model: thd at x32 of the Verilog-A model\n{header}\n{body}\n.end\n"


# readers

def trim_points(log):
    points = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "trim_point":
            try:
                points[int(round(float(words[1])))] = (float(words[2]), float(words[3]))
            except ValueError:
                raise MeasureError(f"cdn6: garbled line '{line.strip()}'") from None
    if sorted(points) != list(range(64)):
        raise MeasureError(f"cdn6: {len(points)} of the 64 trim codes were simulated")
    return points


def gain_file(folder, name):
    data = read_wrdata(folder / f"{name}.txt", 1, complex_values=True)
    return data.scale, data.vectors[0]


def gain_at_db(f, a, at_hz=100.0):
    k = int(np.argmin(np.abs(np.log10(f) - math.log10(at_hz))))
    if abs(math.log10(f[k] / at_hz)) > 1e-6:
        raise MeasureError(f"no point at {at_hz:g} Hz in the gain sweep")
    return 20 * math.log10(abs(a[k]))


def fine_step_db(name, low, high):
    """The gain step at 100 Hz from fine code 0 to 5. Under half of 57/32 units it is refused,
    because then the fine code never reached the deck and both sweeps are of F = 0."""
    step = gain_at_db(*high) - gain_at_db(*low)
    if step < FINE_STEP_DB / 2:
        raise MeasureError(f"{name}: fine code {FINE_CODE} raised the gain by {step:.3f} dB, "
                           f"not about {FINE_STEP_DB:.2f} dB")
    return step


def bandwidth_hz(f, a):
    magnitude = np.abs(a)
    reference = np.interp(2.0, np.log10(f), magnitude)
    below = np.nonzero((magnitude < reference / 2 ** 0.5) & (f > 100))[0]
    if below.size == 0:
        raise MeasureError("the gain never falls 3 dB below its 100 Hz value")
    k = below[0]
    x0, x1 = np.log10(f[k - 1]), np.log10(f[k])
    y0, y1 = magnitude[k - 1], magnitude[k]
    target = reference / 2 ** 0.5
    return 10 ** (x0 + (target - y0) / (y1 - y0) * (x1 - x0))


def print_fine(figures, lines):
    """'name = number' for each fine code: the pattern takes the code's suffix (_f5 at F = 5;
    at F = 0 none, or the line's fifth item), each value is divided by its scale and printed to
    its digits."""
    for fine in (0, FINE_CODE):
        for pattern, key, scale, digits, *first in lines:
            suffix = f"_f{fine}" if fine else "".join(first)
            print(f"{pattern.format(suffix)} = {figures[fine][key] / scale:.{digits}f}")


def main():
    try:
        folder = Path(need_env("SIGNOFF_DIR"))
        netlist = need_env("SIGNOFF_NETLIST")
        header = header_text()
        vdd = need_env("SIGNOFF_VDD")
        vcm = 0.9

        decks = {
            "thd": thd_deck(header, netlist),
            "core": core_deck(header, netlist),
            "rarray": rarray_deck(header, netlist),
            "cdn6": cdn6_deck(header, netlist),
            "gain_circuit": circuit_gain_deck(header, netlist, vdd),
        }
        logs = {name: simulate(folder, name, text, klu=name != "cdn6") for name, text in decks.items()}

        # resistor network
        figures = read_measures(logs["rarray"])
        parameters = model_fit.resistors(figures)

        # follower and transresistance
        zcm = read_measures(logs["core"], ["zcm_ohm"])["zcm_ohm"]
        r1_core = parameters["runit"] + model_fit.SOURCE_OHM
        rf_core = parameters["rf"]
        rx = parameters["rx"] = model_fit.follower_resistance(zcm, r1_core, rf_core)
        curves = []
        for name, rf_load in (("core_dm", rf_core), ("core_dm57", rf_core * (32 + EXTRA_UNITS) / 32)):
            dm = read_wrdata(folder / f"{name}.txt", 4, complex_values=True)
            rload = rf_load + r1_core * rx / (r1_core + rx)
            curves.append((tian_return_ratio(*dm.vectors), model_fit.feedback_factor(r1_core, rf_load, rx), rload))
        core, fit_error_db = model_fit.loaded_transresistance(dm.scale, curves)
        parameters.update(core)

        # trim divider
        points = trim_points(logs["cdn6"])
        codes = list(range(64))
        parameters.update(model_fit.trim(codes, [points[c][0] for c in codes], points[32][1], vcm))

        # cubic term from the closed loop's distortion
        record = read_wrdata(folder / "thd.txt", 1)
        thd_circuit = thd_db(record.scale, record.vectors[0], 1e3, settle=THD_SETTLE_S)
        r1_x32 = parameters["first"] * parameters["runit"] + parameters["ron0"] / 32 + model_fit.SOURCE_OHM
        rf_x32 = parameters["rf"] + parameters["ron0"]
        beta_x32 = model_fit.feedback_factor(r1_x32, rf_x32, rx)
        rload_x32 = rf_x32 + r1_x32 * rx / (r1_x32 + rx)
        loop_3k = (model_fit.two_pole(3e3, core["zt"], core["fp1"], core["fp2"]) * beta_x32
                   * rload_x32 / (rload_x32 + core["ro"]))
        # the cubic acts ahead of ro, where the swing is larger by the divider
        swing = THD_AMPLITUDE_V * (rload_x32 + core["ro"]) / rload_x32
        parameters["c3"] = model_fit.cubic(thd_circuit, swing, complex(loop_3k))

        # the model against the transistors
        card = model_fit.model_card(CARD, parameters)
        corner = need_env("SIGNOFF_CORNER")
        (folder / "model_card.spice").write_text(
            f"* fitted by bench/model.py at {corner}\n.temp {need_env('SIGNOFF_TEMP')}\n"
            f".param vdd={vdd}\n{card}")
        osdi = compile_model(folder)
        simulate(folder, "gain_model", model_gain_deck(header, osdi, card, vdd), model=True)
        gains = {}
        for fine in (0, FINE_CODE):
            suffix = f"_f{fine}" if fine else ""
            model = gain_file(folder, f"gain_model{suffix}")
            circuit = gain_file(folder, f"gain_circuit{suffix}")
            gains[fine] = {
                "match": model_fit.gain_match_db(*model, *circuit),
                "model": gain_at_db(*model), "circuit": gain_at_db(*circuit),
                "bw_model": bandwidth_hz(*model), "bw_circuit": bandwidth_hz(*circuit),
                "curves": (model, circuit),
            }
        low, high = gains[0]["curves"], gains[FINE_CODE]["curves"]
        step_model = fine_step_db("model", low[0], high[0])
        step_circuit = fine_step_db("transistors", low[1], high[1])
        simulate(folder, "thd_model", model_thd_deck(header, osdi, card), model=True)
        record = read_wrdata(folder / "thd_model.txt", 1)
        thd_model = thd_db(record.scale, record.vectors[0], 1e3, settle=THD_SETTLE_S)
    except (MeasureError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        sys.exit(f"model: {error}")

    # the committed card of this corner against the same transistor curves
    committed, card_error = {}, None
    try:
        temp = need_env("SIGNOFF_TEMP")
        committed_model = model_records.committed_card(corner, temp, vdd)
        simulate(folder, "gain_card", model_gain_deck(f".temp {temp}\n.param vdd={vdd}", osdi, committed_model,
                                                      vdd, "gain_card", "the committed card"), model=True)
        for fine in (0, FINE_CODE):
            suffix = f"_f{fine}" if fine else ""
            curve = gain_file(folder, f"gain_card{suffix}")
            committed[fine] = {"match": model_fit.gain_match_db(*curve, *gains[fine]["curves"][1]),
                               "gain": gain_at_db(*curve), "bw": bandwidth_hz(*curve), "curve": curve}
        fine_step_db("committed card", committed[0]["curve"], committed[FINE_CODE]["curve"])
    except (MeasureError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        card_error = error

    print_fine(gains, [("gain_match{}_db", "match", 1, 5), ("gain_model{}_db", "model", 1, 5),
                       ("gain_circuit{}_db", "circuit", 1, 5), ("bw_model{}_khz", "bw_model", 1e3, 4),
                       ("bw_circuit{}_khz", "bw_circuit", 1e3, 4)])
    print(f"fine_step_model_db = {step_model:.5f}")
    print(f"fine_step_circuit_db = {step_circuit:.5f}")
    print(f"thd_model_db = {thd_model:.3f}")
    print(f"thd_circuit_db = {thd_circuit:.3f}")
    print(f"zt_fit_error_db = {fit_error_db:.4f}")
    print(f"zcm_ohm = {zcm:.6g}")
    for name, value in parameters.items():
        print(f"{name} = {value:.8g}")
    record_cpu(folder)
    if card_error is not None:
        sys.exit(f"model: committed card: {card_error}")
    # card_match_f0_db at F = 0, since card_match_db is the larger of the two
    print_fine(committed, [("card_match{}_db", "match", 1, 5, "_f0"), ("gain_card{}_db", "gain", 1, 5),
                           ("bw_card{}_khz", "bw", 1e3, 4)])
    print(f"card_match_db = {max(c['match'] for c in committed.values()):.5f}")


if __name__ == "__main__":
    main()
