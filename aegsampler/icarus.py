"""The real-number model in Icarus Verilog: held samples of a coherent sine, and the start-up check."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from .measure import CLOCK_PERIOD, MeasurementError
from .model import check_parameters

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "aegsampler.sv"
SAMPLES_BENCH = ROOT / "model" / "samples_tb.sv"
PAIR_BENCH = ROOT / "model" / "pair_tb.sv"
STARTUP_BENCH = ROOT / "model" / "startup_tb.sv"

OVERRIDES = {
    "gain": "GAIN",
    "track_pole_hz": "TRACK_POLE",
    "feedthrough": "FEEDTHROUGH",
    "droop_v_per_s": "DROOP",
    "third_order_per_v2": "THIRD_ORDER",
}
STARTUP_OVERRIDES = ("gain", "track_pole_hz", "third_order_per_v2")
SAMPLES_FILE = "samples.txt"
PAIR_FILE = "pair_samples.txt"
TIMEOUT = 600


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasurementError(f"{name} is not on PATH, so the Icarus model cannot run")
    return path


def _run(command, folder, log_name):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise MeasurementError(f"{Path(command[0]).name} ran past {TIMEOUT} s in {folder}") from error
    except OSError as error:
        raise MeasurementError(f"{Path(command[0]).name} did not start: {error}") from error
    log = done.stdout + done.stderr
    (folder / log_name).write_text(log)
    return done.returncode, log


def _tail(log, lines=12):
    return "\n".join(log.strip().splitlines()[-lines:])


def _compile(folder, top, sources, overrides):
    iverilog = _tool("iverilog")
    _tool("vvp")
    for source in sources:
        if not source.is_file():
            raise MeasurementError(f"{source}: file not found")
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    command = [iverilog, "-g2012", "-I", str(MODEL.parent), "-o", str(image), "-s", top]
    command += [f"-P{top}.{name}={value!r}" for name, value in overrides.items()]
    command += [str(source) for source in sources]
    status, log = _run(command, folder, f"{top}.compile.log")

    # iverilog reports a bad -P value as an error yet exits with 0
    if status != 0 or re.search(r"error(:|\(s\))|syntax error", log, re.I) or not image.is_file():
        raise MeasurementError(f"iverilog failed on {top} (exit {status}):\n{_tail(log)}")
    return image


def _simulate(folder, image, plusargs):
    status, log = _run([_tool("vvp"), "-n", str(image)] + plusargs, folder, f"{image.stem}.log")
    failures = [line for line in log.splitlines() if line.startswith("FAIL")]
    if failures:
        raise MeasurementError(f"{image.stem}: {failures[0]}")
    if status != 0:
        raise MeasurementError(f"vvp {image.stem} exited with {status}:\n{_tail(log)}")
    return log


def _run_bench(top, bench, output_name, parameters, folder, samples, cycles, amplitude, settle, extra=(),
               count=None):
    """Compile one of the model's benches with the parameters, run it and read its samples."""
    values = check_parameters(parameters)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if samples != int(samples) or samples < 1:
        raise MeasurementError(f"sample count must be a positive whole number, not {samples}")
    if cycles != int(cycles) or cycles < 1:
        raise MeasurementError(f"cycle count must be a positive whole number, not {cycles}")
    if settle != int(settle) or settle < 0:
        raise MeasurementError(f"settle must be a whole number of periods, not {settle}")
    amplitude = float(amplitude)
    if not math.isfinite(amplitude):
        raise MeasurementError(f"amplitude {amplitude} is not finite")

    overrides = {OVERRIDES[name]: value for name, value in values.items()}
    image = _compile(folder, top, [MODEL, bench], overrides)
    output = folder / output_name
    output.unlink(missing_ok=True)
    _simulate(folder, image, [f"+samples={int(samples)}", f"+cycles={int(cycles)}",
                              f"+amplitude={amplitude!r}", f"+settle={int(settle)}", *extra,
                              f"+out={output_name}"])
    return read_samples(output, count or int(samples))


def run_samples(parameters, folder, samples, cycles, amplitude, settle=16):
    """Held samples of a coherent sine through the model, one per 20 GHz clock period.

    The sine has `cycles` periods in `samples` clock periods and peaks at `amplitude` volts.
    Each sample is read in the middle of a hold, from the hold of period `settle` on.
    """
    return _run_bench("samples_tb", SAMPLES_BENCH, SAMPLES_FILE, parameters, folder, samples, cycles,
                      amplitude, settle)


def run_pair_samples(parameters, folder, samples, cycles, amplitude, skew_s, gain_ratio, settle=16):
    """Held samples of a coherent sine through the interleaved pair, a0 b0 a1 b1 ..., 2 x `samples`.

    Channel a holds on the falling clock edge as in run_samples, channel b on the rising edge
    `skew_s` seconds late (early when negative), with its output multiplied by `gain_ratio`.
    The sine has `cycles` periods in `samples` clock periods, so the 40 GS/s record holds
    `cycles` periods too. Each channel is read in the middle of its own nominal hold.
    """
    skew_s, gain_ratio = float(skew_s), float(gain_ratio)
    if not (math.isfinite(skew_s) and math.isfinite(gain_ratio)):
        raise MeasurementError(f"skew {skew_s} and gain ratio {gain_ratio} must both be finite")
    if not abs(skew_s) < CLOCK_PERIOD / 4:
        raise MeasurementError(f"skew {skew_s * 1e12:.4g} ps is not within a quarter period")
    if not gain_ratio > 0:
        raise MeasurementError(f"gain ratio {gain_ratio} is not positive")
    return _run_bench("pair_tb", PAIR_BENCH, PAIR_FILE, parameters, folder, samples, cycles, amplitude,
                      settle, (f"+skew={skew_s!r}", f"+gain_ratio={gain_ratio!r}"), 2 * int(samples))


def read_samples(path, count):
    """One float a line, exactly `count` of them, all finite."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no samples written")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != count:
        raise MeasurementError(f"{path}: {len(lines)} samples, expected {count}")
    try:
        data = np.array([float(line) for line in lines])
    except ValueError as error:
        raise MeasurementError(f"{path}: a line is not a number ({error})") from error
    bad = np.flatnonzero(~np.isfinite(data))
    if bad.size:
        raise MeasurementError(f"{path}: sample {bad[0]} is {data[bad[0]]}, not finite")
    return data


def run_startup(folder, parameters=None, model=None):
    """Run the start-up bench and return its log; raise unless it passes.

    The bench holds feedthrough and droop at zero, so only the gain, the track pole and the
    third order of `parameters` reach it. `model` replaces model/aegsampler.sv.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    overrides = {}
    if parameters is not None:
        values = check_parameters(parameters)
        overrides = {OVERRIDES[name]: values[name] for name in STARTUP_OVERRIDES}
    model = MODEL if model is None else Path(model)
    image = _compile(folder, "startup_tb", [model, STARTUP_BENCH], overrides)
    log = _simulate(folder, image, [])
    if not any(line.startswith("PASS") for line in log.splitlines()):
        raise MeasurementError(f"startup_tb ended without PASS:\n{_tail(log)}")
    return log
