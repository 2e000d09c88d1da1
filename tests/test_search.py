# ==============================================================================
# tests/test_search.py       Worst-case search driver and its charge-pump problem
# ==============================================================================

import dataclasses
import subprocess
import sys
import tomllib
from pathlib import Path

import optuna
import pytest
from optuna.trial import TrialState

from kaitune import bench, checks, cp_charge, records, search

ROOT = Path(__file__).resolve().parent.parent
CASES = "tt,slow_hot,fast_cold"

# three points of a right triangle; the point nearest all of them is the middle of the
# hypotenuse, (0, 0), where the worst squared distance is exactly 1
POINTS = {"tt": (1.0, 0.0), "slow_hot": (-1.0, 0.0), "fast_cold": (0.0, 1.0)}

optuna.logging.set_verbosity(optuna.logging.ERROR)


# ------------------------------------------------------------------------------
# Analytic problem
# ------------------------------------------------------------------------------

def read_values(record):
    with open(record, "rb") as file:
        return tomllib.load(file)


def distances(record, folder, cases):
    values = read_values(record)
    return search.Evaluation({case.label: (values["x"] - POINTS[case.label][0]) ** 2
                              + (values["y"] - POINTS[case.label][1]) ** 2 for case in cases})


def bowl(evaluate=distances, constraints=(), target=None):
    return search.Problem(
        name="bowl",
        parameters=(search.Parameter("x", -2.0, 2.0), search.Parameter("y", -2.0, 2.0)),
        record_name="bowl.toml",
        banner=("# " + "=" * 78, "# bowl.toml  Record of the test problem", "# " + "=" * 78),
        record_body=lambda values: "".join(f"{name} = {value!r}\n" for name, value in values.items()),
        evaluate=evaluate,
        cases=CASES,
        figure="squared distance",
        constraints=constraints,
        target=target,
    )


def study_of(problem, tmp_path, trials, seed=1, cases=CASES, **options):
    lines = []
    study = search.run(problem, search.parse_cases(cases), trials, seed, tmp_path, log=lines.append, **options)
    return study, lines


def states(study):
    return [trial.state for trial in study.trials]


# ------------------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------------------

def test_worst_case_optimum_is_found(tmp_path):
    # 80 trials, seed 1: within 5 % of the minimax value and 0.1 of its point
    study, _ = study_of(bowl(), tmp_path / "a", 80)
    leader = search.best(study)
    assert len(study.trials) == 80
    assert 1.0 - 1e-9 <= leader.value <= 1.05
    assert abs(leader.params["x"]) <= 0.1 and abs(leader.params["y"]) <= 0.1
    assert leader.value == pytest.approx(max(leader.user_attrs["figures"].values()))

    again, _ = study_of(bowl(), tmp_path / "b", 80)
    assert search.best(again).params == leader.params


def test_worst_picks_the_largest_in_both_orders():
    assert search.worst({"tt": 1.0, "slow_hot": 3.0}) == ("slow_hot", 3.0)
    assert search.worst({"slow_hot": 3.0, "tt": 1.0}) == ("slow_hot", 3.0)
    assert search.worst({"tt": 3.0, "slow_hot": 1.0}) == ("tt", 3.0)
    assert search.worst({"tt": -5.0, "slow_hot": -1.0}) == ("slow_hot", -1.0)


@pytest.mark.parametrize("figures", [{"tt": 2.0, "slow_hot": 7.0, "fast_cold": 1.0},
                                     {"tt": 7.0, "slow_hot": 2.0, "fast_cold": 1.0}])
def test_trial_scores_its_worst_case(tmp_path, figures):
    study, _ = study_of(bowl(lambda record, folder, cases: search.Evaluation(dict(figures))), tmp_path, 1)
    trial = study.trials[0]
    assert trial.value == 7.0
    assert trial.user_attrs["worst_case"] == max(figures, key=figures.get)


# ------------------------------------------------------------------------------
# Failed trials
# ------------------------------------------------------------------------------

