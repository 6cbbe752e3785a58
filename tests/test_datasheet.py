import shutil
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from synthetic import sampler  # noqa: E402

from aegsampler.datasheet import build, collect, macro_rows, main, read_lef, render  # noqa: E402
from aegsampler.measure import MeasurementError  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"
SECOND = CASE / "second_draw.csv"
CONFIGS = (CASE / "spec.toml",)
README = CASE / "README.md"


@pytest.fixture(scope="module")
def held_wave():
    wave = sampler(periods=72, step=0.25e-12)
    return np.column_stack([wave["t"], wave["clock"], wave["out"], wave["inp"]])


@pytest.fixture
def run(tmp_path, held_wave):
    folder = tmp_path / "run"
    shutil.copytree(CASE / "run", folder)
    sim = folder / "spec" / "sim" / "typical" / "sim.dat"
    sim.parent.mkdir(parents=True)
    np.savetxt(sim, held_wave, header="time clock output input", comments="")
    return folder


def sheet_of(run):
    return render(collect(run, CONFIGS, README, SECOND)).splitlines()


def line_of(lines, start):
    found = [line for line in lines if line.startswith(start)]
    assert len(found) == 1, f"{len(found)} lines start with {start!r}"
    return found[0]


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("reverse", [False, True])
def test_min_typ_max_and_corners_land_in_their_columns(run, reverse):
    values = run / "spec" / "values.csv"
    head, *records = values.read_text().splitlines()
    values.write_text("\n".join([head, *(records[::-1] if reverse else records)]) + "\n")
    lines = sheet_of(run)
    assert line_of(lines, "| bandwidth | at least") == (
        "| bandwidth | at least 20 | 22 | 28.25 | 36 | GHz | slow, 2.25 V, 105 C | met |")
    assert line_of(lines, "| s11 | at most") == (
        "| s11 | at most -10 | -42 | -40 | -22 | dB | slow, 2.25 V, 105 C | met |")
    assert line_of(lines, "| bandwidth | 26 to") == (
        "| bandwidth | 26 to 30.5 | 22 to 25 | 31 to 36 | GHz | extracted core | signoff run, track bench |")
    assert line_of(lines, "| thd | at most") == "| thd | at most -34 | -45.5 | -44 | -42.5 | dBc | fast, 2.75 V, 105 C | met |"


def test_unmet_unmeasured_and_stretch_rows_are_marked(run):
    lines = sheet_of(run)
    assert line_of(lines, "| feedthrough_grid | at most").endswith("| **unmet** |")
    assert line_of(lines, "| feedthrough_grid | –").startswith("| feedthrough_grid | – | -40 to -28.5 | -45 |")
    assert line_of(lines, "| vce | at most").endswith(
        "| – | – | – | V | – | **not measured**, pending: the stress bench is not built yet |")
    assert line_of(lines, "| sfdr | at least").endswith("| met (stretch) |")
    assert line_of(lines, "| feedthrough_untrimmed | printed").endswith("| printed (stretch) |")
    assert line_of(lines, "| model_thd | 0.1 |").endswith(
        "| model against the extracted core | signoff run, model bench |")


def test_gain_spread_and_binary_codes(run):
    lines = sheet_of(run)
    assert ("The gain spreads over 0.600 dB, from 0.700 dB (slow, 2.25 V, 105 C) to 1.300 dB "
            "(fast, 2.75 V, 105 C).") in lines
    assert lines.count("| slow | 2.25 | -40 | – | 1000 | 0.800 |") == 1
    assert line_of(lines, "| typical | – | 1 |") == "| typical | – | 1 | 1001 |"
    assert line_of(lines, "| slow | – |") == "| slow | – | 3 | 1000 |"
    assert line_of(lines, "| typical | 1 |") == "| typical | 1 | 1 | 1101 |"
    assert line_of(lines, "| typical | 2.5 | 105 |") == "| typical | 2.5 | 105 | 1001 | -5.100 |"


