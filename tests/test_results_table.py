# ----------------------------------------------------------------------
# test_results_table.py    Results by corner from a sign-off run
# ----------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import results_table  # noqa: E402

AT_MOST = {"name": "noise_ap", "max": 5, "unit": "uVrms", "about": "noise"}
AT_LEAST = {"name": "band_high", "min": 10000, "unit": "Hz", "about": "upper corner"}
WINDOW = {"name": "gain_step1", "min": 5.5, "max": 6.5, "unit": "dB", "about": "step"}
PRINTED = {"name": "offset_raw", "unit": "mV", "about": "raw"}

VALUES = """row,where,value,unit,netlist
noise_ap,tt gain=0,2.9,uVrms,schematic
noise_ap,tt gain=5,3.1,uVrms,schematic
noise_ap,fast_hot gain=5,3.3,uVrms,schematic
band_high,"slow_cold, sigma of 10 samples",15000,Hz,schematic
"""


@pytest.mark.parametrize("values", [[3.1, 2.9], [2.9, 3.1]])
def test_worst_below_a_maximum_is_the_largest(values):
    assert results_table.worst(AT_MOST, values) == 3.1


@pytest.mark.parametrize("values", [[15000, 22000], [22000, 15000]])
def test_worst_above_a_minimum_is_the_smallest(values):
    assert results_table.worst(AT_LEAST, values) == 15000


@pytest.mark.parametrize("values", [[5.9, 6.3], [6.3, 5.9]])
def test_worst_in_a_window_is_nearest_an_edge(values):
    assert results_table.worst(WINDOW, values) == 6.3


@pytest.mark.parametrize("values", [[-20.0, 10.0], [10.0, -20.0]])
def test_worst_without_limits_is_the_largest_magnitude(values):
    assert results_table.worst(PRINTED, values) == -20.0


def test_no_values_fail():
    with pytest.raises(results_table.TableError):
        results_table.worst(AT_MOST, [])


def test_values_by_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values = results_table.load_values(path)
    assert values["noise_ap"]["corners"]["tt"] == [2.9, 3.1]
    assert values["noise_ap"]["corners"]["fast_hot"] == [3.3]
    assert values["band_high"]["corners"]["slow_cold"] == [15000]


def test_a_run_printed_twice_counts_once(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "low,fast_hot sample 1,0.7357058,Hz,schematic\n"
                    "low,fast_hot sample 1,0.735706,Hz,schematic\n"
                    "low,fast_hot sample 2,0.79,Hz,schematic\n")
    values = results_table.load_values(path)
    assert values["low"]["corners"]["fast_hot"] == [0.7357058, 0.79]


@pytest.mark.parametrize("text", ["row,where\nnoise_ap,tt\n",
                                  "row,where,value,unit,netlist\nnoise_ap,tt,abc,uV,schematic\n",
                                  "row,where,value,unit,netlist\nnoise_ap,tt,nan,uV,schematic\n",
                                  "row,where,value,unit,netlist\nnoise_ap,,1.0,uV,schematic\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(results_table.TableError):
        results_table.load_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(OSError):
        results_table.load_values(tmp_path / "values.csv")


def test_readme_table_takes_each_corner_worst(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values = results_table.load_values(path)
    table = results_table.readme_table([AT_MOST], values, {"noise": "met on the schematic"})
    assert "| noise | <= 5 | 3.1 | - | 3.3 | uVrms | channel, VGA extracted | met on the schematic |" in table


def test_sheet_table_min_typ_max(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values = results_table.load_values(path)
    lines = results_table.sheet_table([AT_MOST], values).splitlines()
    tt = next(line for line in lines if line.startswith("noise_ap") and " tt " in line)
    assert tt.split()[2:5] == ["2.9", "3", "3.1"]


def test_status_of_a_garbled_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit |\n|---|---|\n| only | two |\n")
    with pytest.raises(results_table.TableError):
        results_table.load_status(path)


def test_markers_missing_fail():
    with pytest.raises(results_table.TableError):
        results_table.replace_between("no markers", "<a>", "<b>", "x", "README.md")


def test_project_rows_come_from_the_configuration(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('include = "x.toml"\n[[spec]]\nname = "psrr"\nfigure = "psrr.psrr_db"\nmin = 60\n')
    assert [row["name"] for row in results_table.project_rows(path)] == ["psrr"]
    path.write_text('include = "x.toml"\n')
    assert results_table.project_rows(path) == []
    path.write_text('[[spec]\nname = "psrr"\n')
    with pytest.raises(results_table.TableError):
        results_table.project_rows(path)
