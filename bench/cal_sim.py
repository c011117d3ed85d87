"""cal_sim: docent_cal closes the offset search through the Verilog-A model of the amplifier.

The logic runs in Icarus inside ngspice (d_cosim). The bench's SAR ADC samples Vod once per
conversion and hands the logic a signed reading in 0.25 mV steps. Every case ends by stepping
the gain input through codes 0..7, then the fine input through 0..7 at gain code 5, and reading
T, cal_gain and cal_fine back. The words are judged against the model's
own trim curve at each gain code (docent.cal). The figure failures counts the words that miss
and every other failed check.
"""
import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from docent.cal import allowed_miss_mv, best_code, logic_levels, word_miss_mv  # noqa: E402
from docent.deck import ROOT, header_text, need_env, record_cpu  # noqa: E402
from docent.errors import MeasureError  # noqa: E402
from docent.ngspice_io import read_wrdata  # noqa: E402

RTL = ROOT / "rtl" / "docent_cal.sv"
TOP = ROOT / "bench" / "cal_top.sv"
MODEL = ROOT / "model" / "docent_gain.va"

# clock and ADC
CLOCK_NS = 100
CONVERSION_CLOCKS = 16
CONVERSION_NS = CLOCK_NS * CONVERSION_CLOCKS
ADC_BITS = 14
ADC_LSB_MV = 0.25
SETTLE_TAUS = 7

# the logic's own parameters, as compiled
SETTLE_CONVERSIONS = 36
HOLD_TIMEOUT_US = 2000.0

F3DB_HZ = 20e3
FINE_TOP = 5
START_US = 2.0
ACK_US = 10.0
READBACK_STEP_US = 20.0

# offset draw: sigma of Vod at x32 from each part, so that the total (36 mV) reaches about
# 83 mV over 50 seeds, as the trim bench's transistor seeds do; the model gives 0.634 mV per nA
# of ioff at every code and 32.7 mV per mV of voff at x32 (1.98 mV at x1)
SEED = 20261
DRAWS = 4
SIGMA_IOFF = 30e-3 / 0.634e6
SIGMA_VOFF = 20.0 / 32.7e3

INPUTS = (["rst_n", "start", "hold_ack"]
          + [f"d{bit}" for bit in reversed(range(ADC_BITS))] + ["g2", "g1", "g0", "f2", "f1", "f0"])
OUTPUTS = (["hold_req"] + [f"t{bit}" for bit in reversed(range(6))]
           + [f"cg{bit}" for bit in reversed(range(3))] + [f"cf{bit}" for bit in reversed(range(3))]
           + ["busy", "done", "fail"])


@dataclass
class Case:
    name: str
    ioff: float
    voff: float
    ack: list = field(default_factory=lambda: [(ACK_US, 1)])
    expect_fail: bool = False
    drop_us: float = None
    live: tuple = None
    fine: list = field(default_factory=list)
    fine_after: int = None


def cases():
    rng = np.random.default_rng(SEED)
    drawn = [Case(f"seed{index}", float(rng.normal(0, SIGMA_IOFF)), float(rng.normal(0, SIGMA_VOFF)))
             for index in range(DRAWS)]
    return drawn + [
        Case("near_minus_128mv", -150e-9, -1.0e-3),
        Case("beyond_span", 400e-9, 1.5e-3),
        Case("ack_late", -40e-9, 0.3e-3, ack=[(600.0, 1)]),
        Case("ack_never", 20e-9, -0.2e-3, ack=[], expect_fail=True),
        # while hold_ack is low the inputs carry 20 mV (live), and they are settled again 60 us
        # before it returns, so only readings taken during the drop are wrong
        Case("ack_drop", 35e-9, -0.4e-3, ack=[(ACK_US, 1), (1000.0, 0), (1120.0, 1)], drop_us=1000.0,
             live=(1000.0, 1060.0, 20e-3)),
        # the fine code set before start, changed during the search, changed after done;
        # fine_before's voff gives a part of Vod that does not grow with Rf, so a search at fine
        # code 5 would keep 25 at x32, 1.2 mV worse than 24 at fine code 0
        Case("fine_before", -2.5e-9, 2.0e-3, fine=[(1.0, 5)]),
        Case("fine_during", 45e-9, -0.6e-3, fine=[(300.0, 3), (1100.0, 7), (1900.0, 1)]),
        Case("fine_after", -10e-9, 0.8e-3, fine_after=4),
    ]