def test_failed_bench_run_fails_the_trial_and_the_study_goes_on(tmp_path):
    def evaluate(record, folder, cases):
        if read_values(record)["x"] < 0:
            raise bench.BenchError(folder, "ngspice exited with 1")
        return distances(record, folder, cases)

    study, lines = study_of(bowl(evaluate), tmp_path, 12)
    failed = [trial for trial in study.trials if trial.state == TrialState.FAIL]
    complete = [trial for trial in study.trials if trial.state == TrialState.COMPLETE]
    assert len(study.trials) == 12 and failed and complete
    for trial in failed:
        assert trial.value is None and trial.params["x"] < 0
        assert trial.user_attrs["failure"].startswith("BenchError: ngspice exited with 1")
        assert f"trial {trial.number}: failed, BenchError" in "\n".join(lines)
    assert all(trial.value > 0 for trial in complete)
    assert search.best(study).params["x"] >= 0


def test_any_evaluator_exception_fails_the_trial(tmp_path):
    def evaluate(record, folder, cases):
        return 1 / 0

    study, _ = study_of(bowl(evaluate), tmp_path, 3)
    assert states(study) == [TrialState.FAIL] * 3
    assert study.trials[0].user_attrs["failure"].startswith("ZeroDivisionError")
    assert search.best(study) is None


@pytest.mark.parametrize("figures, reason", [
    ({"tt": 1.0, "slow_hot": 2.0}, "no figure for case fast_cold"),
    ({"tt": 1.0, "slow_hot": float("nan"), "fast_cold": 1.0}, "figure of case slow_hot is nan"),
    ({"tt": 1.0, "slow_hot": "4.2 %", "fast_cold": 1.0}, "figure of case slow_hot is '4.2 %'"),
    ({"tt": 1.0, "slow_hot": None, "fast_cold": 1.0}, "figure of case slow_hot is None"),
    ({"tt": 1.0, "slow_hot": True, "fast_cold": 1.0}, "figure of case slow_hot is True"),
    ({"tt": 1.0, "slow_hot": 2.0, "fast_cold": 1.0, "fast_hot": 0.5}, "a case not asked for: fast_hot"),
])
def test_garbled_or_missing_figure_fails_the_trial(tmp_path, figures, reason):
    study, _ = study_of(bowl(lambda record, folder, cases: search.Evaluation(dict(figures))), tmp_path, 1)
    trial = study.trials[0]
    assert trial.state == TrialState.FAIL and trial.value is None
    assert reason in trial.user_attrs["failure"]


# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------

def test_constraint_holds_against_a_better_objective(tmp_path):
    # x at least 0.5: the feasible optimum is (0.5, 0) with a worst case of 2.25, and every
    # trial below that is infeasible
    def evaluate(record, folder, cases):
        evaluation = distances(record, folder, cases)
        evaluation.constraints = {"x_least": 0.5 - read_values(record)["x"]}
        return evaluation

    study, lines = study_of(bowl(evaluate, constraints=("x_least",)), tmp_path, 40)
    leader = search.best(study)
    assert leader.params["x"] >= 0.5 and leader.constraints == {"x_least": pytest.approx(0.5 - leader.params["x"])}
    assert leader.value >= 2.25
    better = [trial for trial in study.trials if trial.value is not None and trial.value < leader.value]
    assert better and all(trial.constraints["x_least"] > 0 for trial in better)
    assert any("infeasible (x_least +" in line for line in lines)


def test_best_skips_an_infeasible_trial():
    study = optuna.create_study()
    study.add_trial(optuna.trial.create_trial(value=0.5, constraints={"area": 0.1}))
    study.add_trial(optuna.trial.create_trial(value=2.0, constraints={"area": 0.0}))
    study.add_trial(optuna.trial.create_trial(value=3.0, constraints={"area": -1.0}))
    study.add_trial(optuna.trial.create_trial(state=TrialState.FAIL))
    assert search.best(study).number == 1


