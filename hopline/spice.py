import os
import re
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

# a guard against a hung ngspice; a run past it is a failure, never a result
TIMEOUT_S = 300

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error\b|.*\berror:|.*\bfatal\b|.*\baborted\b|.*\bnot found\b|.*\bcould not\b)", re.I)


class SpiceError(RuntimeError):
    pass


class Ngspice(NGspiceSimulator):
    """No compatibility mode forced on the deck, as the kit's models need."""
    _compatibility_mode = ""


def spiceinit():
    # ngspice's own spinit unsets osdi, so each run folder loads the kit's models itself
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
    """Figures printed as 'name = number'; each name asked for must be there and a number."""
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
    """Results in the order of jobs, (deck, names, files) each."""
    if workers < 1:
        raise ValueError("run_many needs at least one worker")
    with ProcessPoolExecutor(max_workers=workers, initializer=_start_worker, initargs=(str(base),)) as pool:
        return list(pool.map(_run_job, jobs))
