# ==============================================================================
# kaitune/search.py          Worst-case sizing search with ngspice in the loop
# ==============================================================================
#
#     python3 -m kaitune.search cp --trials 40 --seed 1 --cases tt,slow_hot,slow_hot:2026122501-2026122510
#
# A case is a corner of the specification or of the crossings run, or a mismatch sample of one
# (CORNER:SEED, or CORNER:FIRST-LAST for a run of seeds). Every trial writes its candidate
# record and netlist into a folder of its own and is scored on its worst case. The study is
# kept in an optuna journal beside the trial folders, so the same command resumes it.

import argparse
import io
import math
import re
import sys
import threading
import tomllib
from collections import Counter
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Callable

import optuna
from optuna.trial import TrialState

from kaitune import bench, checks, cp_charge, crossings, records, size, spec

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "search"
JOURNAL = "journal.log"
COMMAND = "kaitune search"

WORKERS = 1
STARTUP = 10
SAMPLES_MAX = 1000
SEED_MAX = 2**31 - 1

CASE = re.compile(r"([a-z][a-z0-9_]*)(?::(\d+)(?:-(\d+))?)?")


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    corner: spec.Corner
    seed: int | None = None

    @property
    def label(self):
        return self.corner.name if self.seed is None else f"{self.corner.name}:{self.seed}"

    @property
    def folder(self):
        return self.label.replace(":", "_")

    def bench_corner(self):
        """The corner as the bench reads it; a sample takes the kit's mismatch sections."""
        if self.seed is None:
            return self.corner
        return replace(self.corner, process=f"{self.corner.process}_mismatch",
                       res=f"{self.corner.res}_mismatch", cap=f"{self.corner.cap}_mismatch")

    def bench_seed(self):
        return bench.SEED if self.seed is None else self.seed


def known_corners():
    """The specification's corners, then those of the crossings run."""
    table = dict(spec.corners())
    for name, process, vdd, temp, res, cap in crossings.CROSSINGS:
        table.setdefault(name, spec.Corner(name, process, float(vdd), float(temp), res or "typ", cap or "typ"))
    return table


def parse_cases(text, table=None):
    """Cases from a comma-separated list such as tt,slow_hot:2026122501-2026122503."""
    table = known_corners() if table is None else table
    items = [item.strip() for item in str(text).split(",")]
    if not any(items) or not all(items):
        raise ValueError(f"case list {text!r} has an empty entry")
    cases = []
    for item in items:
        match = CASE.fullmatch(item)
        if not match:
            raise ValueError(f"case {item!r} is not CORNER, CORNER:SEED or CORNER:FIRST-LAST")
        name, first, last = match.groups()
        if name not in table:
            raise ValueError(f"corner {name!r} is not known; known: {', '.join(table)}")
        if first is None:
            cases.append(Case(table[name]))
            continue
        first = int(first)
        last = first if last is None else int(last)
        if not 1 <= first <= last <= SEED_MAX:
            raise ValueError(f"case {item!r}: seeds must rise from 1 to at most {SEED_MAX}")
        if last - first + 1 > SAMPLES_MAX:
            raise ValueError(f"case {item!r} asks for {last - first + 1} samples, more than {SAMPLES_MAX}")
        cases += [Case(table[name], seed) for seed in range(first, last + 1)]
    twice = [label for label, count in Counter(case.label for case in cases).items() if count > 1]
    if twice:
        raise ValueError(f"case {twice[0]} is listed twice")
    return cases


# ------------------------------------------------------------------------------
# Problems
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Parameter:
    name: str
    low: float
    high: float
    log: bool = False
    integer: bool = False

    def suggest(self, trial):
        if self.integer:
            return trial.suggest_int(self.name, int(self.low), int(self.high), log=self.log)
        return trial.suggest_float(self.name, self.low, self.high, log=self.log)


@dataclass
class Evaluation:
    figures: dict                                      # case label: figure to minimise
    constraints: dict = field(default_factory=dict)    # name: value, held where <= 0
    notes: dict = field(default_factory=dict)          # name: value, printed only


@dataclass(frozen=True)
class Problem:
    """What a search sizes: its parameters, the record they give and how that record is scored.

    record_body(values) returns the TOML body of the candidate record, and evaluate(record path,
    trial folder, cases) returns an Evaluation with one figure per case and every named
    constraint. Any exception from either fails the trial."""
    name: str
    parameters: tuple
    record_name: str
    banner: tuple
    record_body: Callable
    evaluate: Callable
    cases: str
    figure: str = "figure"
    unit: str = ""
    constraints: tuple = ()
    target: Path | None = None
    check: Callable | None = None