def test_missing_constraint_fails_the_trial(tmp_path):
    study, _ = study_of(bowl(constraints=("x_least",)), tmp_path, 1)
    assert study.trials[0].state == TrialState.FAIL
    assert "no value for constraint x_least" in study.trials[0].user_attrs["failure"]


# ------------------------------------------------------------------------------
# Resuming
# ------------------------------------------------------------------------------

def test_resumed_study_continues_its_count(tmp_path):
    first, _ = study_of(bowl(), tmp_path, 4)
    before = [trial.params for trial in first.trials]
    resumed, lines = study_of(bowl(), tmp_path, 7)
    assert [trial.number for trial in resumed.trials] == list(range(7))
    assert [trial.params for trial in resumed.trials[:4]] == before
    assert "4 trials held, 3 to run" in lines[0]
    assert sorted(path.name for path in (tmp_path / "bowl").glob("trial_*")) == [f"trial_{n:04d}" for n in range(7)]

    again, lines = study_of(bowl(), tmp_path, 7)
    assert len(again.trials) == 7 and "7 trials held, 0 to run" in lines[0]


def test_trial_left_running_counts_as_failed(tmp_path):
    study_of(bowl(), tmp_path, 2)
    storage = optuna.storages.JournalStorage(
        optuna.storages.journal.JournalFileBackend(str(tmp_path / "bowl" / search.JOURNAL)))
    optuna.load_study(study_name="bowl", storage=storage).ask()
    resumed, lines = study_of(bowl(), tmp_path, 4)
    assert states(resumed)[2] == TrialState.FAIL and len(resumed.trials) == 4
    assert "trial 2: failed, interrupted in an earlier run" in lines


def test_resume_with_another_seed_or_cases_is_refused(tmp_path):
    study_of(bowl(), tmp_path, 2)
    with pytest.raises(ValueError, match="started with seed 1, not 2"):
        study_of(bowl(), tmp_path, 3, seed=2)
    with pytest.raises(ValueError, match="started with cases"):
        study_of(bowl(), tmp_path, 3, cases="tt,slow_hot")


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def test_cases_of_corners_crossings_and_samples():
    cases = search.parse_cases("tt, fast_hot_low,slow_hot:2026122501-2026122503")
    assert [case.label for case in cases] == ["tt", "fast_hot_low", "slow_hot:2026122501",
                                              "slow_hot:2026122502", "slow_hot:2026122503"]
    low = cases[1].bench_corner()
    assert (low.process, low.vdd, low.temp, low.res) == ("ff", 1.08, 125.0, "bcs")
    assert cases[0].bench_seed() == bench.SEED


def test_sample_reads_the_kits_mismatch_sections_with_its_seed():
    (case,) = search.parse_cases("slow_hot:2026122501")
    lines = bench.header(case.bench_corner(), case.bench_seed())
    for section in ("mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch"):
        assert any(line.endswith(f" {section}") for line in lines)
    assert ".option seed=2026122501" in lines and ".temp 125.0" in lines


@pytest.mark.parametrize("text, reason", [
    ("nokit", "corner 'nokit' is not known"),
    ("tt,,slow_hot", "empty entry"),
    ("", "empty entry"),
    ("tt:abc", "is not CORNER"),
    ("slow_hot:5-2", "seeds must rise"),
    ("slow_hot:0", "seeds must rise"),
    ("tt:1-5000", "more than 1000"),
    ("tt,tt", "case tt is listed twice"),
])
def test_bad_case_list_is_refused(text, reason):
    with pytest.raises(ValueError, match=reason):
        search.parse_cases(text)


# ------------------------------------------------------------------------------
# Charge pump, with the bench replaced by written waveforms
# ------------------------------------------------------------------------------

COMMITTED = {"pair_area": 0.6, "pair_ratio": 3.75, "bop_w": 5.0, "bon_units": 10, "no0_w": 0.6}


def write_wave(path, start, step):
    rows = [f"{time * 1e-9:.8e} {start + (step if time > 500 else 0.0):.10e}" for time in (0, 499, 500, 501, 520)]
    path.write_text("\n".join(rows) + "\n")


