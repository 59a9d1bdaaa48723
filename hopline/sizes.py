"""Reads and checks a sizes file (sizes/NAME.toml), the one source of every device size."""
import tomllib
from pathlib import Path

# Kits this machine has, with the device models a sizes file may name and the keys each needs.
KITS = {
    "ihp-sg13g2": {
        "sg13_lv_nmos": ("w_um", "l_um", "ng"),
        "sg13_lv_pmos": ("w_um", "l_um", "ng"),
        "rppd": ("w_um", "l_um", "b"),
        "cap_cmim": ("w_um", "l_um"),
    },
}

# Smallest drawn sizes the kit's PCells and models accept (um).
MIN_UM = {
    "sg13_lv_nmos": {"w_um": 0.15, "l_um": 0.13},
    "sg13_lv_pmos": {"w_um": 0.15, "l_um": 0.13},
    "rppd": {"w_um": 0.5, "l_um": 0.5},
    "cap_cmim": {"w_um": 1.14, "l_um": 1.14},
}

INTEGER_KEYS = ("ng", "b")


class SizesError(ValueError):
    """A sizes file that is missing, garbled or names what the kit lacks."""


def _fail(path, key, why):
    raise SizesError(f"{path}: {key}: {why}")


def load(path):
    """Returns the sizes file as a dict after checking kit, models and every size key."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizesError(f"{path}: no such sizes file") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise SizesError(f"{path}: not readable as TOML: {err}") from None
    kit = data.get("kit")
    if kit is None:
        _fail(path, "kit", "missing")
    if kit not in KITS:
        _fail(path, "kit", f"'{kit}' is not a kit on this machine (known: {', '.join(KITS)})")
    for cell, devices in data.items():
        if cell == "kit":
            continue
        if not isinstance(devices, dict):
            _fail(path, cell, "expected a table of devices")
        for dev, spec in devices.items():
            key = f"{cell}.{dev}"
            if dev == "bias":
                _check_bias(path, key, spec)
            else:
                _check_device(path, key, kit, spec)
    return data


def _number(path, key, value, integer=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        _fail(path, key, f"expected a number, got {value!r}")
    if integer and not isinstance(value, int):
        _fail(path, key, f"expected a whole number, got {value!r}")
    return value


def _check_bias(path, key, spec):
    if not isinstance(spec, dict) or not spec:
        _fail(path, key, "expected a table of bias currents")
    for name, value in spec.items():
        if not name.endswith("_ma"):
            _fail(path, f"{key}.{name}", "a bias current's name ends in _ma")
        if _number(path, f"{key}.{name}", value) <= 0:
            _fail(path, f"{key}.{name}", f"must be above zero, got {value}")


def _check_device(path, key, kit, spec):
    if not isinstance(spec, dict):
        _fail(path, key, "expected a table with model and sizes")
    model = spec.get("model")
    if model is None:
        _fail(path, f"{key}.model", "missing")
    if model not in KITS[kit]:
        _fail(path, f"{key}.model", f"'{model}' is not a device of kit {kit}")
    for name in KITS[kit][model]:
        if name not in spec:
            _fail(path, f"{key}.{name}", "missing")
        value = _number(path, f"{key}.{name}", spec[name], integer=name in INTEGER_KEYS)
        least = MIN_UM[model].get(name, 1 if name == "ng" else 0)
        if value < least:
            _fail(path, f"{key}.{name}", f"{value} is below the least allowed, {least}")
    unknown = set(spec) - set(KITS[kit][model]) - {"model"}
    if unknown:
        _fail(path, f"{key}.{sorted(unknown)[0]}", "not a key of this device")
    if "ng" in spec:
        finger_um = spec["w_um"] / spec["ng"]
        if finger_um < MIN_UM[model]["w_um"]:
            _fail(path, f"{key}.w_um", f"finger width {finger_um:.3f} um is below {MIN_UM[model]['w_um']} um")
