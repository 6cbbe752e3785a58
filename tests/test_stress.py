import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aegsampler import post, stress
from aegsampler.measure import MeasurementError, read_raw
from aegsampler.netlist import Device, read_devices
from aegsampler.stress import (Card, current_name, evaluate, needed_nodes, read_card,
                               running_figures, save_script, stress_figures)

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
PERIOD = 50e-12

# rcx + rci = 104 / nx ohm
CARD = Card("synthetic", "qx", ("'100/nx'", "4/nx"), {})


def _waves(values):
    return {f"v({node})": np.asarray(trace, dtype=float) for node, trace in values.items()}


def _npn(path, collector, base, emitter, **params):
    return Device("npn13g2", path, {"c": collector, "b": base, "e": emitter, "bn": "0"}, params)


NPN_A = _npn("qa", "ca", "ba", "ea", nx="1")
NPN_B = _npn("qb", "cb", "bb", "eb", nx="1")
LV = Device("sg13_lv_nmos", "m1", {"d": "d", "g": "g", "s": "0", "b": "0"}, {})


# terminal voltages

@pytest.mark.parametrize("order", [(NPN_A, NPN_B, LV), (NPN_B, NPN_A, LV)])
def test_stress_picks_the_worst_device_in_either_order(order):
    waves = _waves({
        "ca": [1.0, 1.9], "ea": [0.5, 0.4], "ba": [1.2, 1.1],
        "cb": [1.0, 1.2], "eb": [0.5, 0.8], "bb": [1.2, 0.6],
        "d": [0.2, 1.7], "g": [1.2, 0.0],
    })
    worst = stress_figures(waves, list(order))
    assert worst["vce_max_v"] == pytest.approx((1.5, "qa"))
    assert worst["veb_reverse_max_v"] == pytest.approx((0.2, "qb"))
    assert worst["lv_max_v"] == pytest.approx((1.7, "m1"))


def test_forward_biased_emitter_gives_a_negative_reverse_figure():
    waves = _waves({"ca": [2.0], "ea": [1.0], "ba": [1.8], "d": [0.1], "g": [0.5]})
    worst = stress_figures(waves, [NPN_A, LV])
    assert worst["veb_reverse_max_v"][0] == pytest.approx(-0.8)


def test_a_node_missing_from_the_waves_fails():
    with pytest.raises(MeasurementError):
        stress_figures(_waves({"ca": [1.0], "ea": [0.5]}), [NPN_A, LV])
    assert needed_nodes([NPN_A]) == ["ba", "ca", "ea"]


# model card

def _deck(folder, *libraries):
    deck = folder / "run.sp"
    deck.write_text("* run\n" + "".join(f".lib {path} {section}\n" for path, section in libraries))
    return deck


@pytest.mark.parametrize("section, nx, ohms", [
    ("hbt_typ", 1, 103.6),
    ("hbt_typ", 2, 51.8),
    ("hbt_wcs", 4, 13 * 1.21 + 12.9),
    ("hbt_bcs", 1, 4 * 13 * 0.79 + 4 * 12.9),
])
def test_kit_card_gives_rcx_plus_rci(tmp_path, section, nx, ohms):
    deck = _deck(tmp_path, (MODELS / "cornerMOSlv.lib", "mos_tt"), (MODELS / "cornerHBT.lib", section),
                 (MODELS / "cornerRES.lib", "res_typ"))
    card = read_card(deck)
    assert card.element == "qnpn13g2"
    assert Path(card.source).name == "sg13g2_hbt_mod.lib"
    assert card.collector_resistance(nx) == pytest.approx(ohms, rel=1e-9)


@pytest.mark.parametrize("nx, ohms", [(1, 80.0), (2, 40.0), (4, 20.0)])
def test_case_card_gives_rcx_plus_rci(tmp_path, nx, ohms):
    card = read_card(_deck(tmp_path, (CASES / "hbt_corners.lib", "hbt_case")))
    assert card.element == "qcase"
    assert card.collector_resistance(nx) == pytest.approx(ohms, rel=1e-12)


@pytest.mark.parametrize("section, message", [
    ("hbt_norcx", "vbic_rcx is not defined"),
    ("hbt_nocard", "defines npn13g2"),
    ("hbt_absent", "no section hbt_absent"),
])
def test_case_card_that_cannot_be_read_fails(tmp_path, section, message):
    with pytest.raises(MeasurementError, match=message):
        read_card(_deck(tmp_path, (CASES / "hbt_corners.lib", section))).collector_resistance(1)