@pytest.mark.parametrize("change, message", [
    (lambda run: (run / "spec" / "values.csv").unlink(), "values.csv: no such file"),
    (lambda run: edit(run / "spec" / "trimmed" / "slow" / "command.log", "gain_db = 0.800\n", ""),
     "slow/command.log: no gain_db line"),
    (lambda run: edit(run / "spec" / "trimmed" / "fast" / "command.log", "gain_db = 1.300", "gain_db = 1.3 dB"),
     "not understood"),
    (lambda run: edit(run / "spec" / "trimmed" / "fast" / "command.log", "gain_db = 1.300", "gain_db = nan"),
     "not finite"),
    (lambda run: edit(run / "spec" / "track" / "fast" / "command.log", "trim 0011", "trim 0010"),
     "printed twice"),
    (lambda run: edit(run / "spec" / "values.csv", "s11,slow temp=27", "s11,slow temp=warm"), "not a number"),
    (lambda run: edit(run / "report.json", '"spec.bandwidth": 22.0', '"spec.bandwidth": 23.0'),
     "not from the same run"),
    (lambda run: edit(run / "spec" / "track" / "slow" / "track_response.dat", "5.00000000e+09 ", "5.0e9 x "),
     "3 fields"),
    (lambda run: shutil.rmtree(run / "spec" / "model"), "no model bench folder"),
])
def test_missing_or_garbled_inputs_fail(run, change, message):
    change(run)
    with pytest.raises(MeasurementError, match=message):
        collect(run, CONFIGS, README, SECOND)


def test_two_builds_are_byte_identical(run, tmp_path):
    output = tmp_path / "doc" / "datasheet.md"
    with pytest.raises(MeasurementError, match="layout.png"):
        build(run, output, CONFIGS, README, SECOND)
    (tmp_path / "doc" / "plots").mkdir(parents=True, exist_ok=True)
    (tmp_path / "doc" / "plots" / "layout.png").write_bytes(b"\x89PNG\r\n\x1a\n")

    build(run, output, CONFIGS, README, SECOND)
    images = sorted((tmp_path / "doc" / "plots").glob("*.png"))
    first = [output.read_bytes(), *(image.read_bytes() for image in images)]
    build(run, output, CONFIGS, README, SECOND)
    assert [output.read_bytes(), *(image.read_bytes() for image in images)] == first
    assert len(images) == 5
    for image in images:
        if image.name != "layout.png":
            assert struct.unpack(">II", image.read_bytes()[16:24]) == (800, 360)
    text = output.read_text()
    assert text.splitlines()[2].startswith("This file is generated by `make datasheet`")
    assert "](plots/track_response.png)" in text



def second_run(tmp_path, codes):
    log = (CASE / "run" / "spec" / "trimmed" / "typical_sample_1" / "command.log").read_text()
    folder = tmp_path / "second"
    for name, code in codes.items():
        path = folder / "spec" / "trimmed" / name
        path.mkdir(parents=True)
        (path / "command.log").write_text(log.replace("code = 13", f"code = {code}"))
    return folder


def test_second_draw_is_recorded_and_joins_the_trim_codes(run, tmp_path):
    folder = second_run(tmp_path, {"typical": 9, "typical_temp_-40_vdd_2.25": 5,
                                   "typical_sample_10002": 14, "typical_sample_10001": 2})
    record = tmp_path / "second.csv"
    assert main(["datasheet", "--second-draw", str(folder), str(record)]) == 0
    assert record.read_text().splitlines()[2:] == ["10001,2,-55,-43.25", "10002,14,-55,-43.25"]
    lines = render(collect(run, CONFIGS, README, record)).splitlines()
    sentence = [line for line in lines if line.startswith("A second draw")]
    assert sentence and "trims to 0010, 1110." in sentence[0]
    assert "Over the 3 samples of both draws the code runs from 0010 to 1110." in sentence[0]


