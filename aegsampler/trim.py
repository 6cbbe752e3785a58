"""Production trim and the trimmed measurement, as a signoff command bench.

The 16 codes run in one ngspice session at the trim conditions, so every code
sees the same mismatch draw. The corner's own supply and temperature need a
second session with the same header and seed; tests/test_trim.py shows that
such a session draws the same devices."""

import fcntl
import hashlib
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from . import measure
from .measure import CLOCK_PERIOD, INPUT_FREQUENCY, MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SESSIONS = ROOT / "build" / "trim_sessions"
SETTLE_PERIODS = 8
TRIM_HOLDS = 16
CORNER_HOLDS = 64
MID_SCALE = 8


def bits(code):
    if not 0 <= code <= 15:
        raise ValueError(f"trim code {code} is outside 0 to 15")
    return {f"b{bit}": (code >> bit) & 1 for bit in range(4)}


def code_name(code):
    return format(code, "04b")


def header_at(header, temp, vdd):
    """The signoff header with its temperature and supply replaced."""
    if not re.search(r"^\.temp\s", header, re.M) or not re.search(r"^\.param vdd=", header, re.M):
        raise MeasurementError("the header has no .temp or no .param vdd line")
    header = re.sub(r"^\.temp\s.*$", f".temp {temp}", header, flags=re.M)
    return re.sub(r"^\.param vdd=.*$", f".param vdd={vdd}", header, flags=re.M)


def stop_time(holds, settle=SETTLE_PERIODS):
    return (settle + holds + 1) * CLOCK_PERIOD


def drawn_text(text):
    """A bench body for the drawn macro's flat extraction: the top netlist and the estimated
    wire loads are left out, and nodes inside the blocks take their flat names."""
    kept = []
    dropped = 0
    for line in text.splitlines():
        if re.match(r"^\.include\s+\S*spice/(aegsampler|wire_loads)\.sp\s*$", line):
            dropped += 1
            continue
        kept.append(re.sub(r"\bxdut\.(x\w+)\.(\w+)", r"xdut.\1_\2", line))
    return "\n".join(kept), dropped


