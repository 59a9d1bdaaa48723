import argparse
import copy
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import optuna

from hopline import band, core, corners, modes, netlist, sizes as sizes_mod
from hopline.stages import NO_OSCILLATION, ROWS, Evaluator, cheap_value, curve
from hopline.tuning_map import TrialError

SPACE = Path("sizes/vco.space.toml")
SIZES = Path("sizes/vco.toml")

# M2's bulk, a choice of vss or isolbox; the box is M2's finger width and its fingers at L plus a pitch,
# with a margin all round for the isolation ring
BULK = "gyrator.m2.bulk"
ISOLBOX_MARGIN_UM, ISOLBOX_PITCH_UM = 1.5, 0.5

# the varactor pair, a PMOS on each X or none; a trial that names its sizes makes the table when the sizes
# file has none
VARACTOR = "core.varactor.model"
NO_VARACTOR = "none"
# the well's rppd, which a trial sizes by its length
VARACTOR_DAMPING = {"model": "rppd", "w_um": 4.0, "l_um": 2.0, "b": 0}

# the constant-gm reference, the rppd or the outside resistor on RBIAS
REFERENCE = "core.tuning.reference"

# the cross-coupled pair on XP and XN, or none; in the form "m1" it takes M1's length and finger width, so
# that its current is a fixed share of the load current, and in the form "free" its own
PAIR = "core.pair.model"
PAIR_FORM = "core.pair.form"
PAIR_FORMS = ("m1", "free")
NO_PAIR = "none"

# the loads' mirror diode in fingers of the load's; with the decoupling at its gate it sets the slowest
# common-mode root
LOAD_MIRROR_FINGERS = "core.mirror.ng"

# follower type and the gate bias it needs
FOLLOWER_VBB_V = {netlist.PMOS: 0.0, netlist.NMOS: 1.2}
MOS_WITH_FINGERS = ("gyrator.m1", "gyrator.m2", "core.load", "core.tune", "buffer.follower", "buffer.tail")


class SpaceError(ValueError):
    pass


@dataclass
class Variable:
    name: str
    low: float = 0.0
    high: float = 0.0
    log: bool = False
    choices: tuple = ()


@dataclass
class Space:
    seed: int
    trials: int
    refine_maxfev: int
    variables: list
    weights: dict = field(default_factory=dict)