def run(command, timeout, what, cwd=None):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout, cwd=cwd)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{what} timed out after {timeout} s") from None
    except FileNotFoundError:
        raise MeasureError(f"{what}: {command[0]} is not installed") from None
    if done.returncode != 0:
        raise MeasureError(f"{what} exited {done.returncode}: {(done.stderr or done.stdout).strip()[-400:]}")
    return done


def check_log(text, what):
    for line in text.splitlines():
        low = line.lower()
        if ("unable to open input file" in low or "cannot open" in low or "failed to load" in low or low.lstrip().startswith(("error", "fatal"))
                or "simulation(s) aborted" in low or "timestep too small" in low):
            raise MeasureError(f"{what}: {line.strip()}")


def build(folder):
    for tool in ("iverilog", "vvp", "openvaf", "ngspice"):
        if not shutil.which(tool):
            raise MeasureError(f"{tool} is not installed")
    vvp = folder / "docent_cal.vvp"
    run(["iverilog", "-g2012", "-o", str(vvp), str(TOP), str(RTL)], 60, "iverilog")
    osdi = folder / "docent_gain.osdi"
    done = run(["openvaf", str(MODEL), "-o", str(osdi)], 300, "openvaf")
    print(done.stdout, end="", file=sys.stderr)
    if not vvp.is_file() or not osdi.is_file():
        raise MeasureError("the logic or the model was not built")
    return vvp, osdi


def pwl(points, high=1.0):
    """A 0/high PWL from (time_us, level) steps, with 1 ns edges."""
    text, level = ["0 0"], 0
    for time_us, new in points:
        t = time_us * 1e-6
        text.append(f"{t:.9g} {level * high}")
        text.append(f"{t + 1e-9:.9g} {new * high}")
        level = new
    return "pwl(" + " ".join(text) + ")"


def timeline(case):
    """Start of the gain readback and end of the run, in us."""
    search_us = 6 * 7 * (SETTLE_CONVERSIONS + 1) * CONVERSION_NS * 1e-3
    if case.expect_fail:
        end_search = START_US + HOLD_TIMEOUT_US
    else:
        end_search = max(t for t, level in case.ack if level) + search_us
        if case.drop_us is not None:
            end_search = max(end_search, case.drop_us + search_us)
    readback = math.ceil((end_search + 100.0) / 10.0) * 10.0
    return readback, readback + 16 * READBACK_STEP_US


def readback_codes():
    """(gain, fine) of each readback step: gain 0..7 at the case's fine code, then fine 0..7 at
    gain 5; None keeps the fine code that the case has set."""
    return [(code, None) for code in range(8)] + [(5, code) for code in range(8)]


def fine_steps(case, readback):
    """The fine input's steps (time_us, code) over the whole run."""
    steps = list(case.fine)
    if case.fine_after is not None:
        steps.append((readback - 50.0, case.fine_after))
    for index, (gain, fine) in enumerate(readback_codes()):
        if fine is not None:
            steps.append((readback + index * READBACK_STEP_US, fine))
    return steps


def fine_at(case, readback, time_us):
    code = 0
    for when, value in fine_steps(case, readback):
        if when <= time_us:
            code = value
    return code


