from pathlib import Path

import pytest

from aegsampler.measure import MeasurementError
from aegsampler.netlist import devices, read_devices

CASES = Path(__file__).parent / "cases"


def test_hierarchy_is_flattened_with_ngspice_names():
    found = read_devices(CASES / "hierarchy.sp")
    by_path = {device.path: device for device in found}
    assert set(by_path) == {"xdut.xp.xq1", "xdut.xp.xq2", "xdut.xm"}
    assert by_path["xdut.xp.xq2"].kind == "npn13g2"
    assert by_path["xdut.xp.xq2"].pins == {"c": "o", "b": "i", "e": "xdut.mid", "bn": "0"}
    assert by_path["xdut.xm"].pins == {"d": "xdut.mid", "g": "i", "s": "0", "b": "0"}


def test_instance_parameters_are_kept():
    found = {device.path: device.params for device in read_devices(CASES / "hierarchy.sp")}
    assert found["xdut.xp.xq1"] == {"nx": "2"}
    assert found["xdut.xp.xq2"] == {"nx": "2"}
    assert found["xdut.xm"]["l"] == "0.13u"


def test_spaced_parameters_and_params_keyword():
    text = ".subckt cell a b params: n=1\nxq a b a 0 npn13G2 Nx = 4 m= 1\n.ends\nx1 p q cell params: n=2\n"
    (device,) = devices(text)
    assert device.path == "x1.xq"
    assert device.pins == {"c": "p", "b": "q", "e": "p", "bn": "0"}
    assert device.params == {"nx": "4", "m": "1"}


def test_missing_ends_and_missing_file_fail(tmp_path):
    with pytest.raises(MeasurementError):
        devices(".subckt a x y\nr1 x y 1k\n")
    with pytest.raises(MeasurementError):
        read_devices(tmp_path / "absent.sp")


def test_wrong_node_count_fails():
    with pytest.raises(MeasurementError):
        devices("xq c b e npn13G2 Nx=1\n")
