import pytest

from aegsampler.drops import DropsError, drops, main, parse_currents, parse_straps, worst

# metal7 worst case at 105 C, ohm per square
TOP = 0.015 * 1.3
TOP1 = 0.021 * 1.3

# a 100 um by 10 um metal7 strap between the centres of its end columns, pin on the left
LINE = """
strap vcc metal7 0 0 100.5 10
pin vcc metal7 0 0 0.5 10
"""


def solve(straps, currents):
    return drops(parse_straps(straps), parse_currents(currents))


def test_far_end_tap_reads_ten_squares():
    results = solve(LINE + "tap vcc tia metal7 100 0 100.5 10\n", "i_vcc_tia = 50e-3\n")
    drop, current = results["vcc"]["tia"]
    assert current == pytest.approx(0.05)
    assert drop == pytest.approx(10 * TOP * 0.05, rel=0.01)
    assert drop == pytest.approx(9.75e-3, rel=0.01)


def test_middle_tap_reads_half():
    results = solve(LINE + "tap vcc tia metal7 50 0 50.5 10\n", "i_vcc_tia = 50e-3\n")
    assert results["vcc"]["tia"][0] == pytest.approx(4.875e-3, rel=0.01)


def test_two_layers_through_a_via_add():
    straps = """
strap vcc metal7 0 0 50.5 10
strap vcc metal6 50 0 100.5 10
via vcc metal6 metal7 50 0 50.5 10
pin vcc metal7 0 0 0.5 10
tap vcc tia metal6 100 0 100.5 10
"""
    results = solve(straps, "i_vcc_tia = 50e-3\n")
    assert results["vcc"]["tia"][0] == pytest.approx(5 * (TOP + TOP1) * 0.05, rel=0.01)


def test_current_spreads_over_taps_by_area():
    # one column at the far end, three in the middle: a quarter of the current goes on
    straps = LINE + "tap vcc tia metal7 100 0 100.5 10\ntap vcc tia metal7 49.5 0 51 10\n"
    results = solve(straps, "i_vcc_tia = 40e-3\n")
    assert results["vcc"]["tia"][0] == pytest.approx(5 * TOP * 0.04 + 5 * TOP * 0.01, rel=0.01)


@pytest.mark.parametrize("flip", [False, True])
def test_worst_is_the_far_block_in_either_order(flip):
    taps = ["tap vcc sef metal7 50 0 50.5 10", "tap vcc driver metal7 100 0 100.5 10"]
    currents = ["i_vcc_sef = 40e-3", "i_vcc_driver = 10e-3"]
    if flip:
        taps.reverse()
        currents.reverse()
    results = solve(LINE + "\n".join(taps) + "\n", "\n".join(currents) + "\n")
    near = 5 * TOP * 0.05
    assert results["vcc"]["sef"][0] == pytest.approx(near, rel=0.01)
    assert results["vcc"]["driver"][0] == pytest.approx(near + 5 * TOP * 0.01, rel=0.01)
    assert worst(results) == {"vcc": "driver"}


def test_vcc_and_gnd_apart():
    straps = LINE + LINE.replace("vcc", "gnd") + (
        "tap vcc tia metal7 100 0 100.5 10\n"
        "tap gnd tia metal7 100 0 100.5 10\n")
    results = solve(straps, "i_vcc_tia = 50e-3\ni_gnd_tia = 20e-3\n")
    assert results["vcc"]["tia"][0] == pytest.approx(10 * TOP * 0.05, rel=0.01)
    assert results["gnd"]["tia"][0] == pytest.approx(10 * TOP * 0.02, rel=0.01)


def test_ngspice_measure_lines():
    log = """
i_vcc_tia           =  1.077600e-02 from=  5.000000e-10 to=  1.300000e-09
i_gnd_driver        =  1.584300e-02 from=  5.000000e-10 to=  1.300000e-09
i_supply            =  5.792100e-02 from=  5.000000e-10 to=  1.300000e-09
"""
    assert parse_currents(log) == {("vcc", "tia"): 1.0776e-2, ("gnd", "driver"): 1.5843e-2}


@pytest.mark.parametrize("straps, currents, message", [
    (LINE + "tap vcc tia metal7 101 0 102 10\n", "i_vcc_tia = 50e-3", "covers no metal7"),
    (LINE + "tap vcc tia metal6 100 0 100.5 10\n", "i_vcc_tia = 50e-3", "covers no metal6"),
    ("strap vcc metal7 0 0 100 10\ntap vcc tia metal7 99 0 100 10\n", "i_vcc_tia = 50e-3", "no pin"),
    (LINE + "tap vcc tia metal7 100 0 100.5 10\n", "i_vcc_sef = 50e-3", "no current i_vcc_tia"),
    (LINE + "tap vcc tia metal7 100 0 100.5 10\n", "i_vcc_tia = 50e-3\ni_gnd_tia = 50e-3", "no gnd tap"),
    (LINE + "strap vcc metal7 0 20 100 30\ntap vcc tia metal7 99 20 100 30\n", "i_vcc_tia = 50e-3",
     "reaches no vcc pin"),
    (LINE + "strap vcc metal7 0 0 10 1O\n", "i_vcc_tia = 50e-3", "not a number"),
    (LINE + "strap vcc metal8 0 0 10 10\n", "i_vcc_tia = 50e-3", "unknown layer"),
    (LINE + "wire vcc metal7 0 0 10 10\n", "i_vcc_tia = 50e-3", "unknown keyword"),
    (LINE + "strap vcc metal7 0 0 10\n", "i_vcc_tia = 50e-3", "takes 6 fields"),
    (LINE + "tap vcc tia metal7 100 0 100.5 10\nvia vcc metal6 metal7 0 0 1 1\n", "i_vcc_tia = 50e-3",
     "covers no metal6"),
    (LINE + "tap vcc tia metal7 100 0 100.5 10\n", "i_vcc_tia = 50e-3\ni_vcc_sef = 5e-3", "no vcc tap"),
    (LINE, "", "no i_vcc_ or i_gnd_ lines"),
    (LINE + "tap vcc tia metal7 100 0 100.5 10\n", "i_vcc_tia = 5O.0e-3", "not a number"),
    (LINE + "tap vcc tia metal7 100 0 100.5 10\n", "meas tran i_vcc_tia avg x from=0 to=1 failed!",
     "measure of i_vcc_tia failed"),
])
def test_slips_fail(straps, currents, message):
    with pytest.raises(DropsError, match=message):
        solve(straps, currents)


def test_command_line(tmp_path, capsys):
    straps = tmp_path / "top.straps"
    currents = tmp_path / "supply.log"
    table = tmp_path / "drops.md"
    straps.write_text(LINE + "tap vcc tia metal7 100 0 100.5 10\n")
    currents.write_text("i_vcc_tia = 50e-3\n")
    assert main([str(straps), str(currents), "--markdown", str(table)]) == 0
    assert "worst vcc drop 9.750 mV at tia" in capsys.readouterr().out
    assert "| vcc | tia | 50.00 | 9.75 |" in table.read_text()

    assert main([str(straps), str(currents), "--limit", "9"]) == 1
    assert main([str(straps), str(tmp_path / "missing.log")]) == 1
    assert "no such file" in capsys.readouterr().err
