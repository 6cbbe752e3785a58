import pytest

from aegsampler.measure import MeasurementError
from aegsampler.results import (BEGIN, END, MACRO_BEGIN, MACRO_END, extracted_cells, limit_words,
                                macro_views, meets, read_values,
                                replace_table, schematic_cells, table, view_words, worst,
                                worst_of_row)

ROWS = [{"name": "thd", "max": -34, "unit": "dBc"}, {"name": "bandwidth", "min": 20, "unit": "GHz"}]


@pytest.mark.parametrize("values", [[-38.0, -36.0], [-36.0, -38.0]])
def test_worst_against_a_max_is_the_largest_in_either_order(values):
    assert worst(values, "max") == -36.0


@pytest.mark.parametrize("values", [[21.0, 25.0], [25.0, 21.0]])
def test_worst_against_a_min_is_the_smallest_in_either_order(values):
    assert worst(values, "min") == 21.0


def test_table_takes_each_corner_and_marks_a_miss(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "thd,typical,-40,dBc,extracted\nthd,slow,-33,dBc,extracted\n"
                    "bandwidth,typical temp=-40,25,GHz,schematic\nbandwidth,typical temp=105,21,GHz,schematic\n")
    lines = table(ROWS[:1], *read_values(path), extracted=["sef"]).splitlines()
    assert lines[2] == "| thd | at most -34 | dBc | -40 | -33 |  | extracted blocks | **unmet** |"
    path.write_text("row,where,value,unit,netlist\n"
                    "bandwidth,typical temp=-40,25,GHz,schematic\nbandwidth,typical temp=105,21,GHz,schematic\n")
    lines = table(ROWS[1:], *read_values(path)).splitlines()
    assert lines[2] == "| bandwidth | at least 20 | GHz | 21 |  |  | schematic | met |"


def test_missing_and_garbled_values_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_values(tmp_path / "absent.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,netlist\nthd,typical,minus forty,schematic\n")
    with pytest.raises(MeasurementError):
        read_values(garbled)
    unnamed = tmp_path / "unnamed.csv"
    unnamed.write_text("row,where,value,netlist\nthd,typical,-40,\n")
    with pytest.raises(MeasurementError, match="no netlist"):
        read_values(unnamed)
    headless = tmp_path / "headless.csv"
    headless.write_text("thd;typical;-40\n")
    with pytest.raises(MeasurementError):
        read_values(headless)


def test_readme_table_is_replaced_between_the_markers():
    text = f"intro\n{BEGIN}\nold table\n{END}\nafter\n"
    assert replace_table(text, "new table") == f"intro\n{BEGIN}\nnew table\n{END}\nafter\n"
    with pytest.raises(MeasurementError, match="markers"):
        replace_table("no markers here", "new table")
    with pytest.raises(MeasurementError, match="markers"):
        replace_table(f"{END}\n{BEGIN}\n", "new table")


def test_extracted_cells_and_their_view(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "sef.spice").write_text("* sef, extracted by Magic\n.subckt sef a b\n")
    (netlists / "tia.schematic.spice").write_text("* tia\n")
    (netlists / "odd.spice").write_text("* odd, hand netlist\n")
    assert extracted_cells(netlists) == ["sef"]
    assert schematic_cells(netlists) == ["tia"]
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nthd,typical,-40,dBc,schematic\n")
    lines = table(ROWS[:1], *read_values(values), extracted=["sef"]).splitlines()
    assert lines[2].endswith("| extracted core | met |")
    configured = tmp_path / "configured.csv"
    configured.write_text("row,where,value,unit,netlist\nthd,typical,-40,dBc,configured\n")
    lines = table(ROWS[:1], *read_values(configured), extracted=["sef"]).splitlines()
    assert lines[2].endswith("| extracted blocks | met |")
    with pytest.raises(MeasurementError, match="no extracted netlist"):
        table(ROWS[:1], *read_values(configured))
    lines = table(ROWS[:1], *read_values(values)).splitlines()
    assert lines[2].endswith("| schematic | met |")
    with pytest.raises(MeasurementError, match="no netlists folder"):
        extracted_cells(tmp_path / "absent")
    with pytest.raises(MeasurementError, match="no netlists folder"):
        schematic_cells(tmp_path / "absent")


