"""The sweep's reading of a signoff sim run."""

import pytest

from model import sweep


def write_values(folder, text):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(text)


def test_values_of_a_run_that_missed_its_row(tmp_path):
    # a missed row still has its value, so the run itself went through
    write_values(tmp_path, "row,where,value,unit,netlist\nmodel_grid_phase_margin,tt,42.83,deg,schematic\n")
    assert sweep.judged_rows("tt", tmp_path) == {"model_grid_phase_margin": 42.83}


@pytest.mark.parametrize("text", [
    None,
    "",
    "row,where,value,unit,netlist\n",
    "row,where,value,unit,netlist\nmodel_grid_phase_margin,ss_cold,50.1,deg,schematic\n",
    "row,where,value,unit,netlist\nmodel_grid_phase_margin,tt,,deg,schematic\n",
    "row,where,value,unit,netlist\nmodel_grid_phase_margin,tt,nan,deg,schematic\n",
    "name,value\nmodel_grid_phase_margin,50\n",
], ids=["absent", "empty", "no_rows", "other_corner", "no_value", "nan", "other_columns"])
def test_unread_runs_fail(tmp_path, text):
    if text is not None:
        write_values(tmp_path, text)
    with pytest.raises(SystemExit):
        sweep.judged_rows("tt", tmp_path)