def fake_bench(calls, charges=None, garble=None):
    """A stand-in for bench.run that writes the cp_charge files: 50 fC everywhere, except charges
    {(held, kind): fC}; garble names a file to write unparsed or, with a None value, to leave out."""
    charges = charges or {}

    def run(deck_text, corner, folder, netlists=(), params=None, expect=(), seed=bench.SEED):
        calls.append((corner, seed, Path(netlists[0])))
        folder = Path(folder)
        folder.mkdir(parents=True)
        (folder / "cp_charge_cload.txt").write_text(" 1.0 30.0\n")
        names = [(held, kind) for held in cp_charge.HELD for kind in cp_charge.KINDS]
        names += [(600, "short_up"), (600, "short_dn")]
        for held, kind in names:
            name = f"cp_charge_{held}_{kind}.txt"
            if garble and name in garble:
                if garble[name] is not None:
                    (folder / name).write_text(garble[name])
                continue
            charge = charges.get((held, kind), {"base": 0.0, "both": 0.0}.get(kind, 15.0 if "short" in kind else 50.0))
            sign = -1 if kind in ("dn", "short_dn") else 1
            write_wave(folder / name, held / 1000, sign * charge * 1e-15 / 30e-12)
        return {}

    return run


def test_cp_record_at_committed_sizes_is_the_committed_record():
    body = search.toml_body(search.cp_record(COMMITTED))
    assert tomllib.loads(body) == records.load("cp")
    committed = records.path("cp").read_text()
    assert search.record_text(search.CP, [], body) == committed


def test_cp_record_takes_the_parameters():
    record = search.cp_record({"pair_area": 0.5, "pair_ratio": 8.0, "bop_w": 2.345, "bon_units": 6, "no0_w": 0.52})
    assert record["cp_ota"]["mn2"] == {"w": 2.0, "l": 0.25, "ng": 1}
    assert record["cp_ota"]["mp1"] == record["cp_ota"]["mn2"] and record["cp_ota"]["no0"]["w"] == 0.52
    assert record["cp"]["bop1"]["w"] == pytest.approx(2.35)
    assert [name for name in record["cp"] if name.startswith("bon")] == [f"bon{n}" for n in range(6)]
    names = list(record["cp"])
    assert names.index("bop1") < names.index("bon0") < names.index("bon5") < names.index("cbf")
    text = search.cp_netlist(record)
    assert checks.thin_gate_area_um2(text, "cp", "cp_out") == pytest.approx(2 * 2.0 * 0.25)


def test_cp_trial_scores_charge_mismatch_and_holds_icp(tmp_path, monkeypatch):
    calls = []
    # 52 fC up and 48 fC down at 0.9 V of the sample: 8 % there, Icp 48 uA to 52 uA
    charges = {(900, "up"): 52.0, (900, "dn"): 48.0}
    monkeypatch.setattr(search.bench, "run", fake_bench(calls, charges))
    fixed = tuple(search.Parameter(name, value, value, integer=name == "bon_units") for name, value in COMMITTED.items())
    problem = dataclasses.replace(search.CP, parameters=fixed)
    study, _ = study_of(problem, tmp_path, 1, cases="tt,slow_hot:2026122501")
    trial = study.trials[0]
    assert trial.state == TrialState.COMPLETE
    assert trial.value == pytest.approx(8.0) and trial.user_attrs["worst_case"] == "tt"
    assert trial.constraints["icp_low_ua"] == pytest.approx(37.5 - 48.0)
    assert trial.constraints["icp_high_ua"] == pytest.approx(52.0 - 62.5)
    assert trial.constraints["short_pulse_pct"] == pytest.approx(80.0 - 100.0)
    assert trial.constraints["gate_area_um2"] == pytest.approx(1.2 + 2.6 - checks.VCTRL_GATE_LIMIT_UM2)
    folder = tmp_path / "cp" / "trial_0000"
    assert [call[2] for call in calls] == [folder / "cp.spice"] * 2
    assert calls[1][0].process == "ss_mismatch" and calls[1][1] == 2026122501
    assert tomllib.loads((folder / "cp.toml").read_text()) == records.load("cp")


