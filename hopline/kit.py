import json
import os
from functools import cache
from pathlib import Path

TECH_FILE = Path("ihp-sg13g2", "libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
UNIT_UM = {"u": 1.0, "n": 1e-3, "m": 1e3}


class KitError(ValueError):
    pass


class Rules:
    """Design rules and device limits of the kit's technology file, by the names its PCells use."""

    def __init__(self, path, params):
        self.path = path
        self.params = params

    def um(self, name):
        if name not in self.params:
            raise KitError(f"{self.path}: no rule {name}")
        value = self.params[name]
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            return float(value)
        # limits of devices are written with a unit, such as "0.15u"
        length = length_um(value)
        if length is None:
            raise KitError(f"{self.path}: rule {name} = {value!r} is not a length")
        return length

    def nm(self, name):
        return round(self.um(name) * 1000)


def length_um(text):
    """A length written with its unit, such as "0.15u" or "500n", in um; None if it is not one."""
    if not isinstance(text, str) or text[-1:] not in UNIT_UM:
        return None
    try:
        return float(text[:-1]) * UNIT_UM[text[-1]]
    except ValueError:
        return None


def tech_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: it names the folder of the process kits")
    return Path(root) / TECH_FILE


@cache
def rules(path=None):
    path = Path(path) if path else tech_file()
    try:
        params = json.loads(path.read_text())["techParams"]
    except FileNotFoundError:
        raise KitError(f"{path}: the kit's technology file is not there") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise KitError(f"{path}: not readable as JSON: {err}") from None
    except (KeyError, TypeError):
        raise KitError(f"{path}: no techParams table") from None
    if not isinstance(params, dict):
        raise KitError(f"{path}: no techParams table")
    return Rules(path, params)
