import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("ci_times", ROOT / "scripts" / "ci_times.py")
ci_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ci_times)


def write(tmp_path, stages, pending=""):
    times = tmp_path / "times.tsv"
    times.write_text("".join(f"{name}\t{seconds}\t0\n" for name, seconds in stages))
    rows = tmp_path / "pending"
    rows.write_text(pending)
    return str(times), str(rows)


def test_within_budget_passes(tmp_path, capsys):
    assert ci_times.main(["x", *write(tmp_path, [("install", 300), ("build", 10)])]) == 0
    assert "| install | 300 | 300 | yes |" in capsys.readouterr().out


def test_one_second_over_fails_unless_listed(tmp_path):
    assert ci_times.main(["x", *write(tmp_path, [("install", 301)])]) == 1
    assert ci_times.main(["x", *write(tmp_path, [("install", 301)], "plan:time:install  slow mirror\n")]) == 0


def test_total_one_second_over_budget_fails(tmp_path):
    stages = [("signoff", 600)] * 6
    assert ci_times.main(["x", *write(tmp_path, stages)]) == 0
    assert ci_times.main(["x", *write(tmp_path, stages + [("install", 1)])]) == 1


@pytest.mark.parametrize("text", ["", "install\tlong\t0\n", "unknown\t3\t0\n", "install 3 0\n"])
def test_garbled_or_empty_times_fail(tmp_path, text):
    times = tmp_path / "times.tsv"
    times.write_text(text)
    with pytest.raises(ci_times.TimesError):
        ci_times.read(str(times))


def test_missing_file_fails(tmp_path):
    assert ci_times.main(["x", str(tmp_path / "none.tsv"), str(tmp_path / "none")]) == 1


def corners(tmp_path, text):
    path = tmp_path / "corners.tsv"
    path.write_text(text)
    return str(path)


def test_corner_points_and_times_are_printed(tmp_path, capsys):
    times, rows = write(tmp_path, [("characterise", 900)])
    table = corners(tmp_path, "typ_3p30V_27C\t54\t3.9\nslow_3p00V_125C\t54\t4.1\n")
    assert ci_times.main(["x", times, rows, table]) == 0
    out = capsys.readouterr().out
    assert "| characterise | 900 | 900 | yes |" in out
    assert "| typ_3p30V_27C | 54 | 3.9 |" in out and "| slow_3p00V_125C | 54 | 4.1 |" in out


def test_characterisation_one_second_over_fails(tmp_path):
    times, rows = write(tmp_path, [("characterise", 901)])
    assert ci_times.main(["x", times, rows, corners(tmp_path, "typ_3p30V_27C\t54\t3.9\n")]) == 1


def test_characterisation_without_corner_times_fails(tmp_path):
    times, rows = write(tmp_path, [("characterise", 10)])
    assert ci_times.main(["x", times, rows]) == 1
    assert ci_times.main(["x", times, rows, str(tmp_path / "none.tsv")]) == 1


@pytest.mark.parametrize("text", ["", "typ\t54\n", "typ\tmany\t3.9\n", "typ\t0\t3.9\n", "typ\t54\t-1\n"])
def test_garbled_corner_times_fail(tmp_path, text):
    with pytest.raises(ci_times.TimesError):
        ci_times.read_corners(corners(tmp_path, text))
