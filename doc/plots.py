"""Generator of the datasheet's plots in doc/plots/ (PNG files committed with this script).

    python3 doc/plots.py      (needs ngspice, the sky130A kit under $PDK_ROOT and matplotlib)

Runs the whole amplifier at tt (1.8 V, 27 C, nominal models, no mismatch) in ngspice, with the
specification's fixture (bench/fixture.spice), and draws:
  gain.png  differential gain against frequency at every gain code (AC run)
  trim.png  differential output offset against the trim code at x32 (operating point per code)
Each PNG says in its title that this script made it and at which corner.
"""
import os
import re
import subprocess
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias", "cf_core", "cf_ab", "cf_inv", "cf_out", "out_ab", "cmfb", "cdn6", "norton", "rarray", "gain_dec"]
TAG = "made by doc/plots.py, ngspice, tt 1.8 V 27 C"


def header():
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = [f".lib {lib} tt", ".temp 27", ".param vdd=1.8"]
    lines += [f".include {ROOT / 'circuit' / (name + '.spice')}" for name in CELLS]
    lines += [f".include {ROOT / 'bench' / 'fixture.spice'}", "vdd VDD 0 dc {vdd}"]
    return "\n".join(lines) + "\n"


def run(body, folder):
    deck = Path(folder) / "plot.sp"
    deck.write_text("* doc/plots.py\n" + header() + body + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    if done.returncode != 0 or "Error" in done.stdout:
        raise SystemExit(f"ngspice failed on {deck}:\n{done.stdout[-2000:]}")
    return done.stdout


def gain_plot(folder):
    for code in range(6):
        run(f"""vip SP 0 dc 0.9 ac 0.5
vin SN 0 dc 0.9 ac 0.5 180
.param code={code}
.control
set num_threads=1
ac dec 20 10 10meg
let g = db(v(outp)-v(outn))
wrdata gain_{code}.txt g
.endc""", folder)
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for code in range(6):
        data = np.loadtxt(Path(folder) / f"gain_{code}.txt")
        ax.semilogx(data[:, 0], data[:, 1], label=f"code {code} (x{2 ** code})")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("Vod/Vid (dB)")
    ax.set_ylim(-20, 40)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8, loc="lower left")
    ax.set_title(f"Differential gain ({TAG})", fontsize=9)
    fig.tight_layout()
    fig.savefig(ROOT / "doc/plots/gain.png")


def trim_plot(folder):
    body = """vip SP 0 dc 0.9
vin SN 0 dc 0.9
.control
set num_threads=1
let k = 0
while k < 64
  let rest = k
  let bit = 0
  while bit < 6
    let b = rest - 2*floor(rest/2)
    let level = 1.8*b
    alter vt$&bit dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  op
  let r = 1000*(v(outp)-v(outn))
  echo trim_read $&k $&r
  let k = k + 1
end
.endc"""
    out = run(body, folder)
    reads = dict((int(float(k)), float(v)) for k, v in re.findall(r"^trim_read (\S+) (\S+)", out, re.M))
    if sorted(reads) != list(range(64)):
        raise SystemExit("ngspice did not print a reading for each of the 64 trim codes")
    vod = np.array([reads[k] for k in range(64)])
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    ax.plot(np.arange(64), vod, ".-")
    ax.axvline(32, color="grey", lw=0.5)
    ax.set_xlabel("trim code T")
    ax.set_ylabel("Vod at x32 (mV)")
    ax.grid(True, alpha=0.3)
    ax.set_title(f"Trim curve, x32, inputs at common mode ({TAG})", fontsize=9)
    fig.tight_layout()
    fig.savefig(ROOT / "doc/plots/trim.png")


if __name__ == "__main__":
    with tempfile.TemporaryDirectory() as folder:
        gain_plot(folder)
        trim_plot(folder)