# ------------------------------------------------------------------------------
# Scoring
# ------------------------------------------------------------------------------

def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} is {value!r}, not a finite number")
    return float(value)


def worst(figures):
    """(case, figure) of the largest figure; the first listed wins a tie."""
    if not figures:
        raise ValueError("no figures to score")
    label, value = None, None
    for case, figure in figures.items():
        figure = _number(figure, f"figure of case {case}")
        if value is None or figure > value:
            label, value = case, figure
    return label, value


def checked(evaluation, labels, names):
    """The evaluation's figures and constraints, one for every case and every name."""
    if not isinstance(evaluation, Evaluation):
        raise ValueError(f"the evaluator returned {type(evaluation).__name__}, not an Evaluation")
    missing = [label for label in labels if label not in evaluation.figures]
    if missing:
        raise ValueError(f"no figure for case {', '.join(missing)}")
    extra = [label for label in evaluation.figures if label not in labels]
    if extra:
        raise ValueError(f"figure for a case not asked for: {', '.join(map(str, extra))}")
    figures = {label: _number(evaluation.figures[label], f"figure of case {label}") for label in labels}
    missing = [name for name in names if name not in evaluation.constraints]
    if missing:
        raise ValueError(f"no value for constraint {', '.join(missing)}")
    constraints = {name: _number(evaluation.constraints[name], f"constraint {name}") for name in names}
    return figures, constraints


def feasible(trial):
    return trial.state == TrialState.COMPLETE and all(value <= 0 for value in trial.constraints.values())


def best(study):
    """The feasible complete trial of least worst case, or None; an infeasible trial never counts."""
    candidates = [trial for trial in study.get_trials(deepcopy=False) if feasible(trial)]
    return min(candidates, key=lambda trial: (trial.value, trial.number), default=None)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def record_text(problem, notes, body):
    return "\n".join([*problem.banner, *(f"# {note}" for note in notes), "", body.rstrip("\n")]) + "\n"


def record_body_of(path):
    """The body of a record written by record_text, after its banner and notes."""
    text = Path(path).read_text()
    head, separator, body = text.partition("\n\n")
    if not separator or not all(line.startswith("#") for line in head.splitlines()):
        raise ValueError(f"{path} is not a record written by the search")
    return body


def result_text(problem, study, trial, seed, folder):
    """The result record: the trial's own body under a header naming study, seed and trial count."""
    count = len(study.get_trials(deepcopy=False, states=(TrialState.COMPLETE, TrialState.FAIL, TrialState.PRUNED)))
    notes = [f"Generated by kaitune.search ({COMMAND} {problem.name}) from study {study.study_name}, "
             f"seed {seed}, {count} trials; do not edit.",
             f"Trial {trial.number}, worst {problem.figure} {trial.value:.4g}{problem.unit} at "
             f"{trial.user_attrs['worst_case']}, over {', '.join(study.user_attrs['cases'])}."]
    return record_text(problem, notes, record_body_of(Path(folder) / trial_folder(trial.number) / problem.record_name))


def trial_folder(number):
    return f"trial_{number:04d}"


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

def _objective(problem, cases, folder):
    labels = [case.label for case in cases]

    def objective(trial):
        try:
            values = {parameter.name: parameter.suggest(trial) for parameter in problem.parameters}
            own = folder / trial_folder(trial.number)
            own.mkdir(parents=True, exist_ok=True)
            record = own / problem.record_name
            note = f"Candidate of trial {trial.number} of study {folder.name} (kaitune.search); not a design record."
            record.write_text(record_text(problem, [note], problem.record_body(values)))
            evaluation = problem.evaluate(record, own, cases)
            figures, constraints = checked(evaluation, labels, problem.constraints)
            label, value = worst(figures)
        except Exception as error:
            reason = f"{type(error).__name__}: {error}".splitlines()[0][:400]
            trial.set_user_attr("failure", reason)
            raise
        for name in problem.constraints:
            trial.set_constraint(name, constraints[name])
        trial.set_user_attr("figures", figures)
        trial.set_user_attr("worst_case", label)
        trial.set_user_attr("notes", {name: float(value) for name, value in evaluation.notes.items()})
        return value

    return objective


