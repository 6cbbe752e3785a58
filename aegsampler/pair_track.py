"""Track-mode bench of the interleaved pair after its production trim, as a signoff command bench.

The Cclk, skew and gain codes come from the pair's trim at the trim conditions;
benches/pair_track.sp then runs at the corner's own conditions with those codes, once
with the clock held so that channel a tracks and once the other way round for channel b."""

import re
from pathlib import Path

from . import pair_trim, track
from .measure import MeasurementError
from .trim import ROOT, command, environment, run_ngspice

FIGURES = ("bandwidth_a_ghz", "bandwidth_b_ghz", "gain_lf_a_db", "gain_lf_b_db", "s11_a_db", "s11_b_db")
TEMPLATE = ROOT / "benches" / "pair_track.sp"


def pair_track_deck(template, header, netlist, codes):
    """The track deck with the signoff header, the netlist and the codes on the template's code line."""
    bits = pair_trim.pair_bits(codes)
    lines = template.splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise MeasurementError("the pair track template has no title line")

    # the code line is the only .param line that names any code
    found = [index for index, line in enumerate(lines)
             if re.match(r"^\.param\s", line)
             and set(re.findall(r"(\w+)\s*=", line)) & set(bits)]
    if len(found) != 1:
        raise MeasurementError(f"the pair track template sets the codes on {len(found)} .param lines, not one")
    index = found[0]
    names = re.findall(r"(\w+)\s*=", lines[index])
    if sorted(names) != sorted(bits):
        raise MeasurementError(f"the pair track template's code line names {' '.join(names)}, "
                               f"not {' '.join(sorted(bits))}")
    lines[index] = ".param " + " ".join(f"{name}={bits[name]}" for name in names)

    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    return "\n".join([lines[0], header.rstrip(), f".include {netlist}", body, ""])


def figures(log_text):
    """The figures printed by the pair track deck, as the single macro's track bench reads them."""
    return track.figures(log_text, FIGURES, "pair track")


def summary(found):
    """The printed figures: each channel's own, and the worse S11 of the two clock states."""
    return {"bandwidth_a_ghz": found["bandwidth_a_ghz"], "bandwidth_b_ghz": found["bandwidth_b_ghz"],
            "gain_lf_a_db": found["gain_lf_a_db"], "gain_lf_b_db": found["gain_lf_b_db"],
            "s11_db": max(found["s11_a_db"], found["s11_b_db"])}


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    trim_a, trim_b = pair_trim.cclk_trim(env)
    codes, _ = pair_trim.search(env, trim_a, trim_b)
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    text = pair_track_deck(TEMPLATE.read_text(), header, env["SIGNOFF_NETLIST"], codes)
    run_ngspice(folder, "pair_track_run.sp", text)
    found = summary(figures((folder / "pair_track_run.log").read_text()))

    print(f"codes: {pair_trim.codes_text(codes)}")
    for name in pair_trim.WIDTHS:
        print(f"{name}_code = {codes[name]}")
    for name, value in found.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    command(main)