def deck(header, netlist, runs, settle=SETTLE_PERIODS, drawn=False):
    """runs: list of (code, holds, file name)."""
    if drawn:
        stimulus, _ = drawn_text((ROOT / "benches" / "stimulus.sp").read_text())
        body = [f".include {netlist}", stimulus]
    else:
        includes = [netlist, ROOT / "spice" / "aegsampler.sp", ROOT / "benches" / "stimulus.sp",
                    ROOT / "spice" / "wire_loads.sp"]
        body = [f".include {path}" for path in includes]
    lines = ["aegsampler trim session", header.rstrip(), *body,
             ".save v(clkp) v(clkn) v(outp) v(outn) v(inp) v(inn)",
             ".options method=trap reltol=1e-4", ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames"]
    for code, holds, name in runs:
        lines += [f"alterparam {key}={value}" for key, value in bits(code).items()]
        lines += ["reset", f"tran 0.25p {stop_time(holds, settle) * 1e9:.5f}n 0 0.5p",
                  "let clock = v(clkp)-v(clkn)", "let output = v(outp)-v(outn)",
                  "let input = v(inp)-v(inn)", f"wrdata {name} clock output input", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(folder, name, text):
    path = folder / name
    path.write_text(text)
    log = folder / (path.stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=3600)
    output = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*error", output, re.I | re.M):
        raise MeasurementError(f"ngspice failed on {path}; see {log}")


def measure_run(path, holds):
    waves = measure.read_wrdata(path, ["clock", "output", "input"])
    return measure.analyse(waves["time"], waves["clock"], waves["output"], waves["input"],
                           CLOCK_PERIOD, INPUT_FREQUENCY, holds=holds)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_TRIM_VDD", "SIGNOFF_TRIM_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def significant(text):
    return "\n".join(line for line in text.splitlines() if line.strip() and not line.startswith("*"))


def session_key(text):
    """The same key for two trim sessions that simulate the same thing: the deck and every file
    that it includes, comments left out (a corner's own supply and temperature are already
    replaced by the trim conditions)."""
    digest = hashlib.sha256()
    for line in significant(text).splitlines():
        included = re.match(r"^\.include\s+(\S+)\s*$", line)
        if included:
            # each run includes its own copy of the cells, so the content counts and the path does not
            digest.update(b".include\n" + significant(Path(included.group(1)).read_text()).encode() + b"\n")
        else:
            digest.update(line.encode() + b"\n")
    return digest.hexdigest()


def cached_session(folder, name, text, measure_session, label, sessions=SESSIONS):
    """Run the deck `name` once and return what measure_session(folder) makes of it, under
    `label`. The grid, track and model runs of one process repeat the same sessions, so the
    first to run one records its figures and the others, waiting for it, read them."""
    key = session_key(text)
    sessions.mkdir(parents=True, exist_ok=True)
    record = sessions / f"{key}.json"
    with open(sessions / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if record.is_file():
            try:
                figures = json.loads(record.read_text())[label]
            except (ValueError, KeyError, TypeError) as error:
                raise MeasurementError(f"{record}: garbled ({error})")
            print(f"note: trim session {key[:12]}: the figures of an identical session, from {record}")
            return figures, record
        run_ngspice(folder, name, text)
        figures = measure_session(folder)
        partial = record.with_name(record.name + ".partial")
        partial.write_text(json.dumps({label: figures, "folder": str(folder)}))
        os.replace(partial, record)
        return figures, record


def trim_figures(folder, text, runs, sessions=SESSIONS):
    """The 16 codes' feedthrough at the trim conditions."""
    def feedthrough(where):
        return [measure_run(where / name, TRIM_HOLDS)["feedthrough_db"] for _, _, name in runs]

    figures, record = cached_session(folder, "trim.sp", text, feedthrough, "feedthrough_db", sessions)
    if not isinstance(figures, list) or len(figures) != len(runs):
        raise MeasurementError(f"{record} holds {len(figures)} codes, not {len(runs)}")
    return figures


def production_trim(env, drawn=False):
    """Run the 16 codes at the trim conditions and return the code with the least feedthrough."""
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    trim_header = header_at(header, env["SIGNOFF_TRIM_TEMP"], env["SIGNOFF_TRIM_VDD"])
    runs = [(code, TRIM_HOLDS, f"trim_{code_name(code)}.dat") for code in range(16)]
    figures = trim_figures(folder, deck(trim_header, env["SIGNOFF_NETLIST"], runs, drawn=drawn), runs)
    code = measure.least_feedthrough(list(range(16)), figures)
    for trial, figure in zip(range(16), figures):
        print(f"trim {code_name(trial)}: feedthrough {figure:.2f} dB at the trim conditions")
    return code


def drawn_option(arguments):
    """--drawn: the netlist is the drawn macro's flat extraction."""
    unknown = [argument for argument in arguments if argument != "--drawn"]
    if unknown:
        raise MeasurementError(f"unknown arguments: {' '.join(unknown)}")
    return "--drawn" in arguments


def main():
    drawn = drawn_option(sys.argv[1:])
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    netlist = env["SIGNOFF_NETLIST"]
    code = production_trim(env, drawn)

    corner_runs = [(code, CORNER_HOLDS, "corner.dat"), (MID_SCALE, TRIM_HOLDS, "untrimmed.dat")]
    run_ngspice(folder, "corner.sp", deck(header, netlist, corner_runs, drawn=drawn))
    trimmed = measure_run(folder / "corner.dat", CORNER_HOLDS)
    untrimmed = measure_run(folder / "untrimmed.dat", TRIM_HOLDS)

    print(f"code = {code}")
    print(f"thd_dbc = {trimmed['thd_dbc']:.2f}")
    print(f"thd78_dbc = {trimmed['thd78_dbc']:.2f}")
    print(f"gain_db = {trimmed['gain_db']:.3f}")
    print(f"feedthrough_db = {trimmed['feedthrough_db']:.2f}")
    print(f"feedthrough_untrimmed_db = {untrimmed['feedthrough_db']:.2f}")
    print(f"sample_error_trimmed_lsb = {trimmed['sample_error_lsb']:.3f}")


def cpu_seconds():
    """CPU time of this process and the simulations it has waited for."""
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(usage.ru_utime + usage.ru_stime for usage in used)


def command(entry):
    """Run a command bench's main, and exit non-zero with the reason when it cannot measure."""
    try:
        entry()
    except (MeasurementError, OSError, subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    command(main)
