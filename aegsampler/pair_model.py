"""SFDR of the interleaved pair through the real-number model, at 40 GS/s.

Channel b's skew dt puts an image at fs/2 - fin of pi fin dt relative to the signal, and a gain
difference dg puts one of dg/2 there."""

import json
import os
from pathlib import Path

from . import icarus, measure, model, pair_trim, trim
from .interleave import image_dbc
from .measure import CLOCK_PERIOD

# the single model bench's record, so both SFDRs are taken at the same 4.08 GHz input; with an
# odd count every harmonic from 2 to 9 and the image at 1024 - 209 = 815 have bins of their own
# in the 2048 interleaved samples
SAMPLES = model.SFDR_SAMPLES
CYCLES = model.SFDR_CYCLES
INPUT_FREQUENCY = CYCLES / SAMPLES / CLOCK_PERIOD

# the single model bench settles for 160 periods; the pair's fit is a stretch figure and
# settles for 16, at about 1 s of CPU a pair period
FIT_SETTLE_PERIODS = 16


def pair_sfdr(parameters, folder, skew_s, gain_ratio, amplitude):
    """SFDR and image level of the pair, for SAMPLES a channel holding CYCLES input cycles.

    `samples` in the result counts one channel's samples, so the spectrum holds twice as many.
    """
    record = icarus.run_pair_samples(parameters, folder, SAMPLES, CYCLES, amplitude, skew_s, gain_ratio)
    return {"sfdr_db": measure.sfdr_db(record, CYCLES), "image_dbc": image_dbc(record, CYCLES),
            "samples": SAMPLES, "cycles": CYCLES}


def fitted_parameters(env, header, codes):
    """The model's parameters from channel a of one trimmed pair record at the corner, and the
    input amplitude that the fit saw; identical records are simulated once."""
    folder = Path(env["SIGNOFF_DIR"])
    runs = [(codes, model.FIT_HOLDS, pair_trim.TRIM_FREQUENCY, "transient.dat")]
    text = pair_trim.pair_deck(header, env["SIGNOFF_NETLIST"], runs, settle=FIT_SETTLE_PERIODS)

    def fitted(where):
        waves = pair_trim.read_pair(where / "transient.dat")
        parameters, seen = model.fit(waves["time"], waves["clock"], waves["output_a"], waves["input"],
                                     source="transient.dat")
        return {"parameters": parameters, "seen": seen}

    found, _ = trim.cached_session(folder, "transient.sp", text, fitted, "fit")
    return model.check_parameters(found["parameters"]), found["seen"]


def main():
    env = trim.environment()
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    trim_a, trim_b = pair_trim.cclk_trim(env)
    codes, _ = pair_trim.search(env, trim_a, trim_b)
    image = pair_trim.record(env, header, codes, pair_trim.IMAGE_FREQUENCY, "corner_image")
    parameters, seen = fitted_parameters(env, header, codes)

    skew = image["skew_ps"] * 1e-12
    ratio = 10 ** (image["gain_ratio_db"] / 20)
    result = pair_sfdr(parameters, folder / "icarus_pair", skew, ratio, seen["input_amplitude_v"])
    summary = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "codes": codes, "parameters": parameters,
               "skew_s": skew, "gain_ratio": ratio, **result}
    (folder / "pair_fit.json").write_text(json.dumps(summary, indent=1, sort_keys=True) + "\n")

    print(f"codes: {pair_trim.codes_text(codes)}")
    print(f"sfdr_db = {result['sfdr_db']:.2f}")
    print(f"image_model_dbc = {result['image_dbc']:.2f}")
    print(f"skew_ps = {image['skew_ps']:.4f}")
    print(f"gain_ratio_db = {image['gain_ratio_db']:.4f}")
    print(f"gain = {parameters['gain']:.4f}")
    print(f"third_order_per_v2 = {parameters['third_order_per_v2']:.4f}")
    print(f"cpu_s = {trim.cpu_seconds():.0f}")


if __name__ == "__main__":
    trim.command(main)
