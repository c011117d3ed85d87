"""Generator of the datasheet's curves in doc/plots/ (PNG files committed with this script).

    make plots      (signoff extract of norton, then python3 doc/plots.py)

Every curve is the whole amplifier at tt (1.8 V, 27 C, nominal models, no mismatch) in ngspice,
with the specification's fixture (bench/fixture.spice), norton's extraction
(build/extracted/norton.spice, written by `signoff extract signoff/norton.toml norton`) and the
schematic netlists of rarray and gain_dec. Each PNG says in its title that this script made it.

    gain.png     differential gain against frequency at every gain code
    thd.png      THD at 1 kHz, x32, against the differential output amplitude
    noise.png    input-referred noise density at x32 against frequency
    startup.png  outputs and supply current after power-on at x32
    trim.png     the 64-code trim curve at x32 at every corner, on the Verilog-A model
                 (from build/records/trimcurve.csv, written by `make trimcurve`)
"""
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from docent.spectrum import thd_db  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted" / "norton.spice"
TAG = "doc/plots.py, ngspice, tt 1.8 V 27 C, norton extracted"
AMPLITUDES_VPP = [0.25, 0.5, 1.0, 1.5, 2.0]


def header():
    if not EXTRACTED.exists():
        raise SystemExit(f"{EXTRACTED} is missing: run `signoff extract signoff/norton.toml norton`")
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = [f".lib {lib} tt", ".temp 27", ".param vdd=1.8", f".include {EXTRACTED}"]
    lines += [f".include {ROOT / 'circuit' / name}" for name in ("rarray.spice", "gain_dec.spice")]
    lines += [f".include {ROOT / 'bench' / 'fixture.spice'}"]
    return "\n".join(lines) + "\n"


def run(name, body, folder):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(f"* {name}, doc/plots.py\n" + header() + body + "\n.end\n")
    done = subprocess.run(["timeout", "1800", "ngspice", "-b", str(deck)],
                          capture_output=True, text=True, cwd=folder)
    if done.returncode != 0 or "Error" in done.stdout:
        raise SystemExit(f"ngspice failed on {deck}:\n{done.stdout[-2000:]}{done.stderr[-1000:]}")
    return done.stdout


def table(folder, name):
    path = Path(folder) / name
    if not path.exists():
        raise SystemExit(f"ngspice wrote no {path}")
    return np.loadtxt(path, skiprows=1)


def figure():
    return plt.subplots(figsize=(6.4, 4.0), dpi=100)


def save(fig, ax, title, name):
    ax.grid(True, which="both", alpha=0.3)
    ax.set_title(f"{title} ({TAG})", fontsize=8)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "plots" / name)
    plt.close(fig)


def gain_deck(code):
    return f"""vdd VDD 0 dc {{vdd}}
vip SP 0 dc 0.9 ac 0.5
vin SN 0 dc 0.9 ac 0.5 180
.param code={code}
.control
set num_threads=1
set wr_vecnames
ac dec 20 10 10meg
let g = db(v(outp)-v(outn))
wrdata gain_{code}.txt g
.endc"""


def thd_deck(amplitude):
    peak = amplitude / 4 / 32
    return f"""vdd VDD 0 dc {{vdd}}
vip SP 0 dc 0.9 sin(0.9 {peak} 1k)
vin SN 0 dc 0.9 sin(0.9 {-peak} 1k)
.param code=5
.options reltol=1e-5 abstol=1e-14 vntol=1e-8
.control
set num_threads=1
set wr_vecnames
tran 1u 12m 0 1u
let vod = v(outp)-v(outn)
wrdata thd_{amplitude}.txt vod
.endc"""


NOISE_DECK = """vdd VDD 0 dc {vdd}
vicm SN 0 dc 0.9
vid SP SN dc 0 ac 1
.param code=5
.control
set num_threads=1
set wr_vecnames
noise v(outp,outn) vid dec 10 10 100k
setplot noise1
let vn = 1e9*inoise_spectrum
wrdata noise.txt vn
.endc"""

