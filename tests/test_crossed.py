from pathlib import Path

import pytest

from aegsampler.crossed import report, status
from aegsampler.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent


def write_run(folder, name, lines):
    run = folder / name / "spec"
    run.mkdir(parents=True)
    (run / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"{row},{where},{value},u,schematic\n" for row, where, value in lines))


def test_status_both_senses_and_both_sides():
    assert status({"max": -34}, -35.0) == "met"
    assert status({"max": -34}, -33.0) == "**missed**"
    assert status({"min": 20}, 19.9) == "**missed**"
    assert status({"min": 20}, 20.1) == "met"
    assert status({"max": 8, "stretch": True}, 9.0) == "printed"


def test_report_marks_a_miss_and_a_failed_run(tmp_path):
    write_run(tmp_path, "track@slow_hot", [("bandwidth", "slow_hot", 19.5), ("s11", "slow_hot", -20.0)])
    (tmp_path / "sim@fast_cold").mkdir()
    (tmp_path / "sim@fast_cold" / "sim.log").write_text("sim fast_cold: ngspice: Error: timestep\n")
    text = report(tmp_path, ROOT)
    assert "| track | slow_hot | bandwidth | 19.5 | GHz | at least 20 | schematic | **missed** | no |" in text
    assert "| track | slow_hot | s11 | -20 | dB | at most -10 | schematic | met | no |" in text
    assert "**failed**: sim fast_cold: ngspice: Error: timestep" in text


def test_block_bench_is_judged_by_its_own_rows(tmp_path):
    write_run(tmp_path, "block_follower_inverter@fast_cold", [("bandwidth", "fast_cold", 30.0)])
    assert "at least 25" in report(tmp_path, ROOT)


def test_report_refuses_garbled_input(tmp_path):
    with pytest.raises(MeasurementError, match="no crossed-corner runs"):
        report(tmp_path, ROOT)
    write_run(tmp_path, "track@nowhere", [("bandwidth", "x", 21.0)])
    with pytest.raises(MeasurementError, match="BENCH@CROSSING"):
        report(tmp_path, ROOT)


def test_report_refuses_unknown_row_and_text_value(tmp_path):
    write_run(tmp_path, "track@slow_hot", [("nosuchrow", "slow_hot", 1.0)])
    with pytest.raises(MeasurementError, match="not in the configurations"):
        report(tmp_path, ROOT)
    other = tmp_path / "second"
    other.mkdir()
    write_run(other, "track@slow_hot", [("bandwidth", "slow_hot", "fast")])
    with pytest.raises(MeasurementError, match="not a number"):
        report(other, ROOT)


def test_transient_operating_point_is_reported(tmp_path):
    write_run(tmp_path, "tia_loop@fast_cold", [("tia_stability", "fast_cold", 95.0)])
    (tmp_path / "tia_loop@fast_cold" / "spec" / "run.log").write_text("Note: Transient op started\n")
    assert "| tia_loop | fast_cold | tia_stability | 95 | deg | at least 45 | schematic | met | yes |" in \
        report(tmp_path, ROOT)


def test_extracted_core_is_named(tmp_path):
    write_run(tmp_path, "sim@slow_hot", [("power", "slow_hot", 98.0)])
    netlists = tmp_path / "sim@slow_hot" / "netlists"
    netlists.mkdir()
    (netlists / "sef.spice").write_text("* sef, extracted by Magic\n")
    assert "| sim | slow_hot | power | 98 | mW | at most 200 | extracted core | met | no |" in \
        report(tmp_path, ROOT)