def cosim_deck(case, vvp, osdi, vdd, folder):
    readback, stop = timeline(case)
    gain = [(readback + index * READBACK_STEP_US, code) for index, (code, _) in enumerate(readback_codes())]
    fine = fine_steps(case, readback)
    code_sources = []
    for bit in range(3):
        code_sources.append(f"vg{bit} g{bit}a 0 {pwl([(t, (code >> bit) & 1) for t, code in gain])}")
        code_sources.append(f"vf{bit} f{bit}a 0 {pwl([(t, (code >> bit) & 1) for t, code in fine])}")

    inputs = ("0.9", "0.9")
    if case.live:
        begin, end, volts = case.live
        inputs = tuple(f"pwl(0 0.9 {begin * 1e-6:.9g} 0.9 {(begin + 1) * 1e-6:.9g} {0.9 + sign * volts / 2:.6g} "
                       f"{end * 1e-6:.9g} {0.9 + sign * volts / 2:.6g} {(end + 1) * 1e-6:.9g} 0.9)"
                       for sign in (1, -1))

    adc = [".func adccode(x) {max(-8192, min(8191, floor(x / 0.25m + 0.5)))}",
           ".func adcword(x) {adccode(x) + 16384 * (adccode(x) < 0)}"]
    for bit in range(ADC_BITS):
        adc.append(f"bq{bit} q{bit}a 0 v = floor(adcword(v(outp, outn)) / {2 ** bit}) "
                   f"- 2 * floor(adcword(v(outp, outn)) / {2 ** (bit + 1)})")
    adc.append(f"aq [{' '.join(f'q{bit}a' for bit in range(ADC_BITS))}] "
               f"[{' '.join(f'q{bit}' for bit in range(ADC_BITS))}] a2d")
    for bit in range(ADC_BITS):
        adc.append(f"as{bit} q{bit} sample null null d{bit} null sampler")

    analog_out = " ".join(f"{name}_a" for name in OUTPUTS)
    text = f"""* cal_sim: {case.name}
.param vdd={vdd}
vdd VDD 0 {vdd}
vss VSS 0 0
vcm VCM 0 0.9
ib VDD IBIAS 1u

* inputs at VCM through the source resistance, live for a while in ack_drop
vsp SP 0 {inputs[0]}
vsn SN 0 {inputs[1]}
rsp SP INP 200
rsn SN INN 200

n1 VDD VSS INP INN OUTP OUTN VCM IBIAS cg0_a cg1_a cg2_a cf0_a cf1_a cf2_a t0_a t1_a t2_a t3_a t4_a t5_a amp
+ ioff={case.ioff:.6e} voff={case.voff:.6e} f3db_x32={F3DB_HZ:g}
.model amp docent_gain
cop OUTP 0 5p
con OUTN 0 5p

* the logic's stimulus
vrst rsta 0 {pwl([(1.0, 1)])}
vstart starta 0 {pwl([(START_US, 1), (START_US + CLOCK_NS * 1e-3, 0)])}
vack acka 0 {pwl(case.ack)}
vsample samplea 0 pulse(0 1 {CONVERSION_NS}n 1n 1n {CLOCK_NS / 2 - 2}n {CONVERSION_NS}n)
{chr(10).join(code_sources)}
ain [rsta starta acka samplea g2a g1a g0a f2a f1a f0a] [rst_n start hold_ack sample g2 g1 g0 f2 f1 f0] a2d
.model a2d adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1n fall_delay=1n)

* ADC: Vod quantised to 0.25 mV, two's complement, sampled at the start of each conversion
{chr(10).join(adc)}
.model sampler d_dff(clk_delay=1n set_delay=1n reset_delay=1n rise_delay=1n fall_delay=1n)

acal [{' '.join(INPUTS)}] [{' '.join(OUTPUTS)}] cal
.model cal d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1n

aout [{' '.join(OUTPUTS)}] [{analog_out}] d2a
.model d2a dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1n t_fall=1n)

.control
set num_threads=1
pre_osdi {osdi}
tran {CLOCK_NS}n {stop:.6g}u
linearize {analog_out} v(outp) v(outn)
set wr_singlescale
set wr_vecnames
wrdata {folder / (case.name + '.txt')} {analog_out} v(outp,outn)
.endc
.end
"""
    return text, readback


