import shutil
from pathlib import Path

import pytest

from aegsampler.measure import MeasurementError
from aegsampler.wires import main, measure, read_loads

CASES = Path(__file__).parent / "cases"
TOP = CASES / "wires_top.spice"
SCHEMATIC = CASES / "wires_schematic.spice"
LOADS = CASES / "wires_loads.spice"
LEAVES = ("wires_amp", "wires_load")
FEMTO = 1e-15


def copy_case(folder):
    for name in ("wires_top", *LEAVES):
        shutil.copy(CASES / f"{name}.spice", folder)
    return folder / "wires_top.spice"


def femto(wires):
    return {net: (wire.total / FEMTO, wire.ground / FEMTO) for net, wire in wires.items()}


def test_wire_is_top_less_blocks():
    found = femto(measure(TOP, SCHEMATIC, CASES))
    assert set(found) == {"in", "outp", "outn", "tp", "tn"}
    expected = {"tp": (5.7, 4.0), "tn": (5.2, 4.0), "in": (0.8, 0.8), "outp": (3.2, 3.0), "outn": (2.7, 2.5)}
    for net, (total, ground) in expected.items():
        assert found[net][0] == pytest.approx(total, abs=0.01), net
        assert found[net][1] == pytest.approx(ground, abs=0.01), net


def test_coupling_is_counted_on_both_nets():
    found = femto(measure(TOP, SCHEMATIC, CASES))
    assert found["tn"][0] - found["tn"][1] == pytest.approx(1.2, abs=0.01)
    assert found["tp"][0] - found["tp"][1] == pytest.approx(1.2 + 0.5, abs=0.01)
    assert found["outp"][0] - found["outp"][1] == pytest.approx(0.2, abs=0.01)
    assert found["outn"][0] - found["outn"][1] == pytest.approx(0.2, abs=0.01)


def test_capacitor_between_ports_on_one_net_is_left_out(tmp_path):
    copy_case(tmp_path)
    leaf = tmp_path / "wires_amp.spice"
    leaf.write_text(leaf.read_text().replace("C1 outp fb 7e-16", "C1 outp fb 9e-15"))
    found = femto(measure(tmp_path / "wires_top.spice", SCHEMATIC, tmp_path))
    assert found["tp"][0] == pytest.approx(5.7, abs=0.01)


def test_missing_leaf_fails(tmp_path):
    copy_case(tmp_path)
    (tmp_path / "wires_load.spice").unlink()
    with pytest.raises(MeasurementError, match="wires_load.spice"):
        measure(tmp_path / "wires_top.spice", SCHEMATIC, tmp_path)
    with pytest.raises(MeasurementError):
        measure(tmp_path / "absent.spice", SCHEMATIC, CASES)


@pytest.mark.parametrize("old, new", [("C1 tp tn 1.5e-15", "C1 tp tn 1.5e-1x5"),
                                      ("C6 in gnd 2.3e-15", "C6 in gnd"),
                                      ("C0 tp gnd 7e-15", "C0 tp gnd 1e-16")])
def test_garbled_or_negative_top_fails(tmp_path, old, new):
    top = copy_case(tmp_path)
    top.write_text(top.read_text().replace(old, new))
    with pytest.raises(MeasurementError):
        measure(top, SCHEMATIC, tmp_path)


def test_block_without_subckt_fails(tmp_path):
    copy_case(tmp_path)
    leaf = tmp_path / "wires_amp.spice"
    leaf.write_text(leaf.read_text().replace("wires_amp", "other_amp"))
    with pytest.raises(MeasurementError, match="no .subckt wires_amp"):
        measure(tmp_path / "wires_top.spice", SCHEMATIC, tmp_path)


def test_estimated_net_absent_from_top_fails(tmp_path):
    loads = tmp_path / "loads.sp"
    loads.write_text(LOADS.read_text() + "cwx xdut.nowhere 0 3f\n")
    arguments = [str(TOP), "--leaves", str(CASES), "--schematic", str(SCHEMATIC), "--loads", str(loads)]
    assert main(arguments) == 1


def test_write_round_trips(tmp_path):
    written = tmp_path / "loads.sp"
    arguments = [str(TOP), "--leaves", str(CASES), "--schematic", str(SCHEMATIC), "--loads", str(LOADS),
                 "--markdown", str(tmp_path / "wires.md"), "--write", str(written)]
    assert main(arguments) == 0
    loads = read_loads(written)
    assert [load.node for load in loads] == ["xdut.tp", "xdut.tn", "outp"]
    assert [load.farads / FEMTO for load in loads] == pytest.approx([5.7, 5.2, 3.2], abs=1e-9)
    text = written.read_text()
    assert text.startswith("* estimated wire loads of the synthetic top\n")
    assert text.count("python3 -m aegsampler.wires") == 1
    assert "| tp | 5.0 | 5.70 | 4.00 | 1.14 |" in (tmp_path / "wires.md").read_text()

    arguments[arguments.index("--loads") + 1] = str(written)
    assert main(arguments) == 0
    assert written.read_text().count("python3 -m aegsampler.wires") == 1
    assert read_loads(written) == loads