def load_space(path=SPACE):
    path = Path(path)
    data = corners.read_toml(path, "space file", SpaceError)
    study = data.get("study")
    if not isinstance(study, dict):
        raise SpaceError(f"{path}: study: missing")
    for key in ("seed", "trials", "refine_maxfev"):
        if not isinstance(study.get(key), int) or isinstance(study.get(key), bool) or study[key] < 0:
            raise SpaceError(f"{path}: study.{key}: expected a whole number, got {study.get(key)!r}")
    variables = []
    for i, v in enumerate(data.get("variable", [])):
        where = f"{path}: variable[{i}]"
        if not isinstance(v, dict) or not isinstance(v.get("name"), str):
            raise SpaceError(f"{where}: name: missing")
        if "choices" in v:
            if not isinstance(v["choices"], list) or not v["choices"]:
                raise SpaceError(f"{where} {v['name']}: choices: expected a list")
            variables.append(Variable(v["name"], choices=tuple(v["choices"])))
            continue
        low, high = v.get("low"), v.get("high")
        for key, value in (("low", low), ("high", high)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SpaceError(f"{where} {v['name']}: {key}: expected a number, got {value!r}")
        if not low < high:
            raise SpaceError(f"{where} {v['name']}: low {low} is not below high {high}")
        if v.get("log", False) and low <= 0:
            raise SpaceError(f"{where} {v['name']}: a log range must start above zero")
        variables.append(Variable(v["name"], float(low), float(high), bool(v.get("log", False))))
    if not variables:
        raise SpaceError(f"{path}: no [[variable]]")
    names = [v.name for v in variables]
    if len(set(names)) != len(names):
        raise SpaceError(f"{path}: a variable is named twice")
    weights = data.get("weight", {})
    known = {row for row, _, _ in ROWS}
    for row, w in weights.items():
        if row not in known:
            raise SpaceError(f"{path}: weight.{row}: not a row of the score ({', '.join(sorted(known))})")
        if isinstance(w, bool) or not isinstance(w, (int, float)) or not w > 0:
            raise SpaceError(f"{path}: weight.{row}: expected a number above zero, got {w!r}")
    return Space(study["seed"], study["trials"], study["refine_maxfev"], variables,
                 {row: float(weights.get(row, 1.0)) for row in known})


def apply(base, values, source="trial"):
    """The sizes with the variables' values put in, the derived sizes set, and checked."""
    sz = copy.deepcopy(base)
    # a space without the load mirror's fingers keeps the sizes' own
    fingers, bulk, pair_form, mirror_fingers = {}, None, None, sz["core"]["mirror"]["ng"]
    if any(name.startswith("core.varactor") for name in values) and "varactor" not in sz["core"]:
        sz["core"]["varactor"] = {"model": netlist.PMOS, "w_um": 0.0, "l_um": 0.0, "ng": 1}
        sz["core"]["varactor_damping"] = dict(VARACTOR_DAMPING)
    if any(name.startswith("core.pair.") for name in values) and "pair" not in sz["core"]:
        sz["core"]["pair"] = {"model": netlist.NMOS, "w_um": 0.0, "l_um": 0.0, "ng": 1}
    for name, value in values.items():
        if name == BULK:
            if value not in ("vss", "isolbox"):
                raise SpaceError(f"variable {name}: {value!r} is not vss or isolbox")
            bulk = value
            continue
        if name == PAIR_FORM:
            if value not in PAIR_FORMS:
                raise SpaceError(f"variable {name}: {value!r} is not one of {', '.join(PAIR_FORMS)}")
            pair_form = value
            continue
        parts = name.split(".")
        if len(parts) != 3:
            raise SpaceError(f"variable {name}: not CELL.TABLE.KEY")
        cell, table, key = parts
        if cell not in sz or table not in sz[cell]:
            raise SpaceError(f"variable {name}: the sizes have no {cell}.{table}")
        if key == "finger_w_um":
            fingers[f"{cell}.{table}"] = value
            continue
        if key not in sz[cell][table]:
            raise SpaceError(f"variable {name}: the sizes have no {name}")
        if name == VARACTOR and value not in (netlist.PMOS, NO_VARACTOR):
            raise SpaceError(f"variable {name}: {value!r} is not {netlist.PMOS} or {NO_VARACTOR}")
        if name == PAIR and value not in (netlist.NMOS, NO_PAIR):
            raise SpaceError(f"variable {name}: {value!r} is not {netlist.NMOS} or {NO_PAIR}")
        if name == LOAD_MIRROR_FINGERS:
            mirror_fingers = max(1, round(value))
            continue
        sz[cell][table][key] = _rounded(key, value)


    # finger counts from the finger widths, and each finger on the 10 nm grid: fingers off it put the
    # gyrator's PCell shapes off the 5 nm drawing grid (DRC rule 3.1)
    m1_form = pair_form == "m1" and "pair" in sz["core"]
    for dev, finger_w in fingers.items():
        if m1_form and dev == "core.pair":
            continue
        cell, table = dev.split(".")
        d = sz[cell][table]
        d["ng"] = max(1, round(d["w_um"] / finger_w))
        d["w_um"] = round(d["ng"] * _rounded("w_um", d["w_um"] / d["ng"]), 2)

    # the pair in M1's form: M1's length, and fingers of M1's finger width as set above
    if m1_form:
        m1, pair = sz["gyrator"]["m1"], sz["core"]["pair"]
        pair["l_um"] = m1["l_um"]
        finger_w = round(m1["w_um"] / m1["ng"], 2)
        pair["ng"] = max(1, round(pair["w_um"] / finger_w))
        pair["w_um"] = round(pair["ng"] * finger_w, 2)

    # M2's bulk: at VSS, or at X in an isolbox sized round M2's fingers
    if bulk == "isolbox":
        m2 = sz["gyrator"]["m2"]
        sz["gyrator"]["isolbox"] = {
            "model": "isolbox", "w_um": _rounded("w_um", m2["w_um"] / m2["ng"] + 2 * ISOLBOX_MARGIN_UM),
            "l_um": _rounded("l_um", m2["ng"] * (m2["l_um"] + ISOLBOX_PITCH_UM) + 2 * ISOLBOX_MARGIN_UM)}
    elif bulk == "vss":
        sz["gyrator"].pop("isolbox", None)

    # no varactor, no pair
    if sz["core"].get("varactor", {}).get("model") == NO_VARACTOR:
        del sz["core"]["varactor"]
        sz["core"].pop("varactor_damping", None)
    if sz["core"].get("pair", {}).get("model") == NO_PAIR:
        del sz["core"]["pair"]

    # square caps
    for cell, cap in (("core", "tank"), ("buffer", "coupling")):
        sz[cell][cap]["l_um"] = sz[cell][cap]["w_um"]

    # mirrors of their loads' fingers, one for the tails and as many as the variable gives for the loads, so
    # that the ratio is a ratio of finger counts
    for cell, load, count in (("core", "load", mirror_fingers), ("buffer", "tail", 1)):
        d = sz[cell][load]
        sz[cell]["mirror"].update(model=d["model"] if cell == "core" else sz[cell]["follower"]["model"],
                                  w_um=round(count * _rounded("w_um", d["w_um"] / d["ng"]), 2), l_um=d["l_um"],
                                  ng=count)

    # the follower's type sets the tail's and the gate bias
    kind = sz["buffer"]["follower"]["model"]
    sz["buffer"]["tail"]["model"] = kind
    sz["buffer"]["bias"]["vbb_v"] = FOLLOWER_VBB_V[kind]
    return sizes_mod.check(sz, source)


def _rounded(key, value):
    # lengths to 10 nm and currents to 1 uA, so that the sizes written are the sizes judged
    if isinstance(value, str):
        return value
    return round(value, 2) if key.endswith("_um") else round(value, 3)


def suggest(trial, space):
    values = {}
    for v in space.variables:
        if v.choices:
            values[v.name] = trial.suggest_categorical(v.name, list(v.choices))
        else:
            values[v.name] = trial.suggest_float(v.name, v.low, v.high, log=v.log)
    return values


def start_values(base, space):
    """The variables' values in a sizes file, held inside their ranges, to enqueue as the first trial."""
    out = {}
    for v in space.variables:
        cell, table, key = v.name.split(".")
        if v.name == BULK:
            option = "isolbox" if "isolbox" in base["gyrator"] else "vss"
            out[v.name] = option if option in v.choices else v.choices[0]
            continue
        if table not in base[cell]:
            # a varactor or a pair that the sizes file does not have
            out[v.name] = (NO_VARACTOR if NO_VARACTOR in v.choices else v.choices[0]) if v.choices else v.low
            continue
        if v.name == PAIR_FORM:
            m1, pair = base["gyrator"]["m1"], base["core"]["pair"]
            same = (pair["l_um"] == m1["l_um"]
                    and abs(pair["w_um"] / pair["ng"] - m1["w_um"] / m1["ng"]) < 0.005)
            option = "m1" if same else "free"
            out[v.name] = option if option in v.choices else v.choices[0]
            continue
        spec = base[cell][table]
        value = spec["w_um"] / spec["ng"] if key == "finger_w_um" else spec[key]
        if v.choices:
            out[v.name] = value if value in v.choices else v.choices[0]
        else:
            out[v.name] = min(max(float(value), v.low), v.high)
    return out


def objective(trial, space, base, evaluator, cheap_stage=True):
    values = suggest(trial, space)
    try:
        sz = apply(base, values)
    except (sizes_mod.SizesError, SpaceError) as err:
        trial.set_user_attr("pruned", f"sizes: {err}")
        trial.report(2 * NO_OSCILLATION, 0)
        raise optuna.TrialPruned(str(err)) from None

    if cheap_stage:
        faults, figures = evaluator.cheap(sz)
        if faults:
            trial.set_user_attr("pruned", f"{faults[0]} (and {len(faults) - 1} more)")
            trial.set_user_attr("cheap_faults", len(faults))
            trial.set_user_attr("transient_runs", evaluator.transient_runs)
            trial.report(cheap_value(figures), 0)
            raise optuna.TrialPruned(faults[0])
    else:
        figures = None

    value, worst, margins, per_corner = evaluator.transient(sz, figures)
    trial.set_user_attr("worst_corner", worst)
    trial.set_user_attr("worst_row", min(margins[worst], key=margins[worst].get))
    trial.set_user_attr("transient_runs", evaluator.transient_runs)
    return value


def progress(study, trial):
    state = trial.state.name.lower()
    if trial.state == optuna.trial.TrialState.COMPLETE:
        what = (f"scored {trial.value:+.4f}, worst corner {trial.user_attrs['worst_corner']} "
                f"({trial.user_attrs['worst_row']})")
    elif trial.state == optuna.trial.TrialState.PRUNED:
        what = f"pruned: {trial.user_attrs.get('pruned', '')}"
    else:
        what = state
    scored = [t for t in study.trials if t.state == optuna.trial.TrialState.COMPLETE]
    best = f"{max(t.value for t in scored):+.4f}" if scored else "none"
    print(f"trial {trial.number}: {what}; transient runs {trial.user_attrs.get('transient_runs', '-')}; "
          f"best so far {best}", flush=True)


def study(name, storage_path, seed):
    import optuna.storages.journal as journal
    storage_path.parent.mkdir(parents=True, exist_ok=True)
    storage = optuna.storages.JournalStorage(journal.JournalFileBackend(str(storage_path)))
    return optuna.create_study(study_name=name, storage=storage, direction="maximize", load_if_exists=True,
                               sampler=sampler(seed))


def sampler(seed):
    # multivariate, so that TPE sees the tuning map, the tank and the gyrator's gm together
    return optuna.samplers.TPESampler(seed=seed, multivariate=True)


def run_study(s, space, base, evaluator, trials, cheap_stage=True):
    done = len(s.trials)
    if done == 0:
        s.enqueue_trial(start_values(base, space))
    if trials > done:
        s.optimize(lambda t: objective(t, space, base, evaluator, cheap_stage), n_trials=trials - done,
                   callbacks=[progress], catch=(TrialError, modes.ModesError))
    return s


def first_meeting(s):
    """(trial number, transient runs by then) of the first trial meeting every row, or None."""
    for t in sorted(s.trials, key=lambda t: t.number):
        if t.state == optuna.trial.TrialState.COMPLETE and t.value >= 0:
            return t.number, t.user_attrs["transient_runs"]
    return None


def refine(s, space, base, evaluator, maxfev):
    """Nelder-Mead from the best trial over the continuous variables, in each range's own scale."""
    import scipy.optimize

    best = s.best_trial
    continuous = [v for v in space.variables if not v.choices]
    fixed = {v.name: best.params[v.name] for v in space.variables if v.choices}

    def to_unit(v, x):
        return (math.log(x / v.low) / math.log(v.high / v.low)) if v.log else (x - v.low) / (v.high - v.low)

    def from_unit(v, u):
        u = min(max(u, 0.0), 1.0)
        return v.low * (v.high / v.low) ** u if v.log else v.low + u * (v.high - v.low)

    history = []

    def cost(u):
        values = dict(fixed, **{v.name: from_unit(v, x) for v, x in zip(continuous, u)})
        try:
            sz = apply(base, values)
            faults, figures = evaluator.cheap(sz)
            if faults:
                value = cheap_value(figures)
            else:
                value = evaluator.transient(sz, figures)[0]
        except (sizes_mod.SizesError, SpaceError, TrialError, modes.ModesError):
            value = 2 * NO_OSCILLATION
        history.append((value, values))
        print(f"refine {len(history)}: {value:+.4f}, transient runs {evaluator.transient_runs}", flush=True)
        return -value

    x0 = [to_unit(v, best.params[v.name]) for v in continuous]
    scipy.optimize.minimize(cost, x0, method="Nelder-Mead", options={"maxfev": maxfev, "xatol": 1e-3})
    return max(history, key=lambda h: h[0]) if history else (best.value, best.params)


def write(sizes_path, sz, note):
    """The sizes file with every number of sz put in place, its comments kept, and note on its first line.

    A table that sz has and the file lacks (the isolbox) goes in after the last table of its cell, and a
    table the file has and sz lacks comes out.
    """
    path = Path(sizes_path)
    lines = path.read_text().splitlines()
    if lines and lines[0].startswith("# sizes from hopline size"):
        lines = lines[1:]
    out, table, last_of_cell = [f"# sizes from hopline size: {note}"], None, {}
    for line in lines:
        m = re.match(r"^\[([\w.]+)\]\s*$", line)
        if m:
            table = m.group(1).split(".")
            if len(table) == 2 and table[1] not in sz.get(table[0], {}):
                # the table's own comment goes with it
                while len(out) > 1 and out[-1].startswith("#"):
                    out.pop()
                table = ["dropped"]
                continue
        if table == ["dropped"]:
            if line.strip() and not line.startswith("#"):
                continue
            table = None
            if not line.strip():
                continue
        m = re.match(r"^(\w+)\s*=\s*(.+)$", line)
        if m and table and len(table) == 2:
            value = sz.get(table[0], {}).get(table[1], {}).get(m.group(1))
            if value is not None:
                line = f"{m.group(1)} = {_toml_value(value)}"
        out.append(line)
        if m and table and len(table) == 2:
            last_of_cell[table[0]] = len(out)
    present = {tuple(m.group(1).split(".")) for m in (re.match(r"^\[([\w.]+)\]", x) for x in out) if m}
    for cell, tables in sz.items():
        if not isinstance(tables, dict):
            continue
        for dev, spec in tables.items():
            if (cell, dev) in present or not isinstance(spec, dict):
                continue
            block = ["", f"[{cell}.{dev}]"] + [f"{k} = {_toml_value(v)}" for k, v in spec.items()]
            at = last_of_cell.get(cell, len(out))
            out[at:at] = block
            last_of_cell = {c: i + len(block) if i >= at else i for c, i in last_of_cell.items()}
            last_of_cell[cell] = at + len(block)
    path.write_text("\n".join(out) + "\n")


def _toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(_toml_value(v) for v in value) + "]"
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}" if "." in f"{value:.6g}" or "e" in f"{value:.6g}" else f"{value:.6g}.0"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="hopline size",
                                 description="Sizes the core and buffers over every corner: an Optuna study "
                                             "pruned by the small-signal modes, then a Nelder-Mead refinement.")
    ap.add_argument("--space", default=str(SPACE))
    ap.add_argument("--sizes", default=str(SIZES))
    ap.add_argument("--limits", default=str(corners.LIMITS))
    ap.add_argument("--config", default=str(corners.CONFIG))
    ap.add_argument("--trials", type=int, help="trials in all, the space file's by default")
    ap.add_argument("--corners", nargs="+", help="a subset of the limits file's corners, for a smoke run")
    ap.add_argument("--run-dir", default="build/size")
    ap.add_argument("--study", default="method")
    ap.add_argument("--workers", type=int, default=8)
    ap.add_argument("--refine", action="store_true", help="refine the best trial with Nelder-Mead")
    ap.add_argument("--write", action="store_true",
                    help="write the best into the sizes file, or with --show the trial shown")
    ap.add_argument("--compare", action="store_true",
                    help="run the same budget without the cheap stage, and compare transient runs")
    ap.add_argument("--show", metavar="TRIAL|SIZES",
                    help="run both stages on a trial of the study or on a sizes file as it stands, whatever the "
                         "cheap stage says, and print each corner's figures")
    ap.add_argument("--size", action="append", default=[], metavar="CELL.TABLE.KEY=VALUE",
                    help="with --show, a setting put over the trial's sizes, such as core.tuning.reference=rppd")
    args = ap.parse_args(argv)

    try:
        space = load_space(args.space)
        source = Path(args.sizes).as_posix()
        base = sizes_mod.load(args.sizes)
        _, all_corners = corners.load(args.limits)
        names = args.corners or list(all_corners)
        unknown = [n for n in names if n not in all_corners]
        if unknown:
            raise corners.CornerError(f"{args.limits}: no corner named {', '.join(unknown)}")
        corner_list = [all_corners[n] for n in names]
        trials = args.trials if args.trials is not None else space.trials
        run_dir = Path(args.run_dir)
        evaluator = Evaluator(corner_list, source, run_dir / args.study, args.workers, args.config, space.weights)
    except (SpaceError, sizes_mod.SizesError, corners.CornerError) as err:
        print(f"hopline size: {err}", file=sys.stderr)
        return 2

    if args.size and args.show is None:
        print("hopline size: --size goes with --show", file=sys.stderr)
        return 2
    if args.show is not None:
        try:
            if args.show.isdigit():
                s = study(args.study, run_dir / f"{args.study}.journal", space.seed)
                code, value = show(s, int(args.show), base, evaluator, args.size)
                what = f"study {args.study} in {run_dir}, seed {space.seed}, trial {args.show}"
            else:
                shown = sizes_mod.check(core.override(sizes_mod.load(args.show), args.size), args.show)
                code, value = show_sizes(shown, f"{args.show}", evaluator, args.size)
                what = f"the sizes file {args.show}"
        except (core.CoreError, TrialError, sizes_mod.SizesError) as err:
            print(f"hopline size: {err}", file=sys.stderr)
            return 2
        finally:
            evaluator.close()
        if code == 0 and args.write:
            # a near miss that the cheap stage pruned can still be the best reached when no trial was scored
            note = what + (f" with {' '.join(args.size)}" if args.size else "") + f" through both stages, score {value:+.4f}"
            write(args.sizes, trial_sizes(base, s.trials[int(args.show)].params, args.size) if args.show.isdigit()
                  else shown, note)
            print(f"wrote {args.sizes}; run `make cells` to rewrite the committed netlists")
        return code

    try:
        print(f"hopline size: study {args.study}, seed {space.seed}, {trials} trials over {len(corner_list)} "
              f"corners, journal {run_dir / (args.study + '.journal')}", flush=True)
        s = run_study(study(args.study, run_dir / f"{args.study}.journal", space.seed), space, base, evaluator,
                      trials)
        report(s, args.study)

        if args.compare:
            baseline_evaluator = Evaluator(corner_list, source, run_dir / "baseline", args.workers, args.config,
                                           space.weights)
            b = run_study(study("baseline", run_dir / "baseline.journal", space.seed), space, base,
                          baseline_evaluator, trials, cheap_stage=False)
            baseline_evaluator.close()
            report(b, "baseline")
            compare_report(s, b)

        scored = [t for t in s.trials if t.state == optuna.trial.TrialState.COMPLETE]
        if not scored:
            print("hopline size: no trial was scored, so there is no best to refine or write")
            return 1
        best_value, best_values = s.best_value, s.best_params
        note = f"study {args.study} in {run_dir}, seed {space.seed}, trial {s.best_trial.number}"
        if args.refine:
            value, values = refine(s, space, base, evaluator, space.refine_maxfev)
            if value > best_value:
                best_value, best_values = value, values
                note += f", refined by Nelder-Mead in at most {space.refine_maxfev} evaluations"
        print(f"best: {best_value:+.4f} ({note})")
        if args.write:
            write(args.sizes, apply(base, best_values), f"{note}, score {best_value:+.4f}")
            print(f"wrote {args.sizes}; run `make cells` to rewrite the committed netlists")
    finally:
        evaluator.close()
    return 0


