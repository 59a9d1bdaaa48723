import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from hopline.sizes import KITS

LIMITS = Path("signoff/vco.limits.toml")
CONFIG = Path("signoff/vco.toml")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def load(path=LIMITS):
    """(kit, {name: Corner}) of a limits file."""
    path = Path(path)
    data = read_toml(path, "limits file")
    kit = data.get("kit")
    if kit not in KITS:
        raise CornerError(f"{path}: kit: {kit!r} is not a kit on this machine (known: {', '.join(KITS)})")
    corners = {}
    for i, c in enumerate(data.get("corner", [])):
        where = f"{path}: corner[{i}]"
        try:
            corner = Corner(name=c["name"], process=c["process"], vdd=float(c["vdd"]), temp=float(c["temp"]),
                            res=c.get("res", "typ"), cap=c.get("cap", "typ"))
        except KeyError as err:
            raise CornerError(f"{where}: {err.args[0]}: missing") from None
        except (TypeError, ValueError):
            raise CornerError(f"{where}: vdd and temp must be numbers") from None
        if corner.process not in PROCESSES:
            raise CornerError(f"{where}: process: {corner.process!r} is not one of {', '.join(PROCESSES)}")
        for key in ("res", "cap"):
            if getattr(corner, key) not in PASSIVES:
                raise CornerError(f"{where}: {key}: {getattr(corner, key)!r} is not one of {', '.join(PASSIVES)}")
        corners[corner.name] = corner
    if not corners:
        raise CornerError(f"{path}: no [[corner]] in the file")
    return kit, corners


def get(name, path=LIMITS):
    _, corners = load(path)
    if name not in corners:
        raise CornerError(f"{path}: no corner named {name!r} (known: {', '.join(corners)})")
    return corners[name]


def read_toml(path, what, error=None):
    """A TOML file's tables, or error (CornerError by default) for a missing or garbled file."""
    error = error or CornerError
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{path}: no such {what}") from None
    except tomllib.TOMLDecodeError as err:
        raise error(f"{path}: not readable as TOML: {err}") from None


def spec_rows(path=CONFIG):
    """{name: row} of the [[spec]] rows of a configuration and of the files it includes."""
    path = Path(path)
    # the configuration sits in signoff/, and its include is relative to the project's root
    root = path.parent.parent
    rows, files, seen = {}, [path], set()
    while files:
        file = files.pop(0)
        if file.resolve() in seen:
            continue
        seen.add(file.resolve())
        data = read_toml(file, "configuration" if file == path else "included file")
        include = data.get("include", [])
        files += [root / name for name in ([include] if isinstance(include, str) else include)]
        for i, row in enumerate(data.get("spec", [])):
            name = row.get("name")
            if not isinstance(name, str):
                raise CornerError(f"{file}: spec[{i}]: name: missing")
            if name in rows:
                raise CornerError(f"{file}: spec {name!r} is given twice")
            rows[name] = row
    return rows


def spec_bound(name, side, path=CONFIG):
    """The min or max of the spec row name."""
    if side not in ("min", "max"):
        raise CornerError(f"a spec row's bound is min or max, not {side!r}")
    rows = spec_rows(path)
    if name not in rows:
        raise CornerError(f"{path}: no spec row named {name!r} in the file or its includes")
    value = rows[name].get(side)
    if value is None:
        raise CornerError(f"{path}: spec {name!r} has no {side}")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CornerError(f"{path}: spec {name!r}: {side} {value!r} is not a number")
    return float(value)


def models_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set: it names the folder of the process kits")
    folder = Path(root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    if not folder.is_dir():
        raise CornerError(f"{folder}: the kit's ngspice models are not there")
    return folder


def header(corner):
    folder = models_folder()
    return "\n".join([
        f"* corner {corner.name}: {corner.process}, res {corner.res}, cap {corner.cap}, {corner.temp:g} C, {corner.vdd:g} V",
        f".lib {folder}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {folder}/cornerRES.lib res_{corner.res}",
        f".lib {folder}/cornerCAP.lib cap_{corner.cap}",
        f".include {folder}/diodes.lib",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]) + "\n"