@pytest.mark.parametrize("garble, reason", [
    ({"cp_charge_900_dn.txt": "0.0 0.9\n5e-07 garbled\n"}, "unparsed waveform line"),
    ({"cp_charge_300_up.txt": None}, "no waveform file"),
])
def test_cp_trial_with_a_garbled_or_missing_wave_fails(tmp_path, monkeypatch, garble, reason):
    monkeypatch.setattr(search.bench, "run", fake_bench([], garble=garble))
    study, _ = study_of(search.CP, tmp_path, 1, cases="tt")
    trial = study.trials[0]
    assert trial.state == TrialState.FAIL and trial.value is None
    assert reason in trial.user_attrs["failure"]


def test_cp_needs_a_case_at_a_specification_corner(tmp_path):
    with pytest.raises(ValueError, match="corner of the specification"):
        study_of(search.CP, tmp_path, 1, cases="fast_hot_low")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def exit_code(arguments):
    try:
        return search.main(arguments)
    except SystemExit as stop:
        return stop.code


@pytest.mark.parametrize("arguments", [
    ["nokit"],
    [],
    ["cp", "--trials", "0"],
    ["cp", "--trials", "three"],
    ["cp", "--workers", "0"],
    ["cp", "--cases", "nokit"],
    ["cp", "--cases", "tt,,slow_hot"],
    ["cp", "--cases", "slow_hot:2-1"],
    ["cp", "--cases", "fast_hot_low"],
])
def test_bad_command_line_exits_with_one_line(tmp_path, capsys, arguments):
    assert exit_code(arguments + ["--folder", str(tmp_path)]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert len(output.err.strip().splitlines()) == 1 and output.err.startswith("search: ")
    assert not (tmp_path / "cp").exists()


def test_bad_command_line_of_the_module_and_the_flow(tmp_path):
    for command in (["kaitune.search", "nokit"], ["kaitune", "search", "cp", "--trials", "0"]):
        result = subprocess.run([sys.executable, "-m", *command, "--folder", str(tmp_path)], cwd=ROOT,
                                capture_output=True, text=True)
        assert result.returncode == 2 and result.stdout == ""
        assert len(result.stderr.strip().splitlines()) == 1, result.stderr


def test_result_record_goes_to_the_study_folder_unless_written(tmp_path, capsys, monkeypatch):
    committed = tmp_path / "committed.toml"
    committed.write_text("kept\n")
    monkeypatch.setitem(search.PROBLEMS, "bowl", bowl(target=committed))
    arguments = ["bowl", "--trials", "6", "--seed", "5", "--cases", CASES, "--study", "round", "--folder", str(tmp_path)]
    assert search.main(arguments) == 0
    output = capsys.readouterr().out
    assert output.count("best so far") == 6 and "trial 5:" in output
    text = (tmp_path / "round" / "bowl.toml").read_text()
    assert "kaitune.search (kaitune search bowl) from study round, seed 5, 6 trials; do not edit." in text
    assert committed.read_text() == "kept\n"
    values = tomllib.loads(text)
    leader = search.best(search.open_study(bowl(), search.parse_cases(CASES), 5, tmp_path, "round")[0])
    assert values == leader.params and text.startswith("# " + "=" * 78)

    assert search.main(arguments + ["--write"]) == 0
    assert committed.read_text() == text


def test_no_feasible_trial_writes_nothing(tmp_path, capsys, monkeypatch):
    def evaluate(record, folder, cases):
        evaluation = distances(record, folder, cases)
        evaluation.constraints = {"never": 1.0}
        return evaluation

    monkeypatch.setitem(search.PROBLEMS, "bowl", bowl(evaluate, constraints=("never",)))
    assert search.main(["bowl", "--trials", "3", "--cases", CASES, "--folder", str(tmp_path)]) == 1
    assert "no feasible trial among 3" in capsys.readouterr().err
    assert not (tmp_path / "bowl" / "bowl.toml").exists()
