"""trim: output offset before and after the start-up trim search, at x32 (rows offset_untrimmed,
trim_span, offset_trimmed), run by signoff once per mismatch seed at tt.

The specification's figures: offset_pre_mv = abs(Vod) at code 5, trim code 32, inputs at common
mode; span_mv = min(abs(Vod(T=63) - Vod(T=32)), abs(Vod(T=0) - Vod(T=32))) at code 5;
offset_post_mv = abs(Vod) at code 5 at the trim code that the search returns. The search
(docent.trim.search, the algorithm that the start-up logic will run) sees only what a chip sees:
the SAR ADC's signed reading of Vod, here Vod rounded to 0.25 mV, well below the 8.5 mV trim LSB.
It never sees the seed.
Design review R8: the trimmed offset at codes 0..4 with the x32 word is printed too (not judged).
Design review F3: so is the trimmed offset at x32 with the fine code at 5 (+5 dB, Rf of 57 units
against 32) and the x32 word searched at fine code 0, offset_post_f5_mv. The start-up logic keeps
one word per gain code only while every seed holds it within 8.5 mV.

The deck (bench/fixture.spice with the inputs at 0.9 V) is loaded once into libngspice; trim and
gain codes change by altering the logic sources, so the sample's mismatch stays as drawn. Each
(trim, gain, fine) point is simulated once and shared by the pre-trim offset, the search, the
span and the trimmed offsets (trim_ops counts them); the ops use KLU. The reading at fine code 5
is one op more: ngspice solves every op from the devices' initial voltages, and a nodeset from
an op at other codes does not shorten it.
"""
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from docent.deck import BENCH, deck, header_text, need_env, record_cpu  # noqa: E402
from docent.errors import MeasureError  # noqa: E402
from docent.ngshared import NgSpice  # noqa: E402
from docent.trim import search, span_mv  # noqa: E402

ADC_LSB_MV = 0.25
FINE_TOP = 5

# no .nodeset here: with KLU one on a node held only by a source aborts the run
BODY = f""".include {BENCH / 'fixture.spice'}
.param code=5 tcode=32 fcode=0
.option klu
vdd VDD 0 dc {{vdd}}
vip SP 0 dc 0.9
vin SN 0 dc 0.9
"""


class Chip:
    def __init__(self, spice, vdd):
        self.spice, self.vdd, self.vods, self.seconds = spice, vdd, {}, {}

    def set_bits(self, prefix, value, count):
        for bit in range(count):
            self.spice.command(f"alter v{prefix}{bit} dc = {self.vdd * ((value >> bit) & 1)}")

    def vod_mv(self, trim, gain=5, fine=0):
        """Vod at (trim, gain, fine); each point is simulated once, since every op starts from
        nothing."""
        if (trim, gain, fine) not in self.vods:
            self.set_bits("t", trim, 6)
            self.set_bits("g", gain, 3)
            self.set_bits("f", fine, 3)
            start = time.process_time()
            self.spice.command("op")
            self.seconds[trim, gain, fine] = time.process_time() - start
            self.vods[trim, gain, fine] = 1000 * (self.spice.value("v(outp)") - self.spice.value("v(outn)"))
        return self.vods[trim, gain, fine]

    def adc(self, trim):
        """What the start-up logic reads: the ADC's signed reading of Vod at x32."""
        return round(self.vod_mv(trim) / ADC_LSB_MV) * ADC_LSB_MV


def main():
    try:
        folder = Path(need_env("SIGNOFF_DIR"))
        text = deck("trim search, one mismatch sample", header_text(), BODY)
        vdd = float(need_env("SIGNOFF_VDD"))
        path = folder / "trim.sp"
        path.write_text(text)
        spice = NgSpice()
        try:
            # a command bench misses the configuration's spice init, so one thread is set here
            spice.command("set num_threads=1")
            spice.command(f"source {path}")
            chip = Chip(spice, vdd)
            pre = chip.vod_mv(32)
            result = search(chip.adc)
            post = chip.vod_mv(result.code)
            span = span_mv(lambda code: chip.vod_mv(code))
            others = {gain: chip.vod_mv(result.code, gain) for gain in range(5)}
            fine_top = chip.vod_mv(result.code, 5, FINE_TOP)
        finally:
            (folder / "trim.log").write_text("".join(line + "\n" for line in spice.log))
    except (MeasureError, OSError, ValueError) as error:
        sys.exit(f"trim: {error}")
    print(f"offset_pre_mv = {abs(pre):.4f}")
    print(f"vod_pre_mv = {pre:.4f}")
    print(f"span_mv = {span:.4f}")
    print(f"trim_code = {result.code}")
    print(f"trim_reads = {len(result.reads)}")
    print(f"outside_span = {int(result.outside_span)}")
    if result.outside_span:
        print("note: the offset lies outside the trim span; the search returned an end code")
    print(f"offset_post_mv = {abs(post):.4f}")
    print(f"vod_post_mv = {post:.4f}")
    print(f"trim_ops = {len(chip.vods)}")
    for gain, value in others.items():
        print(f"offset_post_c{gain}_mv = {abs(value):.4f}")
    print(f"offset_post_f5_mv = {abs(fine_top):.4f}")
    print(f"vod_post_f5_mv = {fine_top:.4f}")
    print(f"op_cpu_mean_s = {sum(chip.seconds.values()) / len(chip.seconds):.2f}")
    print(f"op_cpu_f5_s = {chip.seconds[result.code, 5, FINE_TOP]:.2f}")
    record_cpu(folder)


if __name__ == "__main__":
    main()
