import os
import re
import subprocess

import pytest

from aegsampler.measure import MeasurementError
from aegsampler.trim import bits, deck, drawn_option, drawn_text, header_at

HEADER = """* typical
.lib /kit/cornerHBT.lib hbt_typ_mismatch
.option seed=3
.temp -40
.param vdd=2.25
.param vddl=1.08
"""


def test_bits_follow_the_code():
    assert bits(8) == {"b0": 0, "b1": 0, "b2": 0, "b3": 1}
    assert bits(1) == {"b0": 1, "b1": 0, "b2": 0, "b3": 0}
    with pytest.raises(ValueError):
        bits(16)


def test_header_takes_the_trim_conditions_and_keeps_the_seed():
    trimmed = header_at(HEADER, "27", "2.5")
    assert ".temp 27\n" in trimmed and ".param vdd=2.5\n" in trimmed
    assert ".option seed=3" in trimmed and ".param vddl=1.08" in trimmed
    assert "-40" not in trimmed and "2.25" not in trimmed


def test_header_without_temperature_fails():
    with pytest.raises(MeasurementError):
        header_at(HEADER.replace(".temp -40\n", ""), "27", "2.5")


def test_deck_sets_every_code_before_its_run():
    text = deck(HEADER, "cells.spice", [(5, 16, "a.dat"), (8, 64, "b.dat")])
    runs = text.split("tran ")
    assert "alterparam b0=1" in runs[0] and "alterparam b2=1" in runs[0]
    assert "alterparam b3=1" in runs[1] and "alterparam b0=0" in runs[1]
    assert text.count("reset") == 2


DRAW_DECK = """draw check
{header}
.lib {models}/cornerMOSlv.lib mos_tt_mismatch
.lib {models}/cornerRES.lib res_typ_mismatch
.lib {models}/cornerHBT.lib hbt_typ_mismatch
vc c 0 {{vdd}}
xq1 c b 0 0 npn13G2 Nx=3
xq2 c b 0 0 npn13G2 Nx=3
xr1 c b 0 rppd w=1u l=4u b=0
xm1 c b 0 0 sg13_lv_nmos w=1u l=0.13u
xm2 c b 0 0 sg13_lv_nmos w=1u l=0.13u
.control
listing e
.endc
.end
"""


def drawn_devices(folder, name, header):
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
    init = folder / ".spiceinit"
    osdi = os.path.join(models, "..", "osdi")
    init.write_text("".join(f"osdi {osdi}/{name}.osdi\n" for name in ("psp103", "r3_cmc")))
    path = folder / name
    path.write_text(DRAW_DECK.format(header=header, models=models))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    lines = [line.split(":", 1)[1].strip() for line in result.stdout.splitlines()
             if re.match(r"\s*\d+\s*:\s*[qn]\.", line)]
    assert len(lines) == 5, result.stdout + result.stderr
    return lines


def test_one_seed_draws_the_same_devices_at_trim_and_corner_conditions(tmp_path):
    corner = ".option seed=4\n.temp -40\n.param vdd=2.25\n"
    trim = header_at(corner, "27", "2.5")
    first = drawn_devices(tmp_path, "trim.sp", trim)
    second = drawn_devices(tmp_path, "corner.sp", corner)
    other = drawn_devices(tmp_path, "other.sp", corner.replace("seed=4", "seed=5"))
    assert first == second
    assert first != other
    assert first[0].split()[-1] != first[1].split()[-1]


def test_drawn_text_leaves_out_the_top_and_the_estimates_and_flattens_inner_nodes():
    text = ("title\n.include $ROOT/spice/aegsampler.sp\n.include /x/spice/wire_loads.sp\n"
            ".include $ROOT/benches/stimulus.sp\n.nodeset v(xdut.vbn)=1.35 v(xdut.xbias.m0d)=0.42\n")
    body, dropped = drawn_text(text)
    assert dropped == 2
    assert "aegsampler.sp" not in body and "wire_loads" not in body
    assert ".include $ROOT/benches/stimulus.sp" in body
    assert "v(xdut.vbn)=1.35 v(xdut.xbias_m0d)=0.42" in body


def test_drawn_option_takes_only_drawn():
    assert drawn_option(["--drawn"]) and not drawn_option([])
    with pytest.raises(MeasurementError, match="unknown"):
        drawn_option(["--drwan"])


RUNS = [(code, 16, f"trim_{code:04b}.dat") for code in range(16)]


def test_identical_trim_sessions_run_once_and_a_changed_include_runs_again(tmp_path, monkeypatch):
    import aegsampler.trim as trim
    runs = []
    monkeypatch.setattr(trim, "run_ngspice", lambda folder, name, text: runs.append(folder))
    monkeypatch.setattr(trim, "measure_run", lambda path, holds: {"feedthrough_db": -40.0 - len(runs)})
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells of bench trimmed\n.subckt a x\nr1 x 0 1k\n.ends\n")
    text = f"title\n* slow\n.temp 27\n.include {netlist}\n"
    first = trim.trim_figures(tmp_path / "one", text, RUNS, tmp_path / "sessions")
    other = tmp_path / "other_cells.spice"
    other.write_text("* cells of bench track\n.subckt a x\nr1 x 0 1k\n.ends\n")
    second_text = text.replace("* slow", "* slow temp=105").replace(str(netlist), str(other))
    second = trim.trim_figures(tmp_path / "two", second_text, RUNS, tmp_path / "sessions")
    assert len(runs) == 1 and first == second == [-41.0] * 16
    netlist.write_text("* cells of bench track\n.subckt a x\nr1 x 0 1k\n.ends\n")
    netlist.write_text("* cells of bench track\n.subckt a x\nr1 x 0 2k\n.ends\n")
    third = trim.trim_figures(tmp_path / "three", text, RUNS, tmp_path / "sessions")
    assert len(runs) == 2 and third == [-42.0] * 16


def test_a_garbled_trim_record_fails(tmp_path):
    import aegsampler.trim as trim
    text = "title\n.temp 27\n"
    sessions = tmp_path / "sessions"
    sessions.mkdir()
    (sessions / f"{trim.session_key(text)}.json").write_text('{"feedthrough_db": [-40.0, -41.0]}')
    with pytest.raises(MeasurementError, match="not 16"):
        trim.trim_figures(tmp_path, text, RUNS, sessions)