def test_second_draw_without_samples_or_record_fails(run, tmp_path):
    folder = second_run(tmp_path, {"typical": 9})
    assert main(["datasheet", "--second-draw", str(folder), str(tmp_path / "none.csv")]) == 1
    with pytest.raises(MeasurementError, match="no record of a second draw"):
        collect(run, CONFIGS, README, tmp_path / "absent.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(SECOND.read_text().replace("10001,", "ten,"))
    with pytest.raises(MeasurementError, match="not understood"):
        collect(run, CONFIGS, README, garbled)


MACRO = Path(__file__).resolve().parent / "cases" / "macro"


def test_lef_gives_the_size_and_each_pin_its_layers_and_edges():
    lef = read_lef(MACRO / "aegsampler.lef")
    assert (lef["width"], lef["height"]) == (342.0, 204.0)
    assert lef["pins"]["inp"] == {"layers": ["Metal4"], "edges": ["left"]}
    assert lef["pins"]["outp"] == {"layers": ["Metal2"], "edges": ["right"]}
    assert lef["pins"]["vcc"]["edges"] == ["left", "right"]


def test_macro_rows_take_the_worst_of_each_corner_and_fail_without_figures(tmp_path):
    macro = macro_rows(MACRO / "run", (MACRO / "macro.toml",))
    assert macro["verdict"] == "PASS"
    assert macro["rows"][0] == ["thd", "at most -34", "-47.26", "-45.1", "-50.2", "dBc", "met"]
    assert macro["rows"][1][2:5] == ["30.1", "25.4", "35.9"]
    assert macro["rows"][2][2:5] == ["–", "-44.9", "–"]
    folder = tmp_path / "run"
    shutil.copytree(MACRO / "run", folder)
    edit(folder / "spec" / "values.csv", "bandwidth,slow,25.4", "bandwidth,slow,19.5")
    assert macro_rows(folder, (MACRO / "macro.toml",))["rows"][1][-1] == "unmet"
    edit(folder / "spec" / "values.csv", "thd_dropped,slow vdd=2.241,-44.9,dBc,layout\n", "")
    with pytest.raises(MeasurementError, match="thd_dropped was not measured"):
        macro_rows(folder, (MACRO / "macro.toml",))
    shutil.rmtree(folder)
    shutil.copytree(MACRO / "run", folder)
    (folder / "report.json").unlink()
    with pytest.raises(MeasurementError, match="report.json"):
        macro_rows(folder, (MACRO / "macro.toml",))
    with pytest.raises(MeasurementError, match="values.csv"):
        macro_rows(MACRO / "run" / "absent", (MACRO / "macro.toml",))


def test_a_lef_without_size_or_pins_fails(tmp_path):
    lef = tmp_path / "broken.lef"
    lef.write_text((MACRO / "aegsampler.lef").read_text().replace("SIZE 342.000 BY 204.000 ;", ""))
    with pytest.raises(MeasurementError, match="SIZE"):
        read_lef(lef)
    lef.write_text("VERSION 5.7 ;\nMACRO aegsampler\n  SIZE 10 BY 10 ;\nEND aegsampler\n")
    with pytest.raises(MeasurementError, match="no pins"):
        read_lef(lef)


PAIR_LOG = """cclk trim channel a 0000: feedthrough -41.13 dB at the trim conditions
search record 1: trim_a 0010 trim_b 0011 skew 10000 gain_a 1000 gain_b 1000: image -46.14 dBc, skew -0.004 ps
note: trim session 3e327800c0ff: the figures of an identical session
codes: trim_a 0010 trim_b 0011 skew 01111 gain_a 0110 gain_b 1010
trim_a_code = 2
trim_b_code = 3
skew_code = 15
gain_a_code = 6
gain_b_code = 10
search_records = 5
image_dbc = -58.18
image_untrimmed_dbc = -46.14
skew_ps = -0.0199
gain_ratio_db = 0.0017
cpu_s = 908
"""


def test_pair_log_reads_its_figures_past_the_trim_lines(tmp_path):
    from aegsampler.datasheet import read_pair_log
    path = tmp_path / "command.log"
    path.write_text(PAIR_LOG)
    figures = read_pair_log(path)
    assert figures["skew_code"] == 15 and figures["image_dbc"] == -58.18 and figures["cpu_s"] == 908


@pytest.mark.parametrize("text, message", [
    (PAIR_LOG.replace("image_dbc = -58.18\n", ""), "no image_dbc"),
    (PAIR_LOG + "skew_ps = 0.1\n", "printed twice"),
    (PAIR_LOG.replace("gain_ratio_db = 0.0017", "gain_ratio_db = fast"), "line 14: .fast. is not a number"),
    (PAIR_LOG + "the pair did something\n", "not understood"),
])
def test_pair_log_refuses_a_missing_repeated_or_garbled_figure(tmp_path, text, message):
    from aegsampler.datasheet import read_pair_log
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_pair_log(path)
    with pytest.raises(MeasurementError, match="no such file"):
        read_pair_log(tmp_path / "none.log")