def test_deck_without_an_hbt_library_fails(tmp_path):
    with pytest.raises(MeasurementError, match="defines npn13g2"):
        read_card(_deck(tmp_path, (MODELS / "cornerMOSlv.lib", "mos_tt")))
    with pytest.raises(MeasurementError, match="no such"):
        read_card(tmp_path / "absent.sp")
    with pytest.raises(MeasurementError, match="no such model library"):
        read_card(_deck(tmp_path, (tmp_path / "absent.lib", "hbt_typ")))


@pytest.mark.parametrize("text, value", [
    ("'13*(4/2)**1*0.79'", 20.54), ("{2^3}", 8.0), ("5000m", 5.0), ("2meg", 2e6), ("1e-6", 1e-6),
    ("-1.5u", -1.5e-6), ("3", 3.0),
])
def test_spice_expressions(text, value):
    assert evaluate(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["2x", "sqrt(4)", "a", "1/0", "'3*'"])
def test_spice_expressions_that_cannot_be_evaluated_fail(text):
    with pytest.raises(MeasurementError):
        evaluate(text)


# intrinsic vce and emitter current

def _grid(periods=10, dense=12e-12, step=0.25e-12):
    """Fine steps over the first 12 ps of each period, one step over the rest."""
    inside = np.concatenate((np.arange(0, dense, step), [dense]))
    return np.concatenate([number * PERIOD + inside for number in range(periods)] + [[periods * PERIOD]])


def _pulse(time, scales):
    """1 mA with a pulse of 5 mA x scale over 2 to 10 ps of each period.

    At scale 1 the period mean is 2 mA and the peak 6 mA; at 1.5 they are 2.5 and 8.5 mA."""
    phase = np.mod(time, PERIOD)
    shape = np.interp(phase, [0, 2e-12, 10e-12, 12e-12, PERIOD], [0, 5e-3, 5e-3, 0, 0])
    number = np.minimum((time / PERIOD * (1 + 1e-12)).astype(int), len(scales) - 1)
    return 1e-3 + shape * np.asarray(scales)[number]


def _running(time, devices, collector, current):
    waves = {"time": time}
    for device in devices:
        waves[f"v({device.pins['c']})"] = collector[device.path]
        if device.pins["e"] != "0":
            waves[f"v({device.pins['e']})"] = 0.2 + 0 * time
            waves[f"v({device.pins['c']})"] = collector[device.path] + 0.2
        waves[current_name(device, CARD)] = current[device.path]
    return waves


SAT_A = _npn("xa", "ca", "ba", "0", nx="2")
SAT_B = _npn("xb", "cb", "bb", "eb", nx="4")


def _saturation_case(b_vce):
    time = _grid()
    vce_a = np.full_like(time, 0.5)
    vce_a[time < 2 * PERIOD] = 0.1
    vce_a[np.argmin(abs(time - 300e-12))] = 0.3
    current_a = np.full_like(time, 4e-3)

    # xb drops to 0.09 mA per emitter at 0.02 V, which does not count
    low = (time >= 400e-12) & (time < 450e-12)
    vce_b = np.where(low, 0.02, b_vce)
    current_b = np.where(low, 0.36e-3, 2e-3)
    return time, {"xa": vce_a, "xb": vce_b}, {"xa": current_a, "xb": current_b}


@pytest.mark.parametrize("order", [(SAT_A, SAT_B), (SAT_B, SAT_A)])
@pytest.mark.parametrize("b_vce, expected, detail", [
    (0.40, (0.3 - 4e-3 * 52, "xa"), "nx 2, 2.000 mA per emitter, pin vce 0.3000 V, at 300.0 ps"),
    (0.10, (0.1 - 2e-3 * 26, "xb"), "nx 4, 0.500 mA per emitter, pin vce 0.1000 V, at 100.0 ps"),
])
def test_intrinsic_vce_of_a_saturated_device(order, b_vce, expected, detail):
    time, vce, current = _saturation_case(b_vce)
    found = running_figures(_running(time, order, vce, current), order, CARD)["vce_int_min_v"]
    assert found[0] == pytest.approx(expected[0], abs=1e-9)
    assert found[1] == expected[1]
    assert found[2] == detail