def _describe(problem, trial):
    if trial.state == TrialState.FAIL:
        return f"failed, {trial.user_attrs.get('failure', 'interrupted')}"
    text = f"worst {trial.value:.4g}{problem.unit} at {trial.user_attrs['worst_case']}"
    violated = [f"{name} {value:+.3g}" for name, value in trial.constraints.items() if value > 0]
    return text + (f", infeasible ({', '.join(violated)})" if violated else ", feasible")


def _values(trial):
    return "  ".join(f"{name} = {value:.4g}" for name, value in trial.params.items())


def _progress(problem, log):
    lock = threading.Lock()

    def report(study, trial):
        leader = best(study)
        with lock:
            log(f"trial {trial.number}: {_describe(problem, trial)}")
            if leader is None:
                log("  best so far: no feasible trial")
            else:
                log(f"  best so far: trial {leader.number}, {_describe(problem, leader)}")
                log(f"    {_values(leader)}")

    return report


def _fail_stale(study, log):
    """Trials left running by a stopped search are failed, so that they count as spent."""
    for trial in study.get_trials(deepcopy=False, states=(TrialState.RUNNING, TrialState.WAITING)):
        study.tell(trial.number, state=TrialState.FAIL)
        log(f"trial {trial.number}: failed, interrupted in an earlier run")


def open_study(problem, cases, seed, folder, name=None, startup=STARTUP):
    """The study and its folder, created or resumed; a resumed study must match problem, cases and seed."""
    name = name or problem.name
    own = Path(folder) / name
    own.mkdir(parents=True, exist_ok=True)
    storage = optuna.storages.JournalStorage(optuna.storages.journal.JournalFileBackend(str(own / JOURNAL)))
    labels = [case.label for case in cases]
    held = 0
    if name in optuna.study.get_all_study_names(storage):
        previous = optuna.load_study(study_name=name, storage=storage)
        attributes = previous.user_attrs
        wanted = {"problem": problem.name, "cases": labels, "seed": seed}
        for key, value in wanted.items():
            if attributes.get(key) != value:
                raise ValueError(f"study {name} in {own} was started with {key} {attributes.get(key)!r}, "
                                 f"not {value!r}; give the same or another study name")
        held = len(previous.get_trials(deepcopy=False))

    # The sampler's seed moves on by the trials already held, so that a resumed study does not
    # draw its first random trials again. It reads the constraints that each trial sets, and
    # ranks an infeasible trial below every feasible one.
    sampler = optuna.samplers.TPESampler(seed=seed + held, n_startup_trials=startup)
    study = optuna.create_study(study_name=name, storage=storage, sampler=sampler, direction="minimize",
                                load_if_exists=True)
    if not held:
        for key, value in {"problem": problem.name, "cases": labels, "seed": seed}.items():
            study.set_user_attr(key, value)
    return study, own


def run(problem, cases, trials, seed, folder=FOLDER, name=None, workers=WORKERS, startup=STARTUP, log=print):
    """Bring the study to trials trials in all, counting those of a resumed study; return it."""
    if trials < 1:
        raise ValueError(f"trial count {trials} is below 1")
    if workers < 1:
        raise ValueError(f"worker count {workers} is below 1")
    if not cases:
        raise ValueError("no cases to run")
    if problem.check:
        problem.check(cases)
    study, own = open_study(problem, cases, seed, folder, name, startup)
    _fail_stale(study, log)
    held = len(study.get_trials(deepcopy=False))
    remaining = max(0, trials - held)
    log(f"study {study.study_name}: {held} trials held, {remaining} to run on {workers} "
        f"worker{'s' * (workers > 1)}, {len(cases)} cases each")
    if remaining:
        study.optimize(_objective(problem, cases, own), n_trials=remaining, n_jobs=workers,
                       catch=(Exception,), callbacks=[_progress(problem, log)])
    return study


