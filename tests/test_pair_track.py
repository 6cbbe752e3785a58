import re

import pytest

from aegsampler.measure import MeasurementError
from aegsampler.pair_track import FIGURES, TEMPLATE, figures, pair_track_deck, summary

CODES = {"trim_a": 3, "trim_b": 12, "skew": 21, "gain_a": 6, "gain_b": 9}
LOG = "\n".join(f"{name} = {index + 0.5}" for index, name in enumerate(FIGURES)) + "\n"


def parameters(text):
    lines = [line for line in text.splitlines() if line.startswith(".param ta3=")]
    assert len(lines) == 1
    return {name: int(value) for name, value in re.findall(r"(\w+)=(\d+)", lines[0])}


def test_deck_takes_the_codes_header_and_netlist():
    text = pair_track_deck(TEMPLATE.read_text(), ".temp 105\n.param vdd=2.25", "cells.spice", CODES)
    lines = text.splitlines()
    assert lines[0].startswith("aegsampler_pair track mode")
    assert lines[1:4] == [".temp 105", ".param vdd=2.25", ".include cells.spice"]
    assert "$ROOT" not in text
    assert parameters(text) == {
        "ta3": 0, "ta2": 0, "ta1": 1, "ta0": 1, "tb3": 1, "tb2": 1, "tb1": 0, "tb0": 0,
        "k4": 1, "k3": 0, "k2": 1, "k1": 0, "k0": 1,
        "ga3": 0, "ga2": 1, "ga1": 1, "ga0": 0, "gb3": 1, "gb2": 0, "gb1": 0, "gb0": 1}


def test_channel_codes_are_not_swapped():
    swapped = dict(CODES, trim_a=CODES["trim_b"], trim_b=CODES["trim_a"])
    text = pair_track_deck(TEMPLATE.read_text(), "", "cells.spice", swapped)
    found = parameters(text)
    assert (found["ta3"], found["ta0"], found["tb3"], found["tb0"]) == (1, 0, 0, 1)


CODE_LINE = ".param ta3=1 ta2=0 ta1=0 ta0=0 tb3=1 tb2=0 tb1=0 tb0=0 k4=1 k3=0 k2=0 k1=0 k0=0 " \
            "ga3=1 ga2=0 ga1=0 ga0=0 gb3=1 gb2=0 gb1=0 gb0=0"


@pytest.mark.parametrize("template, message", [
    ("title\n.param side=1\n", "on 0 .param lines"),
    (f"title\n{CODE_LINE}\n{CODE_LINE}\n", "on 2 .param lines"),
    (f"title\n{CODE_LINE}\n.param gb0=1\n", "on 2 .param lines"),
    ("title\n" + CODE_LINE.replace(" k0=0", "") + "\n", "names"),
    (f"* no title\n{CODE_LINE}\n", "title line"),
])
def test_deck_refuses_a_bad_template(template, message):
    with pytest.raises(MeasurementError, match=message):
        pair_track_deck(template, "", "cells.spice", CODES)


def test_deck_refuses_a_code_out_of_range():
    with pytest.raises(MeasurementError, match="outside 0 to 31"):
        pair_track_deck(TEMPLATE.read_text(), "", "cells.spice", dict(CODES, skew=32))


def test_figures_are_read_and_repeats_must_agree():
    text = ("gain_lf_a_db        =  2.500000e+00\n"
            "s11_b_db            =  5.500000e+00 at=  9.440609e+09\n" + LOG)
    found = figures(text)
    assert found == {name: index + 0.5 for index, name in enumerate(FIGURES)}


@pytest.mark.parametrize("log, message", [
    (LOG.replace("s11_b_db = 5.5\n", ""), "did not print s11_b_db"),
    (LOG.replace("bandwidth_a_ghz = 0.5\n", ""), "did not print bandwidth_a_ghz"),
    (LOG + "gain_lf_b_db = 3.6\n", "disagree"),
    (LOG.replace("= 1.5", "= nan-ish"), "not a number"),
    (LOG + "Note: transient op started\n", "transient"),
])
def test_missing_repeated_garbled_or_transient_op_fails(log, message):
    with pytest.raises(MeasurementError, match=message):
        figures(log)


@pytest.mark.parametrize("s11_a, s11_b", [(-31.0, -24.0), (-24.0, -31.0)])
def test_summary_takes_the_worse_s11(s11_a, s11_b):
    found = {"bandwidth_a_ghz": 25.0, "bandwidth_b_ghz": 26.0, "gain_lf_a_db": -4.6, "gain_lf_b_db": -4.8,
             "s11_a_db": s11_a, "s11_b_db": s11_b}
    assert summary(found) == {"bandwidth_a_ghz": 25.0, "bandwidth_b_ghz": 26.0, "gain_lf_a_db": -4.6,
                              "gain_lf_b_db": -4.8, "s11_db": -24.0}