def report(s, name):
    counts = {}
    for t in s.trials:
        counts[t.state.name.lower()] = counts.get(t.state.name.lower(), 0) + 1
    print(f"{name}: " + ", ".join(f"{n} {k}" for k, n in sorted(counts.items())))
    meeting = first_meeting(s)
    print(f"{name}: first trial meeting every row: "
          + (f"trial {meeting[0]} after {meeting[1]} transient runs" if meeting else "none"))
    for variable, what in ((BULK, "M2's bulk at"), (REFERENCE, "the reference"), (VARACTOR, "the varactor"),
                           (PAIR, "the pair")):
        for option, t in best_by(s, variable).items():
            print(f"{name}: best with {what} {option}: trial {t.number}, {value_of(t):+.4f}, "
                  + (f"worst corner {t.user_attrs.get('worst_corner')}"
                     if t.state == optuna.trial.TrialState.COMPLETE
                     else f"{t.user_attrs.get('cheap_faults', '?')} faults, {t.user_attrs.get('pruned', '')}"))


def value_of(t):
    """A scored trial's score, or a pruned one's cheap value; None for any other."""
    if t.state == optuna.trial.TrialState.COMPLETE:
        return t.value
    if t.state == optuna.trial.TrialState.PRUNED and t.intermediate_values:
        return t.intermediate_values[max(t.intermediate_values)]
    return None