@pytest.mark.parametrize("values", [[-0.5, -3.0], [-3.0, -0.5]])
def test_signed_figure_under_a_positive_max_is_held_by_its_magnitude(values):
    row = {"name": "model_thd", "figure": "model.thd_error_db", "max": 2}
    assert meets(row, -1.5) and meets(row, 1.5)
    assert not meets(row, -2.5) and not meets(row, 2.5)
    assert worst_of_row(row, values) == -3.0
    assert meets({"name": "thd", "max": -34}, -44.0)


@pytest.mark.parametrize("values", [[2.5, -40.0, 20.0], [20.0, -40.0, 2.5]])
def test_two_sided_row_takes_the_figure_furthest_out(values):
    row = {"name": "droop", "figure": "model.droop_mv_per_ns", "min": -31, "max": 31}
    assert worst_of_row(row, values) == -40.0
    assert not meets(row, -40.0) and meets(row, 20.0)
    assert limit_words(row) == "-31 to 31"


def test_model_figures_name_their_view():
    labels = {"schematic"}
    assert view_words({"figure": "model.sfdr_db"}, labels, ["sef"]) == "model"
    assert view_words({"figure": "model.thd_error_db"}, labels, ["sef"]) == \
        "model against the extracted core"
    assert view_words({"figure": "model.droop_mv_per_ns"}, labels, ["sef"]) == "extracted core"
    assert view_words({"figure": "trimmed.thd_dbc"}, labels, []) == "schematic"


def test_macro_run_is_the_extracted_macro_and_keeps_its_own_markers(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "thd,typical,-47,dBc,layout\nthd,slow,-45,dBc,layout\n"
                    "thd,slow vdd=2.241,-44,dBc,configured\n")
    values, views = read_values(path)
    lines = table(ROWS[:1], values, macro_views(views)).splitlines()
    assert lines[2] == "| thd | at most -34 | dBc | -47 | -44 |  | extracted macro | met |"
    text = f"{BEGIN}\nblocks\n{END}\n{MACRO_BEGIN}\nold\n{MACRO_END}\n"
    replaced = replace_table(text, "new", MACRO_BEGIN, MACRO_END)
    assert replaced == f"{BEGIN}\nblocks\n{END}\n{MACRO_BEGIN}\nnew\n{MACRO_END}\n"


def test_a_schematic_figure_in_the_macro_run_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nthd,typical,-47,dBc,schematic\n")
    with pytest.raises(MeasurementError, match="not from its extraction"):
        macro_views(read_values(path)[1])


def test_pair_run_names_its_mixed_view_and_refuses_another_mix(tmp_path):
    from aegsampler.results import PAIR_NEW_CELLS, PAIR_VIEW, pair_views
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    for cell in PAIR_NEW_CELLS:
        (netlists / f"{cell}.schematic.spice").write_text("* schematic\n")
    views = pair_views({"image": {"schematic"}}, netlists)
    assert views == {"image": {PAIR_VIEW}}
    assert view_words({"figure": "pair_trimmed.image_dbc"}, views["image"], ()) == PAIR_VIEW
    assert view_words({"figure": "pair_model.sfdr_db"}, views["image"], ()) == "model"
    with pytest.raises(MeasurementError, match="comes from"):
        pair_views({"image": {"schematic", "extracted blocks"}}, netlists)
    (netlists / "sef.schematic.spice").write_text("* schematic\n")
    with pytest.raises(MeasurementError, match="as schematics"):
        pair_views({"image": {"schematic"}}, netlists)


def test_grid_table_keeps_each_place_and_marks_a_miss(tmp_path):
    from aegsampler.results import grid
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "image,slow temp=-40 vdd=2.25,-45.5,dBc,schematic\nimage,fast temp=105 vdd=2.75,-38.2,dBc,schematic\n"
        "image_untrimmed,fast temp=105 vdd=2.75,-30,dBc,schematic\n")
    lines = grid(tmp_path).splitlines()
    assert "| image | slow temp=-40 vdd=2.25 | -45.5 dBc | at most -40 | met |" in lines
    assert "| image | fast temp=105 vdd=2.75 | -38.2 dBc | at most -40 | **unmet** |" in lines
    assert "| image_untrimmed | fast temp=105 vdd=2.75 | -30 dBc | printed | printed |" in lines
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nnorow,slow,1,dB,schematic\n")
    with pytest.raises(MeasurementError, match="not a row"):
        grid(tmp_path)
    (spec / "values.csv").unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        grid(tmp_path)
