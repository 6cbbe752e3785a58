import pytest

from aegsampler.fingers import NetlistError, main, merge, number, parse_mos

NETLIST = """* mirror, extracted by Magic
.subckt mirror a b vcc gnd
X0 a g gnd gnd sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=1u pre_layout=0
X1 gnd g a gnd sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=5u l=1u pre_layout=0
X2 b g gnd gnd sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=1u pre_layout=0
X3 a g gnd gnd sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.5u pre_layout=0
C0 a gnd 1.5e-15
Xq1 vcc a b gnd npn13G2 Nx=2
.ends
""".splitlines()


def fields(line):
    head, *rest = line.split()
    return head, dict(field.split("=") for field in rest if "=" in field)


def test_fingers_on_one_pair_of_nets_merge_with_sums():
    merged = merge(NETLIST)
    mos = [line for line in merged if parse_mos(line)]
    assert len(mos) == 3
    name, values = fields(mos[0])
    assert name == "X0"
    assert mos[0].split()[1:6] == ["a", "g", "gnd", "gnd", "sg13_lv_nmos"]
    assert number(values["w"]) == pytest.approx(10e-6)
    assert values["ng"] == "2"
    # the second finger runs the other way round, so its source area is this device's drain area
    assert number(values["ad"]) == pytest.approx(2e-12)
    assert number(values["as"]) == pytest.approx(5e-12)
    assert number(values["pd"]) == pytest.approx(8e-6)
    assert number(values["ps"]) == pytest.approx(14e-6)
    assert values["l"] == "1u" and values["pre_layout"] == "0"


def test_other_nets_or_lengths_stay_apart_and_other_lines_stay():
    merged = merge(NETLIST)
    assert [line.split()[0] for line in merged if parse_mos(line)] == ["X0", "X2", "X3"]
    assert "C0 a gnd 1.5e-15" in merged
    assert "Xq1 vcc a b gnd npn13G2 Nx=2" in merged
    assert merged[0] == NETLIST[0] and merged[-1] == ".ends"


def test_numbers_with_scale_suffixes():
    assert number("2.5u") == pytest.approx(2.5e-6)
    assert number("1.07179n") == pytest.approx(1.07179e-9)
    assert number("3meg") == pytest.approx(3e6)
    assert number("0") == 0.0
    with pytest.raises(NetlistError):
        number("5 um")


def test_garbled_lines_fail():
    with pytest.raises(NetlistError, match="unparsed"):
        merge(["X0 a g gnd gnd sg13_lv_nmos w=5u l=1u stray"])
    with pytest.raises(NetlistError, match="no w"):
        merge(["X0 a g gnd gnd sg13_lv_nmos l=1u"])
    with pytest.raises(NetlistError, match="continuation"):
        merge(["X0 a g gnd gnd sg13_lv_nmos w=5u l=1u", "+ ad=1p"])


def test_command_writes_the_merged_netlist_and_fails_on_bad_input(tmp_path, capsys):
    source = tmp_path / "mirror.spice"
    source.write_text("\n".join(NETLIST) + "\n")
    target = tmp_path / "merged.spice"
    assert main(["fingers", str(source), str(target)]) == 0
    assert "4 MOS fingers merged into 3 devices" in capsys.readouterr().out
    assert target.read_text().count("sg13_lv_nmos") == 3
    assert main(["fingers", str(tmp_path / "absent.spice"), str(target)]) == 1
    headless = tmp_path / "headless.spice"
    headless.write_text("X0 a g gnd gnd sg13_lv_nmos w=5u l=1u\n")
    assert main(["fingers", str(headless), str(target)]) == 1
    assert main(["fingers", str(source)]) == 2