def curve_deck(all_cases, osdi, header, netlist, folder):
    """Vod of the model at every trim and gain code, one instance per case, at fine codes 0
(curves.txt) and 5 (curves_f5.txt).

    The deck includes the corner's header and the listed cells, as every deck of the project
    does, but instantiates no cell: the curves, like the loop, are the model's.
    """
    lines = [f"* cal_sim: trim curves of the model", header, f".include {netlist}",
             "vdd VDD 0 {vdd}", "vss VSS 0 0", "vcm VCM 0 0.9", "vsp SP 0 0.9", "vsn SN 0 0.9",
             "vtrim trim 0 0", "vgain gain 0 0", "vfine fine 0 0"]
    for bit in range(6):
        lines.append(f"bt{bit} T{bit} 0 v = vdd * (floor((v(trim) + 0.5) / {2 ** bit}) "
                     f"- 2 * floor((v(trim) + 0.5) / {2 ** (bit + 1)}))")
    for bit in range(3):
        lines.append(f"bg{bit} G{bit} 0 v = vdd * (floor((v(gain) + 0.5) / {2 ** bit}) "
                     f"- 2 * floor((v(gain) + 0.5) / {2 ** (bit + 1)}))")
        lines.append(f"bf{bit} F{bit} 0 v = vdd * (floor((v(fine) + 0.5) / {2 ** bit}) "
                     f"- 2 * floor((v(fine) + 0.5) / {2 ** (bit + 1)}))")
    for index, case in enumerate(all_cases):
        lines += [f"rp{index} SP INP{index} 200", f"rn{index} SN INN{index} 200",
                  f"ib{index} VDD IBIAS{index} 1u",
                  f"n{index} VDD VSS INP{index} INN{index} OUTP{index} OUTN{index} VCM IBIAS{index} "
                  f"G0 G1 G2 F0 F1 F2 T0 T1 T2 T3 T4 T5 amp ioff={case.ioff:.6e} voff={case.voff:.6e} "
                  f"f3db_x32={F3DB_HZ:g}"]
    lines.append(".model amp docent_gain")
    vectors = " ".join(f"v(OUTP{index},OUTN{index})" for index in range(len(all_cases)))
    lines += [".control", "set num_threads=1", f"pre_osdi {osdi}", "set wr_singlescale",
              "dc vtrim 0 63 1 vgain 0 5 1", f"wrdata {folder / 'curves.txt'} {vectors}",
              f"alter vfine dc = {FINE_TOP}", "dc vtrim 0 63 1 vgain 0 5 1",
              f"wrdata {folder / 'curves_f5.txt'} {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice(deck, folder, name, timeout):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = run(["timeout", str(timeout), "ngspice", "-b", str(path)], timeout + 30, f"ngspice on {path.name}",
               cwd=folder)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    check_log(log, f"ngspice on {path.name}")


def read_curves(folder, count, name="curves.txt"):
    data = read_wrdata(folder / name, count)
    if len(data.scale) != 64 * 6:
        raise MeasureError(f"{name}: {len(data.scale)} points, not 384")
    return [np.asarray(data[index]).reshape(6, 64) * 1e3 for index in range(count)]


