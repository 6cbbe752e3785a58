"""Production trim of the interleaved pair and its trimmed measurement, as a signoff command bench.

Both channels' Cclk banks are trimmed in one ngspice session as the single macro's are. The
skew and the gains are then set from records of a 19.0625 GHz sine: the zero codes, one end
code of each, the codes computed from those, and their neighbours while they improve, six
records at most."""

import math
from pathlib import Path

from . import interleave, measure, trim
from .measure import CLOCK_PERIOD, MeasurementError
from .trim import ROOT, cached_session, code_name, command, environment, header_at

TRIM_FREQUENCY = 20e9 * 13 / 64
IMAGE_FREQUENCY = 40e9 * 61 / 128
PAIR_HOLDS = 64
# the image records run with a 1 ps step: at typical, mid-scale codes, the image, skew and gain ratio
# read -48.53 dBc, 0.0175 ps and -0.0628 dB against -48.56 dBc, 0.0169 ps and -0.0626 dB with 0.5 ps,
# in 60 % of the CPU; the trim and tone records keep 0.5 ps for their feedthrough reads
IMAGE_STEP = "1p"
SETTLE_PERIODS = 4
MOST_RECORDS = 6
# 12 holds a code rather than the single macro's 16 keep a typical run under 12 CPU minutes
CCLK_HOLDS = 12
SKEW_ZERO, SKEW_END, SKEW_TOP = 16, 31, 31
GAIN_ZERO, GAIN_TOP = 8, 15
# the gain end record moves both channels, as the computed codes will
GAIN_END_STEPS = 14
WIDTHS = {"trim_a": ("ta", 4), "trim_b": ("tb", 4), "skew": ("k", 5), "gain_a": ("ga", 4),
          "gain_b": ("gb", 4)}
INCLUDES = [ROOT / "spice" / "aegsampler_pair.sp", ROOT / "benches" / "pair_stimulus.sp",
            ROOT / "spice" / "pair_wire_loads.sp"]


def pair_bits(codes):
    """Stimulus parameters for the five codes, each offset binary or plain as its pins."""
    if set(codes) != set(WIDTHS):
        raise MeasurementError(f"codes {sorted(codes)} are not {sorted(WIDTHS)}")
    found = {}
    for name, (prefix, width) in WIDTHS.items():
        code = codes[name]
        if not 0 <= code < 2 ** width:
            raise MeasurementError(f"{name} code {code} is outside 0 to {2 ** width - 1}")
        found.update({f"{prefix}{bit}": (code >> bit) & 1 for bit in range(width)})
    return found


def codes_text(codes):
    return " ".join(f"{name} {format(codes[name], f'0{WIDTHS[name][1]}b')}" for name in WIDTHS)