def test_nothing_conducting_fails():
    time, vce, current = _saturation_case(0.4)
    current = {name: 0.09e-3 + 0 * time for name in current}
    with pytest.raises(MeasurementError, match="0.1 mA per emitter"):
        running_figures(_running(time, [SAT_A, SAT_B], vce, current), [SAT_A, SAT_B], CARD)


@pytest.mark.parametrize("order", [(SAT_A, SAT_B), (SAT_B, SAT_A)])
@pytest.mark.parametrize("b_level, expected, peak", [
    (2.2e-3, (2.5, "xa"), "peak 8.500 mA"),
    (2.8e-3, (2.8, "xb"), "peak 2.800 mA"),
])
def test_period_mean_current_per_emitter(order, b_level, expected, peak):
    time = _grid()
    scales = [4.0, 1.0, 1.0, 1.0, 1.0, 1.5, 1.0, 1.0, 1.0, 1.0]

    # the grid is dense in the pulse, so a plain mean of the points reads high
    assert _pulse(time, scales).mean() > 1.5 * 2.5e-3
    current = {"xa": 2 * _pulse(time, scales), "xb": 4 * b_level + 0 * time}
    vce = {"xa": 1.0 + 0 * time, "xb": 1.0 + 0 * time}
    value, device, detail = running_figures(_running(time, order, vce, current), order, CARD)["ic_emitter_max_ma"]
    assert value == pytest.approx(expected[0], rel=1e-9)
    assert device == expected[1]
    assert peak in detail
    if device == "xa":
        assert "period from 250 ps" in detail


def test_period_mean_uses_whole_periods_only():
    time = _grid(periods=3)
    time = time[time <= 2.9 * PERIOD]
    current = {"xa": 2 * _pulse(time, [1.0] * 3), "xb": 4e-3 + 0 * time}
    vce = {"xa": 1.0 + 0 * time, "xb": 1.0 + 0 * time}
    with pytest.raises(MeasurementError, match="no whole clock period"):
        running_figures(_running(time, [SAT_A, SAT_B], vce, current), [SAT_A, SAT_B], CARD)


def test_missing_current_or_nx_fails():
    time, vce, current = _saturation_case(0.4)
    waves = _running(time, [SAT_A, SAT_B], vce, current)
    del waves[current_name(SAT_B, CARD)]
    with pytest.raises(MeasurementError, match="collector current of xb"):
        running_figures(waves, [SAT_A, SAT_B], CARD)

    waves = _running(time, [SAT_A, SAT_B], vce, current)
    for params, message in [({}, "xb has no nx"), ({"nx": "{n}"}, "n is not defined"),
                            ({"nx": "0"}, "nx 0"), ({"nx": "4", "m": "2"}, "m=2")]:
        device = SAT_B._replace(params=params)
        with pytest.raises(MeasurementError, match=message):
            running_figures(waves, [SAT_A, device], CARD)


# post step

