import argparse
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

RUN_LVS = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs", "run_lvs.py")

# The project's netlists call the kit's models as subcircuits, as ngspice wants them. The kit's LVS reader
# takes an X-called model for an empty circuit and compares nothing, so these become devices.
KIT_LETTER = {
    "sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "sg13_hv_nmos": "M", "sg13_hv_pmos": "M",
    "cap_cmim": "C",
    "rppd": "R", "rsil": "R", "rhigh": "R",
    "isolbox": "D",
}
DEVICE_LETTERS = set(KIT_LETTER.values())

PASS = "Comparison mode: PASS (netlists match)."
FAIL = "Comparison mode: FAIL (netlists do not match)."
OUTCOME_LINE = re.compile(r"\|\s*Outcome\s*\|(.*)\|\s*$")
ANSI = re.compile(r"\x1b\[[0-9;]*m")

# run_lvs.py joins its arguments into a shell command without quotes
SHELL_SAFE = re.compile(r"^[\w./+,@%:-]+$")

MATCHED = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
SHOWN_DEVICES = 6
SHOWN_UNPAIRED = 3
SHOWN_NETS = 8


class CannotJudge(Exception):
    pass


@dataclass
class Schematic:
    text: str
    subcircuits: dict


@dataclass
class Comparison:
    matched: bool
    devices: int
    lines: list = field(default_factory=list)


def cards(path):
    """Lines of a netlist with continuations joined, each with its line number."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise CannotJudge(f"{path}: {err.strerror}") from None
    except UnicodeDecodeError:
        raise CannotJudge(f"{path}: not a text netlist") from None
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not found or found[-1][1].startswith("*") or not found[-1][1].strip():
                raise CannotJudge(f"{path}:{number}: a continuation with no card before it")
            found[-1] = (found[-1][0], found[-1][1] + " " + line[1:])
        else:
            found.append((number, line))
    return found


def split_call(line):
    """Name, nodes, model and parameters of an instance line."""
    tokens = line.split()
    first_param = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    positional, params = tokens[:first_param], tokens[first_param:]
    if any(token.startswith("=") or token.endswith("=") or "=" not in token for token in params):
        return None
    if len(positional) < 3:
        return None
    return positional[0], positional[1:-1], positional[-1], params


def subcircuit_pins(line):
    tokens = line.split()
    pins = []
    for token in tokens[2:]:
        if "=" in token:
            break
        pins.append(token)
    return tokens[1], pins


def definitions(netlists):
    found = {}
    for path, numbered in netlists:
        for number, line in numbered:
            if line.lower().startswith(".subckt"):
                if len(line.split()) < 2:
                    raise CannotJudge(f"{path}:{number}: a .subckt with no name")
                name, pins = subcircuit_pins(line)
                if name.lower() in found:
                    raise CannotJudge(f"{path}:{number}: subcircuit {name} is defined twice")
                found[name.lower()] = pins
    return found


def rewrite(line, subcircuits):
    """An X line of a kit model as the kit's reader wants it."""
    call = split_call(line)
    if call is None:
        raise ValueError("an instance line that is not `X name nodes model key=value...`")
    _, nodes, model, _ = call
    letter = KIT_LETTER.get(model.lower())
    if letter:
        return letter + line[1:]
    pins = subcircuits.get(model.lower())
    if pins is None:
        raise ValueError(f"calls {model}, neither a kit device nor a subcircuit of the netlists")
    if len(nodes) != len(pins):
        raise ValueError(f"calls {model} with {len(nodes)} nodes, for its {len(pins)} pins")
    return line


def schematic(paths):
    netlists = [(Path(path), cards(path)) for path in paths]
    subcircuits = definitions(netlists)
    out = []
    for path, numbered in netlists:
        inside = None
        for number, line in numbered:
            where = f"{path}:{number}"
            stripped = line.strip()
            lower = stripped.lower()
            if not stripped or stripped.startswith("*"):
                out.append(line)
            elif lower.startswith(".subckt"):
                if inside:
                    raise CannotJudge(f"{where}: .subckt inside {inside}")
                inside = stripped.split()[1]
                out.append(line)
            elif lower.split()[0] == ".ends":
                if not inside:
                    raise CannotJudge(f"{where}: .ends with no .subckt")
                inside = None
                out.append(line)
            elif lower.split()[0] == ".end":
                out.append(line)
            elif stripped[0] in "Xx":
                if not inside:
                    raise CannotJudge(f"{where}: an instance outside any .subckt")
                try:
                    out.append(rewrite(stripped, subcircuits))
                except ValueError as err:
                    raise CannotJudge(f"{where}: {err}: {stripped}") from None
            elif stripped[0].upper() in DEVICE_LETTERS:
                if not inside:
                    raise CannotJudge(f"{where}: an instance outside any .subckt")
                out.append(line)
            else:
                raise CannotJudge(f"{where}: a line the kit's LVS reader is not given: {stripped}")
        if inside:
            raise CannotJudge(f"{path}: .subckt {inside} has no .ends")
    names = " ".join(path.name for path, _ in netlists)
    text = f"* for the kit's LVS deck, from {names}\n" + "\n".join(out) + "\n"
    return Schematic(text, subcircuits)


