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
    assert ci_times.main(["x", *write(tmp_path, [("install", 120), ("build", 10)])]) == 0
    assert "| install | 120 | 120 | yes |" in capsys.readouterr().out


def test_one_second_over_fails_unless_listed(tmp_path):
    assert ci_times.main(["x", *write(tmp_path, [("install", 121)])]) == 1
    assert ci_times.main(["x", *write(tmp_path, [("install", 121)], "plan:time:install  slow mirror\n")]) == 0


def test_block_one_second_over_its_five_minutes_fails(tmp_path):
    assert ci_times.main(["x", *write(tmp_path, [("block", 300)])]) == 0
    assert ci_times.main(["x", *write(tmp_path, [("block", 301)])]) == 1


def test_total_one_second_over_budget_fails(tmp_path):
    # the characterisation's 15 minutes as three more block stages, which need no corner table
    stages = [(name, minutes * 60) for name, minutes in ci_times.BUDGET_MINUTES.items() if name != "characterise"]
    stages += [("block", 300)] * 3
    assert sum(seconds for _, seconds in stages) == ci_times.TOTAL_MINUTES * 60
    folder = signoff_folder(tmp_path)
    assert ci_times.main(["x", *write(tmp_path, stages), "--signoff", folder]) == 0
    stages[0] = (stages[0][0], stages[0][1] - 1)
    assert ci_times.main(["x", *write(tmp_path, stages + [("block", 2)]), "--signoff", folder]) == 1


# SIGN-OFF GROUPS AND BENCH RUNS

CHECK_SECONDS = {"lock": 0.1, "drc": 5.5, "abutment": 5.7, "lvs": 0.7, "pex": 0.7, "lef": 0.1, "original": 0.2,
                 "routed": 0.0, "logic": 17.3, "liberty": 0.6, "arcs": 50.5, "spec": 47.3, "rebuilt": 0.2,
                 "goals": 0.0, "faults": 2.9}


def signoff_folder(tmp_path, seconds=None, runs=(("retention", "typ", 9.0), ("retention", "slow", 11.0),
                                                   ("weakhigh", "typ", 2.0))):
    import json
    import os
    folder = tmp_path / "signoff"
    folder.mkdir(parents=True, exist_ok=True)
    checks = {name: {"status": "pass", "seconds": value, "items": []}
              for name, value in (seconds or CHECK_SECONDS).items()}
    (folder / "report.json").write_text(json.dumps({"checks": checks}))
    for bench, corner, length in runs:
        run = folder / "spec" / bench / corner
        run.mkdir(parents=True, exist_ok=True)
        (run / "run.sp").write_text("* deck\n")
        (run / "run.log").write_text("log\n")
        os.utime(run / "run.sp", (1000.0, 1000.0))
        os.utime(run / "run.log", (1000.0 + length, 1000.0 + length))
    return str(folder)


def test_signoff_groups_and_bench_runs_are_printed(tmp_path, capsys):
    times, rows = write(tmp_path, [("signoff", 200)])
    assert ci_times.main(["x", times, rows, "--signoff", signoff_folder(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "| drawn | drc, abutment, lvs, pex, lef, original, routed | 12.9 | 300 | yes |" in out
    assert "| resimulation | logic, liberty, arcs | 68.4 | 900 | yes |" in out
    assert "| benches | spec, faults | 50.2 | 1500 | yes |" in out
    assert "| retention | 2 | 20.0 |" in out and "| weakhigh | 1 | 2.0 |" in out


def test_signoff_group_one_second_over_fails_unless_listed(tmp_path):
    seconds = dict(CHECK_SECONDS, spec=1500.0 - 2.9 + 1.0)
    times, rows = write(tmp_path, [("signoff", 700)])
    assert ci_times.main(["x", times, rows, "--signoff", signoff_folder(tmp_path, seconds)]) == 1
    times, rows = write(tmp_path, [("signoff", 700)], "plan:time:signoff_benches  long benches\n")
    assert ci_times.main(["x", times, rows, "--signoff", signoff_folder(tmp_path, seconds)]) == 0
    seconds = dict(CHECK_SECONDS, spec=1500.0 - 2.9)
    times, rows = write(tmp_path, [("signoff", 700)])
    assert ci_times.main(["x", times, rows, "--signoff", signoff_folder(tmp_path, seconds)]) == 0


def test_signoff_without_its_folder_fails(tmp_path):
    times, rows = write(tmp_path, [("signoff", 200)])
    assert ci_times.main(["x", times, rows]) == 1
    assert ci_times.main(["x", times, rows, "--signoff", str(tmp_path / "none")]) == 1


def test_signoff_report_without_a_group_check_fails(tmp_path):
    seconds = {name: value for name, value in CHECK_SECONDS.items() if name != "arcs"}
    with pytest.raises(ci_times.TimesError, match="no check arcs"):
        ci_times.read_signoff(signoff_folder(tmp_path, seconds))


@pytest.mark.parametrize("text", ["", "{", '{"checks": {"drc": {}}}', '{"checks": []}'])
def test_garbled_signoff_report_fails(tmp_path, text):
    folder = signoff_folder(tmp_path)
    (tmp_path / "signoff" / "report.json").write_text(text)
    with pytest.raises(ci_times.TimesError):
        ci_times.read_signoff(folder)


def test_bench_run_without_a_log_or_no_run_at_all_fails(tmp_path):
    folder = signoff_folder(tmp_path)
    (tmp_path / "signoff" / "spec" / "weakhigh" / "typ" / "run.log").unlink()
    with pytest.raises(ci_times.TimesError, match="no run.log"):
        ci_times.read_signoff(folder)
    with pytest.raises(ci_times.TimesError, match="no bench runs"):
        ci_times.read_signoff(signoff_folder(tmp_path / "empty", runs=()))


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