def best_by(s, name):
    """The best trial for each value of a choice variable, scored or pruned, the first on a tie."""
    out = {}
    for t in sorted(s.trials, key=lambda t: t.number):
        value = value_of(t)
        if value is None or name not in t.params:
            continue
        option = t.params[name]
        if option not in out or value > value_of(out[option]):
            out[option] = t
    return out


def compare_report(method, baseline):
    runs = {}
    for name, s in (("method", method), ("baseline", baseline)):
        meeting = first_meeting(s)
        runs[name] = meeting[1] if meeting else None
    if runs["method"] and runs["baseline"]:
        print(f"compare: transient runs to the first trial meeting every row, method {runs['method']}, "
              f"baseline {runs['baseline']}, ratio {runs['baseline'] / runs['method']:.2f}")
        return
    print("compare: best score against transient runs, side by side")
    for name, s in (("method", method), ("baseline", baseline)):
        best = NO_OSCILLATION * 2
        for t in sorted(s.trials, key=lambda t: t.number):
            if t.state == optuna.trial.TrialState.COMPLETE and t.value > best:
                best = t.value
                print(f"  {name}: {best:+.4f} after {t.user_attrs['transient_runs']} transient runs (trial {t.number})")


def trial_sizes(base, params, settings=()):
    sz = apply(base, params)
    return sizes_mod.check(core.override(sz, settings), "trial") if settings else sz


