from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def body(path, name):
    lines, inside = [], False
    for raw in path.read_text().splitlines():
        words = raw.split("$", 1)[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            inside, ports = True, words[2:]
            continue
        if inside and words[0].lower() == ".ends":
            return ports, lines
        if inside:
            lines.append(words)
    raise AssertionError(f"{path} has no subcircuit {name}")


def test_stab_top_is_the_top_with_the_break_sources():
    top_ports, top = body(ROOT / "circuit" / "docent_gain.spice", "docent_gain")
    stab_ports, stab = body(ROOT / "bench" / "stab.sp", "stab_top")
    assert stab_ports == top_ports
    breaks = [words for words in stab if words[0].lower().startswith("vbrk")]
    assert breaks == [["vbrkp", "OUTPC", "OUTP", "dc", "0"], ["vbrkn", "OUTNC", "OUTN", "dc", "0"]]
    rest = [words for words in stab if not words[0].lower().startswith("vbrk")]
    core = [words[:] for words in top]
    for words in core:
        if words[0] == "xcore":
            words[5:7] = ["OUTPC", "OUTNC"]
    assert rest == core