def _write_raw(path, waves):
    names = list(waves)
    kinds = {name: "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
             for name in names}
    lines = ["Title: synthetic", "Date: none", "Command: ngspice-45", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(waves['time'])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kinds[name]}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(waves["time"])):
        lines.append(f"{point}\t{waves[names[0]][point]:.15e}")
        lines += [f"\t{waves[name][point]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


CELLS = """* cells
.subckt core c1 c2 e2 d g vcc gnd
xa c1 vcc gnd gnd npn13G2 Nx=2
xb c2 vcc e2 gnd npn13G2 Nx = 4
xm d g gnd gnd sg13_lv_nmos w=1u l=0.13u
.ends core
"""


@pytest.fixture()
def run_folder(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(f"* run\n.lib {CASES / 'hbt_corners.lib'} hbt_case\n.include cells.spice\n"
                                     "xdut ca cb eb d g vcc 0 core\n.end\n")
    time = _grid()
    late = time >= 2 * PERIOD
    base = {"v(vcc)": 2.5 + 0 * time, "v(d)": 0.2 + 0 * time, "v(g)": 1.2 + 0 * time, "v(eb)": 0.2 + 0 * time}
    _write_raw(tmp_path / "powerup.raw", {"time": time, **base, "v(ca)": 1.0 + 0 * time, "v(cb)": 1.3 + 0 * time})

    # xdut.xa: 40 ohm at nx 2, 0.35 V, 2.5 mA mean and 8.5 mA peak per emitter; xdut.xb: 20 ohm at
    # nx 4, 0.6 V, 0.5 mA per emitter
    running = {"time": time, **base, "v(ca)": np.where(late, 0.35, 1.0) + 0 * time, "v(cb)": 0.8 + 0 * time,
               "i(@q.xdut.xa.qcase[ic])": 2 * _pulse(time, [1.0] * 5 + [1.5] + [1.0] * 4),
               "i(@q.xdut.xb.qcase[ic])": 2e-3 + 0 * time}
    _write_raw(tmp_path / "running.raw", running)
    return tmp_path


def test_post_prints_every_figure_with_its_device(run_folder, capsys):
    post.stress(run_folder)
    printed = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in printed if " = " in line)
    assert float(figures["vce_max_v"]) == pytest.approx(1.1)
    assert float(figures["veb_reverse_max_v"]) == pytest.approx(-2.3)
    assert float(figures["lv_max_v"]) == pytest.approx(1.2)
    assert "worst device for vce_max: xdut.xb" in printed
    assert float(figures["ic_emitter_max_ma"]) == pytest.approx(2.5, abs=1e-4)
    assert float(figures["vce_int_min_v"]) == pytest.approx(0.35 - 17e-3 * 40, abs=1e-4)
    assert ("worst device for vce_int_min: xdut.xa (nx 2, 8.500 mA per emitter, pin vce 0.3500 V, "
            "at 252.0 ps)") in printed
    assert ("worst device for ic_emitter_max: xdut.xa (nx 2, period from 250 ps, "
            "peak 8.500 mA per emitter)") in printed


@pytest.mark.parametrize("garble", ["truncate", "text", "absent", "no current"])
def test_post_fails_on_a_bad_raw_file(run_folder, garble):
    path = run_folder / "running.raw"
    text = path.read_text()
    if garble == "truncate":
        path.write_text(text[: len(text) // 2])
    elif garble == "text":
        path.write_text("this is not a raw file\n")
    elif garble == "absent":
        path.unlink()
    else:
        path.write_text(text.replace("i(@q.xdut.xb.qcase[ic])", "i(@q.xdut.xb.qother[ic])"))
    with pytest.raises(MeasurementError):
        post.stress(run_folder)


def test_post_fails_without_nx(run_folder):
    (run_folder / "cells.spice").write_text(CELLS.replace("Nx = 4", ""))
    with pytest.raises(MeasurementError, match="xdut.xb has no nx"):
        post.stress(run_folder)


# save lists

def test_save_script_names_what_the_post_step_reads(run_folder, monkeypatch):
    monkeypatch.chdir(run_folder)
    assert stress.main(["stress", "saves.cmd"]) == 0
    script = (run_folder / "saves.cmd").read_text().splitlines()
    assert script[0] == "*ng_script"
    assert script[2] == "set stress_currents = ( @q.xdut.xa.qcase[ic] @q.xdut.xb.qcase[ic] )"
    assert "v(xdut.xa" not in script[1] and "v(ca)" in script[1] and "v(0)" not in script[1]

    (run_folder / "run.sp").unlink()
    assert stress.main(["stress", "saves.cmd"]) == 1
    assert not (run_folder / "saves.cmd").exists()


def test_saved_collector_current_is_the_kit_device_pin_current(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt pair c b gnd\nxq c b gnd gnd npn13G2 Nx=2\n.ends pair\n")
    (tmp_path / "run.sp").write_text(f"""* kit npn13G2 at 2 mA
.lib {MODELS / 'cornerHBT.lib'} hbt_typ
.include cells.spice
vc c 0 1.2
vb b 0 0.9
xdut c b 0 pair
.control
shell PYTHONPATH={ROOT} {sys.executable} -m aegsampler.stress saves.cmd
source saves.cmd
save $stress_nodes $stress_currents vc#branch
tran 1p 5p
write run.raw
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    card = read_card(tmp_path / "run.sp")
    (device,) = read_devices(tmp_path / "cells.spice", tmp_path / "run.sp")
    waves = read_raw(tmp_path / "run.raw", [current_name(device, card), "i(vc)", "v(b)", "v(c)"])
    assert waves[current_name(device, card)][-1] > 0.2e-3
    np.testing.assert_allclose(waves[current_name(device, card)], -waves["i(vc)"], rtol=1e-6)