def summary(problem, study, trial):
    lines = [f"best trial {trial.number}: {_describe(problem, trial)}", f"  {_values(trial)}"]
    for label, value in trial.user_attrs["figures"].items():
        lines.append(f"  {label:<28}{value:>10.4g}{problem.unit}")
    for name, value in trial.constraints.items():
        lines.append(f"  constraint {name:<17}{value:>10.4g}")
    for name, value in trial.user_attrs.get("notes", {}).items():
        lines.append(f"  {name:<28}{value:>10.4g}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Charge pump
# ------------------------------------------------------------------------------
# The idle-node buffer and the error amplifier share the cp_ota cell, so its input pair is
# sized for both. The pair is given by gate area and W/L rather than W and L, so that the
# range stays near the gate-area budget of the filter node.

CP_DECK = ROOT / "benches" / "cp_charge.sp"
CP_VCO = ROOT / "netlist" / "vco.spice"
CP_CASES = "tt,slow_hot,fast_cold,fast_hot,fast_hot_low,ss_bcs_hot_low,slow_hot:2026122501-2026122503"
CP_PAIR = ("mn1", "mn2", "mp1", "mp2")
CP_GRID = 0.01      # um, drawn sizes
CP_LENGTH_MIN = 0.13
CP_WIDTH_MIN = 0.15
SHORT_MIN = 80.0    # %, row cp_short_pulse

CP_PARAMETERS = (
    Parameter("pair_area", 0.3, 0.7),            # um2 per input device
    Parameter("pair_ratio", 1.0, 12.0, log=True),
    Parameter("bop_w", 1.0, 10.0, log=True),     # um per buffer output pmos unit
    Parameter("bon_units", 4, 16, integer=True),
    Parameter("no0_w", 0.45, 0.75),              # um, amplifier output nmos
)

_netlist_lock = threading.Lock()


def _grid(value, least):
    return max(least, round(value / CP_GRID) * CP_GRID)


def cp_record(values, base=None):
    """The cp record with the search's parameters applied to a copy of base."""
    base = records.load("cp") if base is None else base
    record = {table: {name: dict(size) for name, size in sizes.items()} for table, sizes in base.items()}
    area, ratio = values["pair_area"], values["pair_ratio"]
    width, length = _grid(math.sqrt(area * ratio), CP_WIDTH_MIN), _grid(math.sqrt(area / ratio), CP_LENGTH_MIN)
    for name in CP_PAIR:
        record["cp_ota"][name].update(w=width, l=length)
    record["cp_ota"]["no0"]["w"] = _grid(values["no0_w"], CP_WIDTH_MIN)

    pump = record["cp"]
    for name in [name for name in pump if re.fullmatch(r"bop\d+", name)]:
        pump[name]["w"] = _grid(values["bop_w"], CP_WIDTH_MIN)
    # the sink's units take the place of the old ones, so the record keeps its order
    sink, units = dict(pump["bon0"]), {}
    for name, size in pump.items():
        if not re.fullmatch(r"bon\d+", name):
            units[name] = size
        elif name == "bon0":
            units.update({f"bon{index}": dict(sink) for index in range(int(values["bon_units"]))})
    record["cp"] = units
    return record


def _size(size):
    return "{" + ", ".join(f"{key} = {value:g}" for key, value in size.items()) + "}"


def toml_body(record):
    """Tables of inline size tables, in the layout of the committed records."""
    parts = []
    for table, sizes in record.items():
        width = max([5, *map(len, sizes)])
        parts.append("\n".join([f"[{table}]", *(f"{name:<{width}} = {_size(size)}" for name, size in sizes.items())]))
    return "\n\n".join(parts) + "\n"


def cp_netlist(record):
    import hdl21 as h

    from kaitune.cells import cp

    # worker threads take turns, since hdl21's elaboration is not known to be thread-safe
    with _netlist_lock:
        buffer = io.StringIO()
        h.netlist(cp.build(record), buffer, fmt="spice")
    body = [line for line in buffer.getvalue().splitlines() if not line.startswith("* ")]
    return "\n".join(["* cp: generated by kaitune.search from the trial's record", *body]).rstrip() + "\n"


def cp_check(cases):
    if not any(case.corner.name in spec.corners() for case in cases):
        raise ValueError("the cp search needs a case at a corner of the specification, where its Icp window holds")


def cp_evaluate(record_path, folder, cases):
    with open(record_path, "rb") as file:
        record = tomllib.load(file)
    text = cp_netlist(record)
    netlist = Path(folder) / "cp.spice"
    netlist.write_text(text)
    area = checks.thin_gate_area_um2(CP_VCO.read_text(), "vco", "vctrl") + checks.thin_gate_area_um2(text, "cp", "cp_out")

    deck = CP_DECK.read_text()
    corners = spec.corners()
    figures, at_corners, at_crossings, shorts = {}, [], [], []
    for case in cases:
        run_folder = Path(folder) / case.folder
        bench.run(deck, case.bench_corner(), run_folder, netlists=[netlist], seed=case.bench_seed())
        result = cp_charge.figures(run_folder)
        figures[case.label] = result["mismatch_pct"]
        # fC in a 1 ns pulse is the current in uA
        currents = [result[f"q{side}_{volts}mv_fc"] for side in ("up", "dn") for volts in cp_charge.HELD]
        if case.corner.name in corners:
            at_corners += currents
            shorts.append(result["short_pct"])
        else:
            at_crossings += currents
    if not at_corners:
        raise ValueError("no case at a corner of the specification, where the Icp window holds")

    icp = size.TARGET.icp * 1e6
    low, high = icp * (1 - size.TARGET.icp_spread), icp * (1 + size.TARGET.icp_spread)
    constraints = {"icp_low_ua": low - min(at_corners), "icp_high_ua": max(at_corners) - high,
                   "short_pulse_pct": SHORT_MIN - min(shorts),
                   "gate_area_um2": area - checks.VCTRL_GATE_LIMIT_UM2}
    notes = {"icp_least_ua": min(at_corners), "icp_most_ua": max(at_corners), "gate_area_um2": area}
    if at_crossings:
        notes.update(icp_crossings_least_ua=min(at_crossings), icp_crossings_most_ua=max(at_crossings))
    return Evaluation(figures, constraints, notes)


CP = Problem(
    name="cp",
    parameters=CP_PARAMETERS,
    record_name="cp.toml",
    banner=("# " + "=" * 78, "# kaitune/records/cp.toml  Sizing record of the charge pump, sizes in um", "# " + "=" * 78),
    record_body=lambda values: toml_body(cp_record(values)),
    evaluate=cp_evaluate,
    cases=CP_CASES,
    figure="charge mismatch",
    unit=" %",
    constraints=("icp_low_ua", "icp_high_ua", "short_pulse_pct", "gate_area_um2"),
    target=records.path("cp"),
    check=cp_check,
)

PROBLEMS = {"cp": CP}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"search: {message}", file=sys.stderr)
        raise SystemExit(2)


