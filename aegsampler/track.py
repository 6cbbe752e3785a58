"""Track-mode bench after the production trim, as a signoff command bench.

The trim runs at the trim conditions as in the trimmed bench; benches/track.sp then
runs at the corner's own conditions with that code, and its figures are printed."""

import re
import sys
from pathlib import Path

from .measure import MeasurementError
from .trim import ROOT, command, drawn_option, drawn_text, environment, production_trim, run_ngspice

FIGURES = ("bandwidth_ghz", "bandwidth_all_codes_ghz", "gain_lf_db", "s11_db", "noise_nv_rthz")
TEMPLATE = ROOT / "benches" / "track.sp"


def track_deck(template, header, netlist, code, drawn=False):
    """The track deck with the signoff header, the netlist and the trimmed code."""
    if not 0 <= code <= 15:
        raise MeasurementError(f"trim code {code} is outside 0 to 15")
    lines = template.splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise MeasurementError("the track template has no title line")
    body = "\n".join(lines[1:])
    if drawn:
        body, dropped = drawn_text(body)
        if dropped != 2:
            raise MeasurementError(f"the track template includes {dropped} of the top netlist and the wire loads, not 2")
    body = body.replace("$ROOT", str(ROOT))
    body, count = re.subn(r"^set trim_code = \d+$", f"set trim_code = {code}", body, flags=re.M)
    if count != 1:
        raise MeasurementError(f"the track template sets trim_code {count} times, not once")
    return "\n".join([lines[0], header.rstrip(), f".include {netlist}", body, ""])


def figures(log_text, names=FIGURES, bench="track"):
    """The figures printed by a track deck; a figure printed twice (meas and print) must agree."""
    found = {}
    for name in names:
        texts = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log_text, re.M)
        if not texts:
            raise MeasurementError(f"the {bench} run did not print {name}")
        try:
            values = [float(text) for text in texts]
        except ValueError:
            raise MeasurementError(f"{name} = {texts!r} is not a number")
        if max(values) - min(values) > 1e-6 * max(abs(value) for value in values):
            raise MeasurementError(f"the {bench} run printed {name} as {', '.join(texts)}, which disagree")
        found[name] = values[-1]
    if re.search(r"transient op", log_text, re.I):
        raise MeasurementError("the operating point fell back to a transient")
    return found


def main():
    drawn = drawn_option(sys.argv[1:])
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    code = production_trim(env, drawn)
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    text = track_deck(TEMPLATE.read_text(), header, env["SIGNOFF_NETLIST"], code, drawn)
    run_ngspice(folder, "track_run.sp", text)
    found = figures((folder / "track_run.log").read_text())
    print(f"code = {code}")
    for name, value in found.items():
        print(f"{name} = {value:.5g}")
    print("note: noise_nv_rthz is an estimate from .noise, referred to the input pins, "
          "source resistors noiseless")


if __name__ == "__main__":
    command(main)