def outcome(log):
    """True for the deck's PASS line, False for its FAIL line."""
    found = [match[1].strip() for line in log.splitlines() if (match := OUTCOME_LINE.search(ANSI.sub("", line)))]
    if not found:
        raise CannotJudge("the deck's log has no Outcome line")
    if len(found) > 1:
        raise CannotJudge(f"the deck's log has {len(found)} Outcome lines")
    if found[0] == PASS:
        return True
    if found[0] == FAIL:
        return False
    raise CannotJudge(f"the deck's Outcome is neither PASS nor FAIL: {found[0]}")


def layout_cells(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise CannotJudge(f"{path}: unreadable layout, {err}") from None
    return {layout.cell(index).name for index in range(layout.cells())}


def kit_script():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CannotJudge("PDK_ROOT is not set: it names the folder of the process kits")
    script = Path(root) / RUN_LVS
    if not script.is_file():
        raise CannotJudge(f"{script}: the kit's LVS script is not there")
    return script


def shell_safe(*texts):
    for text in texts:
        if not SHELL_SAFE.match(str(text)):
            raise CannotJudge(f"run_lvs.py hands {text} to a shell unquoted; use a name without spaces or quotes")


def run_deck(script, gds, cell, netlist, run_dir):
    """The deck's console output. Flat mode with no threads() call in the deck runs KLayout on one thread."""
    # the deck names its outputs after the layout file, and an old lvsdb must not stand in for a new one
    stem = gds.name.split(".")[0]
    for name in (f"{stem}.log", f"{stem}.lvsdb", f"{stem}_extracted.cir"):
        (run_dir / name).unlink(missing_ok=True)

    command = [sys.executable, str(script), f"--layout={gds}", f"--netlist={netlist}", f"--run_dir={run_dir}",
               f"--topcell={cell}", "--run_mode=flat"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, errors="replace")
    except OSError as err:
        raise CannotJudge(f"{script}: {err}") from None
    log = done.stdout + done.stderr
    (run_dir / "run_lvs.out").write_text(log)
    if done.returncode != 0:
        tail = " / ".join(line.strip() for line in log.splitlines()[-3:])
        raise CannotJudge(f"run_lvs.py stopped with exit {done.returncode}: {tail}")
    return log, run_dir / f"{stem}.lvsdb"


def values(device):
    return {definition.name: device.parameter(definition.id())
            for definition in device.device_class().parameter_definitions() if definition.is_primary}


def parameters(device):
    return " ".join(f"{name}={value:g}" for name, value in values(device).items())


def paired_line(pair):
    layout, reference = pair.first(), pair.second()
    name = f"{reference.device_class().name.lower()} {reference.expanded_name()}"
    drawn, meant = values(layout), values(reference)
    if drawn.keys() == meant.keys() and all(abs(drawn[key] - meant[key]) <= 1e-6 * max(abs(meant[key]), 1e-12)
                                            for key in meant):
        return f"{name}: same parameters, different nets"
    return f"{name}: layout {parameters(layout)}, schematic {parameters(reference)}"


def listing(devices):
    if not devices:
        return "none"
    shown = [f"{device.expanded_name()} ({parameters(device)})" for device in devices[:SHOWN_UNPAIRED]]
    more = len(devices) - SHOWN_UNPAIRED
    return ", ".join(shown) + (f" and {more} more" if more > 0 else "")


def device_lines(pairs):
    """Paired devices that differ, one a line, then the unpaired ones, a line for each kind."""
    lines = sorted((paired_line(pair) for pair in pairs if pair.first() and pair.second()),
                   key=lambda line: line.endswith("different nets"))
    if len(lines) > SHOWN_DEVICES:
        lines = lines[:SHOWN_DEVICES] + [f"and {len(lines) - SHOWN_DEVICES} more paired devices that differ"]
    unpaired = {}
    for pair in pairs:
        if pair.first() and pair.second():
            continue
        device = pair.first() or pair.second()
        sides = unpaired.setdefault(device.device_class().name.lower(), ([], []))
        sides[0 if pair.first() else 1].append(device)
    for kind, (layout, reference) in unpaired.items():
        lines.append(f"{kind} unpaired, layout {listing(layout)} against schematic {listing(reference)}")
    return lines


def names(nets):
    return ", ".join(nets[:SHOWN_NETS]) + (f" and {len(nets) - SHOWN_NETS} more" if len(nets) > SHOWN_NETS else "")


def compare(lvsdb, subcircuits):
    if not lvsdb.is_file():
        raise CannotJudge(f"{lvsdb}: the deck wrote no lvsdb")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as err:
        raise CannotJudge(f"{lvsdb}: unreadable, {err}") from None
    reference, xref = lvs.reference, lvs.xref()
    if reference is None or xref is None:
        raise CannotJudge(f"{lvsdb}: no schematic or no comparison in it")

    # a circuit the netlists do not define is a model the reader did not take for a device
    for circuit in reference.each_circuit():
        if circuit.name.lower() not in subcircuits:
            raise CannotJudge(f"{lvsdb}: the schematic holds a circuit {circuit.name} the netlists do not define")
    devices = sum(1 for circuit in reference.each_circuit() for _ in circuit.each_device())
    if devices == 0:
        raise CannotJudge(f"{lvsdb}: the schematic holds no devices, so the deck compared nothing")

    pairs = list(xref.each_circuit_pair())
    if not pairs:
        raise CannotJudge(f"{lvsdb}: no circuits were compared")
    matched = all(pair.status() in MATCHED for pair in pairs)
    lines = []
    for pair in pairs:
        if pair.status() in MATCHED:
            continue
        layout, reference = pair.first(), pair.second()
        lines.append(f"circuit {layout.name if layout else '-'} against {reference.name if reference else '-'}")
        lines += device_lines([device for device in xref.each_device_pair(pair) if device.status() not in MATCHED])
        nets = [net for net in xref.each_net_pair(pair) if net.status() not in MATCHED]
        layout_only = [net.first().expanded_name() for net in nets if net.first() and not net.second()]
        schematic_only = [net.second().expanded_name() for net in nets if net.second() and not net.first()]
        both = [net.second().expanded_name() for net in nets if net.first() and net.second()]
        if layout_only:
            lines.append(f"nets in the layout only: {names(layout_only)}")
        if schematic_only:
            lines.append(f"nets in the schematic only: {names(schematic_only)}")
        if both:
            lines.append(f"nets paired with wrong connections: {names(both)}")
    return Comparison(matched, devices, lines)


def check(gds, cell, netlists, run_dir):
    """Exit status and the lines to print."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise CannotJudge(f"{gds}: no such layout")
    script = kit_script()
    made = schematic(netlists)
    if cell.lower() not in made.subcircuits:
        raise CannotJudge(f"no subcircuit {cell} in the netlists")
    if cell not in layout_cells(gds):
        raise CannotJudge(f"{gds}: no cell {cell}")
    shell_safe(gds, run_dir, cell)

    run_dir.mkdir(parents=True, exist_ok=True)
    netlist = run_dir / f"{cell}.kit.spice"
    netlist.write_text(made.text)
    start = time.monotonic()
    log, lvsdb = run_deck(script, gds, cell, netlist, run_dir)
    seconds = time.monotonic() - start

    passed = outcome(log)
    result = compare(lvsdb, made.subcircuits)
    if passed != result.matched:
        said = "match" if passed else "mismatch"
        raise CannotJudge(f"the deck's log says {said}, its lvsdb {lvsdb} the opposite")
    if passed:
        return 0, [f"{cell}: layout matches schematic, {result.devices} devices, {seconds:.1f} s, in {run_dir}"]
    return 1, [f"{cell}: layout does not match schematic, {seconds:.1f} s, in {run_dir}"] + result.lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hopline.kit_lvs",
                                     description="Layout against schematic on the kit's KLayout LVS deck")
    parser.add_argument("gds", help="layout")
    parser.add_argument("--cell", required=True, help="cell to compare, in the layout and as a .subckt")
    parser.add_argument("--netlist", action="append", required=True,
                        help="netlist holding the cell or a subcircuit it calls; repeat for more")
    parser.add_argument("--run-dir", required=True, help="folder for the schematic and the deck's results")
    args = parser.parse_args(argv)

    try:
        status, lines = check(args.gds, args.cell, args.netlist, args.run_dir)
    except CannotJudge as err:
        print(f"kit_lvs: cannot judge: {err}", file=sys.stderr)
        return 2
    # exit 1 means a mismatch, so a tool that breaks must not end with it
    except Exception as err:
        print(f"kit_lvs: cannot judge: the tool stopped: {type(err).__name__}: {err}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    return status


if __name__ == "__main__":
    sys.exit(main())