def _parser():
    parser = _Parser(prog="kaitune search", description="Worst-case search with ngspice in the loop.")
    parser.add_argument("problem", choices=sorted(PROBLEMS))
    parser.add_argument("--trials", type=int, default=20, help="trials in the study, those of a resumed study included")
    parser.add_argument("--workers", type=int, default=WORKERS,
                        help="trials run at once, one ngspice each; above 1 the draws depend on run times")
    parser.add_argument("--seed", type=int, default=1, help="sampler seed")
    parser.add_argument("--cases", help="comma-separated CORNER, CORNER:SEED or CORNER:FIRST-LAST")
    parser.add_argument("--study", help="study name; the problem's name by default")
    parser.add_argument("--folder", default=str(FOLDER), help="folder of the study and its trials")
    parser.add_argument("--write", action="store_true", help="write the result over the committed record")
    return parser


def main(arguments=None):
    arguments = _parser().parse_args(arguments)
    problem = PROBLEMS[arguments.problem]
    try:
        if arguments.trials < 1:
            raise ValueError(f"--trials {arguments.trials}: the trial count must be 1 or more")
        if arguments.workers < 1:
            raise ValueError(f"--workers {arguments.workers}: the worker count must be 1 or more")
        if arguments.seed < 0:
            raise ValueError(f"--seed {arguments.seed}: the seed must not be negative")
        cases = parse_cases(problem.cases if arguments.cases is None else arguments.cases)
    except ValueError as error:
        print(f"search: {error}", file=sys.stderr)
        return 2

    optuna.logging.set_verbosity(optuna.logging.ERROR)
    try:
        study = run(problem, cases, arguments.trials, arguments.seed, Path(arguments.folder), arguments.study,
                    arguments.workers, log=lambda line: print(line, flush=True))
    except ValueError as error:
        print(f"search: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("search: stopped; the same command resumes the study", file=sys.stderr)
        return 130

    leader = best(study)
    count = len(study.get_trials(deepcopy=False))
    if leader is None:
        print(f"search: no feasible trial among {count}; no record written", file=sys.stderr)
        return 1
    print(summary(problem, study, leader))
    folder = Path(arguments.folder) / study.study_name
    target = problem.target if arguments.write else folder / problem.record_name
    target.write_text(result_text(problem, study, leader, arguments.seed, folder))
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
