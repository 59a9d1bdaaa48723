import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from hopline.sizes import KITS

LIMITS = Path("signoff/vco.limits.toml")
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
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CornerError(f"{path}: no such limits file") from None
    except tomllib.TOMLDecodeError as err:
        raise CornerError(f"{path}: not readable as TOML: {err}") from None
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
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]) + "\n"
