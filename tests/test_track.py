import pytest

from aegsampler.measure import MeasurementError
from aegsampler.track import FIGURES, TEMPLATE, figures, track_deck

LOG = "\n".join(f"{name} = {index + 0.5}" for index, name in enumerate(FIGURES)) + "\n"


def test_deck_takes_the_code_header_and_netlist():
    text = track_deck(TEMPLATE.read_text(), ".temp 105\n.param vdd=2.25", "cells.spice", 11)
    lines = text.splitlines()
    assert lines[0].startswith("aegsampler track mode")
    assert lines[1:4] == [".temp 105", ".param vdd=2.25", ".include cells.spice"]
    assert "set trim_code = 11" in lines and "set trim_code = 8" not in lines
    assert "$ROOT" not in text


def test_deck_refuses_a_bad_code_or_template():
    with pytest.raises(MeasurementError, match="outside 0 to 15"):
        track_deck(TEMPLATE.read_text(), "", "cells.spice", 16)
    with pytest.raises(MeasurementError, match="title line"):
        track_deck("* no title\nset trim_code = 8\n", "", "cells.spice", 3)
    with pytest.raises(MeasurementError, match="0 times"):
        track_deck("title\nset something = 8\n", "", "cells.spice", 3)


def test_figures_are_read_and_repeats_must_agree():
    found = figures("noise before\n" + LOG + "gain_lf_db = 2.50000\n")
    assert found["bandwidth_ghz"] == 0.5 and found["noise_nv_rthz"] == 4.5


@pytest.mark.parametrize("log, message", [
    (LOG.replace("s11_db = 3.5\n", ""), "did not print s11_db"),
    (LOG + "gain_lf_db = 1\n", "disagree"),
    (LOG.replace("= 0.5", "= fast"), "not a number"),
    (LOG + "Note: transient op started\n", "transient"),
])
def test_missing_repeated_garbled_or_transient_op_fails(log, message):
    with pytest.raises(MeasurementError, match=message):
        figures(log)


def test_drawn_track_deck_needs_both_includes_to_leave_out():
    template = ("track\n.include $ROOT/spice/aegsampler.sp\n.include $ROOT/spice/wire_loads.sp\n"
                ".nodeset v(xdut.xbias.m0d)=0.42\nset trim_code = 8\n")
    text = track_deck(template, ".temp 27\n.param vdd=2.5", "/x/macro.spice", 3, drawn=True)
    assert "aegsampler.sp" not in text and "wire_loads" not in text
    assert "v(xdut.xbias_m0d)=0.42" in text and "set trim_code = 3" in text
    with pytest.raises(MeasurementError, match="not 2"):
        track_deck(template.replace(".include $ROOT/spice/wire_loads.sp\n", ""), "", "/x/macro.spice", 3,
                   drawn=True)