def show(s, number, base, evaluator, settings=()):
    """Both stages of one trial, whatever the first says, with each corner's figures; settings are
    CELL.TABLE.KEY=VALUE put over the trial's sizes."""
    if not 0 <= number < len(s.trials):
        print(f"hopline size: the study has no trial {number}", file=sys.stderr)
        return 2, None
    t = s.trials[number]
    code, value = show_sizes(trial_sizes(base, t.params, settings), f"trial {number}: {t.state.name.lower()}",
                             evaluator, settings)
    if code == 0:
        print({k: (round(v, 3) if isinstance(v, float) else v) for k, v in t.params.items()})
    return code, value


def _margin(fig, kind, end):
    value, device = fig.get(f"least_{kind}_{end}_v"), fig.get(f"least_{kind}_{end}_device")
    return "-" if value is None else f"{value:.3f} ({device})"


def show_sizes(sz, label, evaluator, settings=()):
    """Both stages of one set of sizes, whatever the first says, with each corner's figures."""
    faults, cheap_figures = evaluator.cheap(sz)
    print(f"{label}; cheap stage: {len(faults)} faults" + (f"; with {' '.join(settings)}" if settings else ""))
    for f in faults:
        print(f"  {f}")
    print("corner f_predicted_low_ghz f_predicted_high_ghz varactor_low_ff varactor_high_ff i_load_ma cm_decay_max_ns "
          "vds_vdsat_low_v swung_low_v vds_vdsat_high_v swung_high_v")
    for name, fig in cheap_figures.items():
        print(f"{name} {fig.get('f_predicted_low_ghz', math.nan):.3f} {fig.get('f_predicted_high_ghz', math.nan):.3f} "
              f"{fig.get('varactor_low_ff', math.nan):.1f} {fig.get('varactor_high_ff', math.nan):.1f} "
              f"{fig.get('i_load_ma', math.nan):.4f} {fig.get('cm_decay_max_ns', math.nan):.1f} "
              + " ".join(_margin(fig, kind, end) for end in ("low", "high") for kind in ("margin", "swung_margin")))
    if any("outside" in f for f in faults):
        print("hopline size: the map is out of reach at some corner, so there is no transient to run")
        return 1, None
    value, worst, margins, per_corner = evaluator.transient(sz, cheap_figures)
    print(f"score {value:+.4f}, worst corner {worst}")
    print("corner f_min_ghz f_max_ghz f_min_pump_ghz f_max_pump_ghz swing_low_mvpp swing_high_mvpp swing_min_mvpp "
          "i_core_max_ma kvco_ratio cm_ratio_max least_vds_vdsat_v least_margin_row")
    for name, fig in per_corner.items():
        cheap_fig = cheap_figures[name]
        row = min(margins[name], key=margins[name].get)
        if not fig["oscillates"]:
            print(f"{name} no oscillation at some point; swing {['%.0f' % x for x in fig.get('swing_points_mvpp', [])]}"
                  f" mVpp; least margin {cheap_fig.get('least_margin_v', math.nan):.3f} V "
                  f"({cheap_fig.get('least_margin_device', '')})")
            continue
        c = curve(fig)
        f_min, f_max = band.band(c, band.VTUNE_FULL_V)
        f_min_pump, f_max_pump = band.band(c, band.VTUNE_PUMP_V)
        kvco = band.kvco_ratio(c, evaluator.limits["band_low_ghz"], evaluator.limits["band_high_ghz"])
        print(f"{name} {f_min:.3f} {f_max:.3f} {f_min_pump:.3f} {f_max_pump:.3f} {fig['swing_points_mvpp'][0]:.0f} "
              f"{fig['swing_points_mvpp'][-1]:.0f} {fig['swing_min_mvpp']:.0f} {fig['i_core_max_ma']:.2f} {kvco:.3g} "
              f"{fig['cm_ratio_max']:.2g} "
              f"{cheap_fig['least_margin_v']:.3f} ({cheap_fig['least_margin_device']}) {row} {margins[name][row]:+.3f}")
    return 0, value