class Run:
    """The bridged outputs of one case on the 100 ns grid."""

    def __init__(self, path, vdd):
        data = read_wrdata(path, len(OUTPUTS) + 1)
        self.time_us = np.asarray(data.scale) * 1e6
        self.levels = {name: logic_levels(data[f"{name}_a"], vdd) for name in OUTPUTS}
        self.vod_mv = np.asarray(data[-1]) * 1e3
        stop = self.time_us[-1]
        if not stop > 0:
            raise MeasureError(f"{path}: no time points")

    def index(self, time_us):
        if time_us > self.time_us[-1]:
            raise MeasureError(f"the run ended at {self.time_us[-1]:.1f} us, before {time_us:.1f} us")
        return int(np.searchsorted(self.time_us, time_us))

    def bit(self, name, time_us):
        return int(self.levels[name][self.index(time_us)])

    def code(self, prefix, width, time_us):
        index = self.index(time_us)
        bits = [int(self.levels[f"{prefix}{bit}"][index]) for bit in range(width)]
        if min(bits) < 0:
            return None
        return sum(bit << position for position, bit in enumerate(bits))

    def rises(self, name, after_us):
        """First time after after_us at which the output is 1, or None."""
        where = np.nonzero((self.levels[name] == 1) & (self.time_us > after_us))[0]
        return float(self.time_us[where[0]]) if where.size else None

    def unknown_at(self):
        for name in OUTPUTS:
            where = np.nonzero(self.levels[name] < 0)[0]
            if where.size:
                return name, self.time_us[where[0]]
        return None


def judge(case, run, curves, readback):
    """Failed checks (text) and the words read back, for one case."""
    failed = []
    unknown = run.unknown_at()
    if unknown:
        failed.append(f"{unknown[0]} unknown at {unknown[1]:.2f} us")

    after_start = START_US + 1.0
    if run.bit("hold_req", after_start) != 1:
        failed.append("hold_req not raised at start")
    first_ack = min([t for t, level in case.ack if level], default=readback)
    grid = run.time_us
    waiting = (grid > after_start) & (grid < first_ack + 0.3)
    trims = [run.code("t", 6, time) for time in grid[waiting][::50]]
    if any(trim != 32 for trim in trims):
        failed.append("T moved before hold_ack")
    busy = run.levels["busy"] == 1
    if np.any(run.levels["hold_req"][busy] != 1):
        failed.append("hold_req fell during the search")

    # cal_fine is registered, so it may still carry the fine code on busy's first clock
    held = busy & np.concatenate(([False], busy[:-1]))
    fine_busy = sum(run.levels[f"cf{bit}"][held] << bit for bit in range(3))
    if np.any(fine_busy != 0):
        failed.append(f"cal_fine not 0 during the search: {sorted(set(fine_busy.tolist()))}")

    if case.drop_us is not None:
        probe = case.drop_us + 5.0
        if run.code("cg", 3, probe) != 0 or run.code("t", 6, probe) != 32 or run.bit("busy", probe) != 1:
            failed.append("no restart when hold_ack fell")

    status = {name: run.bit(name, readback) for name in ("hold_req", "busy", "done", "fail")}
    expected = ({"hold_req": 0, "busy": 0, "done": 0, "fail": 1} if case.expect_fail
                else {"hold_req": 0, "busy": 0, "done": 1, "fail": 0})
    if status["hold_req"] != 0:
        failed.append("hold_req not released")
    if status["busy"] != 0:
        failed.append("the run did not finish")
    if status != expected:
        failed.append("wrong status: " + " ".join(f"{name} {value}" for name, value in status.items()))

    steps = readback_codes()
    times = [readback + (index + 0.75) * READBACK_STEP_US for index in range(len(steps))]
    gains = [run.code("cg", 3, time) for time in times]
    fines = [run.code("cf", 3, time) for time in times]
    trims = [run.code("t", 6, time) for time in times]
    if gains != [gain for gain, _ in steps]:
        failed.append(f"cal_gain does not follow gain after the search: {gains}")
    wanted = [fine_at(case, readback, time) for time in times]
    if fines != wanted:
        failed.append(f"cal_fine does not follow fine after the search: {fines}, not {wanted}")
    if None in trims:
        failed.append("T unknown at the readback")
        return failed, trims[:8], 0
    words = trims[:8]
    if any(trim != words[5] for trim in trims[8:]):
        failed.append(f"the x32 word changes with the fine code: {trims[8:]}")

    if case.expect_fail:
        if any(word != 32 for word in words):
            failed.append(f"T not 32 after a fail: {words}")
        return failed, words, 0

    if words[6] != words[5] or words[7] != words[5]:
        failed.append(f"gain codes 6 and 7 do not read the x32 word: {words[5:]}")
    missed = 0
    for code in range(6):
        miss = word_miss_mv(curves[code], words[code])
        allowed = allowed_miss_mv(curves[code], ADC_LSB_MV, SETTLE_TAUS)
        if miss > allowed:
            missed += 1
            failed.append(f"gain code {code}: word {words[code]} misses best code {best_code(curves[code])} "
                          f"by {miss:.3f} mV (allowed {allowed:.3f})")
    return failed, words, missed