def pair_deck(header, netlist, runs, settle=SETTLE_PERIODS, step="0.5p"):
    """runs: list of (codes, holds, input frequency, file name); step is the largest time step."""
    lines = ["aegsampler_pair trim session", header.rstrip(), f".include {netlist}",
             *[f".include {path}" for path in INCLUDES],
             ".save v(clkp) v(clkn) v(outp_a) v(outn_a) v(outp_b) v(outn_b) v(inp) v(inn)",
             ".options method=trap reltol=1e-4", ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames"]
    for codes, holds, frequency, name in runs:
        lines += [f"alterparam {key}={value}" for key, value in pair_bits(codes).items()]
        lines += [f"alterparam fin={frequency:.6g}", "reset",
                  f"tran 0.25p {trim.stop_time(holds, settle) * 1e9:.5f}n 0 {step}",
                  "let clock = v(clkp)-v(clkn)", "let output_a = v(outp_a)-v(outn_a)",
                  "let output_b = v(outp_b)-v(outn_b)", "let input = v(inp)-v(inn)",
                  f"wrdata {name} clock output_a output_b input", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_pair(path):
    return measure.read_wrdata(path, ["clock", "output_a", "output_b", "input"])


def pair_record(path, frequency, holds=PAIR_HOLDS):
    waves = read_pair(path)
    try:
        return interleave.pair_figures(waves["time"], waves["clock"], waves["output_a"],
                                       waves["output_b"], waves["input"], CLOCK_PERIOD, frequency, holds)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from error


def cclk_figures(path):
    """Each channel's feedthrough over the trim's holds of one code."""
    waves = read_pair(path)
    found = []
    for name, output in (("a", "output_a"), ("b", "output_b")):
        try:
            figures = interleave.channel(waves["time"], waves["clock"], waves[output], waves["input"],
                                         CLOCK_PERIOD, TRIM_FREQUENCY, CCLK_HOLDS, name)
        except MeasurementError as error:
            raise MeasurementError(f"{path}, channel {name}: {error}") from error
        found.append(figures["feedthrough_db"])
    return found


def zero_codes(trim_a=8, trim_b=8):
    return {"trim_a": trim_a, "trim_b": trim_b, "skew": SKEW_ZERO, "gain_a": GAIN_ZERO,
            "gain_b": GAIN_ZERO}


def trim_header(env):
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    return header_at(header, env["SIGNOFF_TRIM_TEMP"], env["SIGNOFF_TRIM_VDD"])


def cclk_trim(env):
    """Both channels' Cclk codes, from the 16 codes in one session at the trim conditions."""
    folder = Path(env["SIGNOFF_DIR"])
    runs = [(zero_codes(code, code), CCLK_HOLDS, TRIM_FREQUENCY, f"cclk_{code_name(code)}.dat")
            for code in range(16)]
    text = pair_deck(trim_header(env), env["SIGNOFF_NETLIST"], runs)

    def session(where):
        return [cclk_figures(where / name) for _, _, _, name in runs]

    figures, record = cached_session(folder, "cclk.sp", text, session, "feedthrough_ab_db")
    if not isinstance(figures, list) or len(figures) != 16:
        raise MeasurementError(f"{record} holds {len(figures)} codes, not 16")
    chosen = []
    for index, name in enumerate("ab"):
        column = [pair[index] for pair in figures]
        chosen.append(measure.least_feedthrough(list(range(16)), column))
        for code, figure in enumerate(column):
            print(f"cclk trim channel {name} {code_name(code)}: feedthrough {figure:.2f} dB at the trim conditions")
    return chosen


def record(env, header, codes, frequency, name):
    """One pair record of 64 periods, measured; identical records are simulated once."""
    folder = Path(env["SIGNOFF_DIR"])
    # one waveform name for every record, so that the corner's own record at the trim conditions
    # is the search's record of the same codes
    step = IMAGE_STEP if frequency == IMAGE_FREQUENCY else "0.5p"
    text = pair_deck(header, env["SIGNOFF_NETLIST"], [(codes, PAIR_HOLDS, frequency, "record.dat")], step=step)
    figures, _ = cached_session(folder, f"{name}.sp", text,
                                lambda where: pair_record(where / "record.dat", frequency), "pair")
    if figures.get("borrowed_delay"):
        lender = "b" if figures["borrowed_delay"] == "a" else "a"
        print(f"note: {name}: channel {figures['borrowed_delay']}'s own clock-to-output delay left windows "
              f"that are not holds, so its windows follow channel {lender}'s delay")
    return figures


def solve(slopes, wanted):
    """The two code moves whose straight-line effects add up to the wanted change of skew and gain
    ratio; a pair of slopes that cannot tell the two apart fails."""
    (a, b), (c, d) = slopes
    values = [a, b, c, d, *wanted]
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"slopes {slopes} or wanted change {wanted} are not numbers")
    determinant = a * d - b * c
    if abs(determinant) <= 1e-3 * abs(a * d):
        raise MeasurementError(f"the skew and gain codes do not move the skew and gain ratio apart "
                               f"(slopes {slopes})")
    return ((d * wanted[0] - b * wanted[1]) / determinant, (a * wanted[1] - c * wanted[0]) / determinant)


def search(env, trim_a, trim_b):
    """Skew and gain codes at the trim conditions from at most six 19.0625 GHz records."""
    header = trim_header(env)
    tried = []

    def read(codes):
        for seen, found in tried:
            if seen == codes:
                return found
        figures = record(env, header, codes, IMAGE_FREQUENCY, f"search_{len(tried)}")
        tried.append((dict(codes), figures))
        print(f"search record {len(tried)}: {codes_text(codes)}: image {figures['image_dbc']:.2f} dBc, "
              f"skew {figures['skew_ps']:.3f} ps, gain ratio {figures['gain_ratio_db']:.4f} dB")
        return figures

    zero = zero_codes(trim_a, trim_b)
    first = read(zero)
    skew_end = read(dict(zero, skew=SKEW_END))
    end_a, end_b = interleave.split_gain(GAIN_END_STEPS)
    gain_end = read(dict(zero, gain_a=end_a, gain_b=end_b))

    # the gain codes move each channel's inverter current and with it its delay, and the skew code
    # moves each channel's share of the clock period and with it its settling, so each code moves
    # both figures and the two are solved together
    slopes = [[(skew_end["skew_ps"] - first["skew_ps"]) / (SKEW_END - SKEW_ZERO),
               (gain_end["skew_ps"] - first["skew_ps"]) / GAIN_END_STEPS],
              [(skew_end["gain_ratio_db"] - first["gain_ratio_db"]) / (SKEW_END - SKEW_ZERO),
               (gain_end["gain_ratio_db"] - first["gain_ratio_db"]) / GAIN_END_STEPS]]
    skew_move, gain_move = solve(slopes, [-first["skew_ps"], -first["gain_ratio_db"]])
    skew = min(max(round(SKEW_ZERO + skew_move), 0), SKEW_TOP)
    gain_a, gain_b = interleave.split_gain(round(gain_move))
    codes = dict(zero, skew=skew, gain_a=gain_a, gain_b=gain_b)
    figures = read(codes)

    # neighbours, in the direction that each residual points, while they are expected to help
    while len(tried) < MOST_RECORDS:
        move_skew, move_gain = (round(move) for move in solve(slopes, [-figures["skew_ps"],
                                                                        -figures["gain_ratio_db"]]))
        neighbour = dict(codes)
        if move_skew:
            neighbour["skew"] = min(max(codes["skew"] + (1 if move_skew > 0 else -1), 0), SKEW_TOP)
        if move_gain:
            # b's gain rises a step, or a's falls a step, by turns as split_gain leaves them
            if move_gain > 0:
                if codes["gain_b"] - GAIN_ZERO <= GAIN_ZERO - codes["gain_a"] and codes["gain_b"] < GAIN_TOP:
                    neighbour["gain_b"] += 1
                elif codes["gain_a"] > 0:
                    neighbour["gain_a"] -= 1
            else:
                if GAIN_ZERO - codes["gain_b"] <= codes["gain_a"] - GAIN_ZERO and codes["gain_b"] > 0:
                    neighbour["gain_b"] -= 1
                elif codes["gain_a"] < GAIN_TOP:
                    neighbour["gain_a"] += 1
        if neighbour == codes or any(neighbour == seen for seen, _ in tried):
            break
        next_figures = read(neighbour)
        if next_figures["image_dbc"] >= figures["image_dbc"]:
            break
        codes, figures = neighbour, next_figures
    best_codes, best = interleave.least_image([(seen, found["image_dbc"]) for seen, found in tried])
    return best_codes, tried


def main():
    env = environment()
    trim_a, trim_b = cclk_trim(env)
    codes, tried = search(env, trim_a, trim_b)
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    trimmed = record(env, header, codes, IMAGE_FREQUENCY, "corner_image")
    untrimmed = record(env, header, zero_codes(trim_a, trim_b), IMAGE_FREQUENCY, "corner_untrimmed")
    tone = record(env, header, codes, TRIM_FREQUENCY, "corner_tone")

    print(f"codes: {codes_text(codes)}")
    for name in WIDTHS:
        print(f"{name}_code = {codes[name]}")
    print(f"search_records = {len(tried)}")
    print(f"image_dbc = {trimmed['image_dbc']:.2f}")
    print(f"image_untrimmed_dbc = {untrimmed['image_dbc']:.2f}")
    print(f"skew_ps = {trimmed['skew_ps']:.4f}")
    print(f"skew_untrimmed_ps = {untrimmed['skew_ps']:.4f}")
    print(f"gain_ratio_db = {trimmed['gain_ratio_db']:.4f}")
    print(f"gain_ratio_untrimmed_db = {untrimmed['gain_ratio_db']:.4f}")
    print(f"thd_dbc = {tone['thd_dbc']:.2f}")
    for name in "ab":
        print(f"feedthrough_{name}_db = {tone[f'feedthrough_{name}_db']:.2f}")
        print(f"sample_error_{name}_lsb = {tone[f'sample_error_{name}_lsb']:.3f}")
        print(f"gain_{name}_db = {tone[f'gain_{name}_db']:.3f}")
    print(f"cpu_s = {trim.cpu_seconds():.0f}")


if __name__ == "__main__":
    command(main)
