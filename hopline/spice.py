"""Batch ngspice through spicelib: one run folder a worker with its own .spiceinit, one thread a run."""
import os
import re
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

TIMEOUT_S = 300  # a guard against a hung ngspice; a run past it is a failure, never a result

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error\b|.*\berror:|.*\bfatal\b|.*\baborted\b|.*\bnot found\b|.*\bcould not\b)", re.I)


class SpiceError(RuntimeError):
    """An ngspice run that failed, hung or printed no figure."""


class Ngspice(NGspiceSimulator):
    """ngspice as the kit's models need it: no compatibility mode forced on the deck."""
    _compatibility_mode = ""


def spiceinit():
    """The run folder's .spiceinit: the kit's OSDI models by their full paths, and one thread."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set: it names the folder of the process kits")
    osdi = sorted(Path(root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi").glob("*.osdi"))
    if not osdi:
        raise SpiceError(f"{root}/ihp-sg13g2/libs.tech/ngspice/osdi: no OSDI models there")
    models = Path(root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    lines = ["* .spiceinit written by hopline.spice", "set num_threads=1", "set ng_nomodcheck",
             f"setcs sourcepath = ( $sourcepath {models} )"]
    lines += [f"osdi '{p}'" for p in osdi]
    return "\n".join(lines) + "\n"


def figures(text, names=()):
    """The figures a run printed as 'name = number'; every name asked for must be there and a number."""
    found = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if not m:
            continue
        try:
            found[m.group(1)] = float(m.group(2))
        except ValueError:
            if m.group(1) in names:
                raise SpiceError(f"figure {m.group(1)} is not a number: {m.group(2)!r}") from None
    missing = [n for n in names if n not in found]
    if missing:
        raise SpiceError(f"the run printed no value for {', '.join(missing)}")
    if not found:
        raise SpiceError("the run printed no figure")
    return found


def run(deck, folder, names=(), files=None, timeout_s=TIMEOUT_S):
    """Runs one deck in folder (made if need be) and returns its figures; raises SpiceError on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    deck_path = (folder / "deck.sp").resolve()
    deck_path.write_text(deck)
    log_path = deck_path.with_suffix(".log")
    log_path.unlink(missing_ok=True)
    os.environ["PDK"] = "ihp-sg13g2"
    try:
        # spicelib opens the console log relative to the caller's cwd, so the deck goes by its full path
        rc = Ngspice.run(deck_path, timeout=timeout_s, cwd=folder, exe_log=True)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck_path}: ngspice ran past its time-out of {timeout_s} s") from None
    out = ""
    for p in (log_path, deck_path.with_suffix(".exe.log")):
        if p.exists():
            out += p.read_text(errors="replace")
    bad = [line.strip() for line in out.splitlines() if ERROR.match(line) and "warning" not in line.lower()]
    if rc != 0 or bad:
        raise SpiceError(f"{deck_path}: ngspice failed (exit {rc}): {'; '.join(bad[:3]) or 'no message'}")
    return figures(out, names)


_worker_folder = None


def _start_worker(base):
    global _worker_folder
    _worker_folder = Path(base, f"worker_{os.getpid()}")


def _run_job(job):
    deck, names, files = job
    return run(deck, _worker_folder, names, files)


def run_many(jobs, base, workers):
    """Runs (deck, names, files) jobs in a pool of workers, each in its own folder under base; in order."""
    if workers < 1:
        raise ValueError("run_many needs at least one worker")
    with ProcessPoolExecutor(max_workers=workers, initializer=_start_worker, initargs=(str(base),)) as pool:
        return list(pool.map(_run_job, jobs))