def search_time_us(case, run):
    """From the last rise of hold_ack to done."""
    last_ack = max((time for time, level in case.ack if level), default=None)
    if case.expect_fail or last_ack is None:
        return None
    done = run.rises("done", last_ack)
    return None if done is None else done - last_ack


def main():
    try:
        folder = Path(need_env("SIGNOFF_DIR")).resolve()
        netlist = Path(need_env("SIGNOFF_NETLIST")).resolve()
        vdd = float(need_env("SIGNOFF_VDD"))
        header = header_text()
        vvp, osdi = build(folder)
        all_cases = cases()
        ngspice(curve_deck(all_cases, osdi, header, netlist, folder), folder, "curves", 300)
        curves = read_curves(folder, len(all_cases))
        curves_top = read_curves(folder, len(all_cases), "curves_f5.txt")
        results = []
        for case, curve, curve_top in zip(all_cases, curves, curves_top):
            deck, readback = cosim_deck(case, vvp, osdi, vdd, folder)
            ngspice(deck, folder, case.name, 300)
            run = Run(folder / f"{case.name}.txt", vdd)
            results.append((case, curve, curve_top) + judge(case, run, curve, readback)
                           + (search_time_us(case, run),))
    except (MeasureError, OSError, ValueError) as error:
        sys.exit(f"cal_sim: {error}")

    failures = 0
    words_missed = 0
    worst_x32 = 0.0
    worst_top = 0.0
    longest = 0.0
    for case, curve, curve_top, failed, words, missed, search_us in results:
        failures += len(failed)
        words_missed += missed
        best = [best_code(curve[code]) for code in range(6)]
        print(f"{case.name}: ioff {case.ioff * 1e9:.1f} nA, voff {case.voff * 1e3:.3f} mV, "
              f"Vod at x32 and T 32 {curve[5][32]:.2f} mV")
        print(f"  words {' '.join(str(word) for word in words)}, best {' '.join(str(code) for code in best)}")
        if not case.expect_fail and None not in words:
            residual = [abs(curve[code][words[code]]) for code in range(6)]
            top = abs(curve_top[5][words[5]])
            if 0 < best[5] < 63:
                worst_x32 = max(worst_x32, residual[5])
                worst_top = max(worst_top, top)
            print(f"  |Vod| at the words (mV) {' '.join(f'{value:.2f}' for value in residual)}")
            print(f"  |Vod| at x32, fine code {FINE_TOP}, with the x32 word {top:.2f} mV "
                  f"(best code there {best_code(curve_top[5])}, {np.min(np.abs(curve_top[5])):.2f} mV)")
        if search_us is not None:
            longest = max(longest, search_us)
            print(f"  search took {search_us:.1f} us from hold_ack")
        for text in failed:
            print(f"  FAILED {text}")
    print(f"cases = {len(results)}")
    print(f"words_missed = {words_missed}")
    print(f"offset_post_x32_max_mv = {worst_x32:.3f}")
    print(f"offset_post_x32_f5_max_mv = {worst_top:.3f}")
    print(f"search_max_us = {longest:.1f}")
    print(f"failures = {failures}")
    record_cpu(folder)


if __name__ == "__main__":
    main()