STARTUP_DECK = """vdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})
vip SP 0 dc 0.9 pwl(0 0 10u 0.9)
vin SN 0 dc 0.9 pwl(0 0 10u 0.9)
.param code=5
.options method=gear
.control
set num_threads=1
set wr_vecnames
alter @vcm[pwl] = [ 0 0 10u 0.9 ]
alter @ibias[pwl] = [ 0 0 10u 1u ]
alter @vg0[pwl] = [ 0 0 10u 1.8 ]
alter @vg2[pwl] = [ 0 0 10u 1.8 ]
alter @vt5[pwl] = [ 0 0 10u 1.8 ]
tran 0.1u 150u 0 0.2u
let idd = -1e6*i(vdd)
wrdata startup.txt v(outp) v(outn) idd
.endc"""


def trim_plot():
    path = ROOT / "build" / "records" / "trimcurve.csv"
    if not path.exists():
        raise SystemExit(f"{path} is missing: run `make trimcurve`")
    with open(path) as handle:
        names = handle.readline().strip().split(",")
    data = np.loadtxt(path, delimiter=",", skiprows=1)
    if data.shape[0] != 64 or names[0] != "code":
        raise SystemExit(f"{path} does not hold 64 codes")
    fig, ax = figure()
    for column, name in enumerate(names[1:], 1):
        ax.plot(data[:, 0], data[:, column], ".-", ms=3, lw=0.8, label=name.replace("vod_mv_", ""))
    ax.set_xlabel("trim code T")
    ax.set_ylabel("Vod at x32, inputs at common mode (mV)")
    ax.legend(fontsize=8, loc="upper left")
    ax.grid(True, which="both", alpha=0.3)
    ax.set_title("Trim curve on the Verilog-A model, fitted cards of each corner (doc/plots.py)", fontsize=8)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "plots" / "trim.png")
    plt.close(fig)


def gain_plot(folder, pool):
    list(pool.map(lambda code: run(f"gain_{code}", gain_deck(code), folder), range(6)))
    fig, ax = figure()
    for code in range(6):
        data = table(folder, f"gain_{code}.txt")
        ax.semilogx(data[:, 0], data[:, 1], label=f"code {code} (x{2 ** code})")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("Vod/Vid (dB)")
    ax.set_ylim(-20, 40)
    ax.legend(fontsize=8, loc="lower left")
    save(fig, ax, "Differential gain", "gain.png")


def thd_plot(folder, pool):
    list(pool.map(lambda amplitude: run(f"thd_{amplitude}", thd_deck(amplitude), folder), AMPLITUDES_VPP))
    values = []
    for amplitude in AMPLITUDES_VPP:
        data = table(folder, f"thd_{amplitude}.txt")
        values.append(thd_db(data[:, 0], data[:, 1], 1000.0, settle=4e-3))
    fig, ax = figure()
    ax.plot(AMPLITUDES_VPP, values, "o-")
    ax.axhline(-60, color="grey", lw=0.8, ls="--")
    ax.set_xlabel("differential output (Vpp), 1 kHz, x32")
    ax.set_ylabel("THD, harmonics 2..9 (dB)")
    save(fig, ax, "THD against output amplitude", "thd.png")
    return dict(zip(AMPLITUDES_VPP, values))


def noise_plot(folder):
    run("noise", NOISE_DECK, folder)
    data = table(folder, "noise.txt")
    fig, ax = figure()
    ax.loglog(data[:, 0], data[:, 1])
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred noise, x32 (nV/rtHz)")
    save(fig, ax, "Input-referred noise density", "noise.png")


def startup_plot(folder):
    run("startup", STARTUP_DECK, folder)
    data = table(folder, "startup.txt")
    fig, ax = figure()
    ax.plot(1e6 * data[:, 0], data[:, 1], label="OUTP (V)")
    ax.plot(1e6 * data[:, 2], data[:, 3], label="OUTN (V)")
    ax.set_xlabel("time after VDD starts its 10 us ramp (us)")
    ax.set_ylabel("output (V)")
    right = ax.twinx()
    right.plot(1e6 * data[:, 4], data[:, 5], color="grey", lw=0.8, label="supply current (uA)")
    right.set_ylabel("supply current (uA)")
    ax.legend(fontsize=8, loc="upper right")
    save(fig, ax, "Power-on at x32", "startup.png")


if __name__ == "__main__":
    trim_plot()
    if "--model-only" in sys.argv:
        sys.exit(0)
    with tempfile.TemporaryDirectory() as folder, ThreadPoolExecutor(max_workers=6) as pool:
        gain_plot(folder, pool)
        for amplitude, value in thd_plot(folder, pool).items():
            print(f"thd at {amplitude} Vpp: {value:.1f} dB")
        noise_plot(folder)
        startup_plot(folder)
