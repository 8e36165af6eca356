# ----------------------------------------------------------------------
# test_thd_mismatch.py    Table of THD with each sample's own trim
# ----------------------------------------------------------------------
import sys

import pytest

from test_loopbreak import ROOT

sys.path.insert(0, str(ROOT / "records"))
import thd_mismatch  # noqa: E402


def write_run(runs, sample, log, seed=None):
    folder = runs / f"tt_sample_{sample}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    if seed is not None:
        (folder / "run.sp").write_text(f"* run at tt\n.option seed={seed} gmin=1e-15\n")
    return folder


def run_log(trim=29, thd=(-52.0, -50.5, -48.25, -45.0), why=None):
    lines = [f"trim_code = {trim}", "raw_mv = 49.9", "trim_mv = 0.62"]
    for code, value in zip(thd_mismatch.CODES, thd):
        lines.append(f"thd_trimmed: gain code {code}")
        lines.append(f"offset_mv_{code} = {0.1 * code}")
        if value is None:
            lines.append(why or "thd_trimmed: gain code 0 gives no THD")
        else:
            lines += [f"thd_db = {value}", f"thd_db_{code} = {value}"]
    return "\n".join(lines) + "\n"


def test_every_code_of_a_sample_is_read(tmp_path):
    write_run(tmp_path, 3, run_log(), seed=3)
    (sample,) = thd_mismatch.read_samples(tmp_path)
    assert sample["sample"] == 3 and sample["seed"] == 3 and sample["trim"] == 29
    assert sample["thd"] == {1: -52.0, 2: -50.5, 3: -48.25, 4: -45.0}
    assert sample["offset"][4] == pytest.approx(0.4)


def test_samples_come_in_numeric_order(tmp_path):
    for sample in (10, 2, 1):
        write_run(tmp_path, sample, run_log())
    assert [sample["sample"] for sample in thd_mismatch.read_samples(tmp_path)] == [1, 2, 10]


def test_a_miss_is_written_with_its_excess(tmp_path):
    write_run(tmp_path, 1, run_log(thd=(-52.0, -38.2, -48.0, -45.0)))
    lines = thd_mismatch.table(thd_mismatch.read_samples(tmp_path), "test", "stamp")
    assert "# miss: sample 1 code 2 at -38.2 dB, 1.8 dB over the limit" in lines
    row = next(line for line in lines if line.startswith("     1"))
    assert row.split()[-1] == "-38.2"


def test_values_below_the_limit_are_no_miss(tmp_path):
    write_run(tmp_path, 1, run_log(thd=(-40.5, -41.0, -60.0, -45.0)))
    lines = thd_mismatch.table(thd_mismatch.read_samples(tmp_path), "test", "stamp")
    assert not [line for line in lines if line.startswith("# miss")]
    assert "# every sample within the limit at every code" in lines


def test_a_code_without_thd_is_a_miss_with_its_cause(tmp_path):
    why = "recording: the two paths differ by 2 mV (VGA 2 mV, LNA 0.1 mV)"
    write_run(tmp_path, 1, run_log(thd=(-52.0, -50.0, None, -45.0), why=why))
    (sample,) = thd_mismatch.read_samples(tmp_path)
    assert 3 not in sample["thd"] and sample["why"][3] == [why]
    lines = thd_mismatch.table([sample], "test", "stamp")
    assert f"# miss: sample 1 code 3 gave no THD ({why})" in lines
    row = next(line for line in lines if line.startswith("     1"))
    assert row.split()[-1] == "-"


def test_header_names_the_command(tmp_path):
    write_run(tmp_path, 1, run_log())
    lines = thd_mismatch.table(thd_mismatch.read_samples(tmp_path), "make thd-mismatch", "stamp", 12.4)
    assert lines[0].startswith("# Written by make thd-mismatch (records/thd_mismatch.py")
    assert lines[0].endswith(", stamp")
    assert "# CPU time of the simulations: 12 s" in lines


def test_garbled_value_fails(tmp_path):
    write_run(tmp_path, 1, run_log().replace("thd_db_2 = -50.5", "thd_db_2 = -50.5x"))
    assert thd_mismatch.main([str(tmp_path), str(tmp_path / "table.txt")]) == 1
    assert not (tmp_path / "table.txt").exists()


def test_no_samples_fails(tmp_path):
    assert thd_mismatch.main([str(tmp_path), str(tmp_path / "table.txt")]) == 1


def test_cpu_time_sums_user_and_system(tmp_path):
    path = tmp_path / "cpu.txt"
    path.write_text("Command exited with non-zero status 1\n100.5 3.5\n")
    assert thd_mismatch.read_cpu(path) == pytest.approx(104.0)
    path.write_text("100.5\n")
    with pytest.raises(thd_mismatch.RecordError):
        thd_mismatch.read_cpu(path)
