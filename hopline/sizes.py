import math
import tomllib
from pathlib import Path

from hopline import kit as kit_rules

# kits on this machine, their devices and each device's keys
KITS = {
    "ihp-sg13g2": {
        "sg13_lv_nmos": ("w_um", "l_um", "ng"),
        "sg13_lv_pmos": ("w_um", "l_um", "ng"),
        "rppd": ("w_um", "l_um", "b"),
        "cap_cmim": ("w_um", "l_um"),
        "isolbox": ("w_um", "l_um"),
    },
}

# least sizes, by the names of the kit's technology file; w_um of a MOS is its finger width
MIN_RULE = {
    "sg13_lv_nmos": {"w_um": "nmos_minW", "l_um": "nmos_minL"},
    "sg13_lv_pmos": {"w_um": "pmos_minW", "l_um": "pmos_minL"},
    "rppd": {"w_um": "rppd_minW", "l_um": "rppd_minL"},
    "cap_cmim": {"w_um": "cmim_minLW", "l_um": "cmim_minLW"},
    "isolbox": {},
}

INTEGER_KEYS = ("ng", "b")


class SizesError(ValueError):
    pass


def _fail(path, key, why):
    raise SizesError(f"{path}: {key}: {why}")


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizesError(f"{path}: no such sizes file") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise SizesError(f"{path}: not readable as TOML: {err}") from None
    return check(data, path)


def check(data, path):
    """The sizes, or SizesError naming path and key; path names where they came from."""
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
            elif dev == "tuning":
                _check_tuning(path, key, spec)
            elif dev == "ladder":
                _check_ladder(path, key, spec)
            else:
                _check_device(path, key, kit, spec)
    return data


def _number(path, key, value, integer=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        _fail(path, key, f"expected a number, got {value!r}")
    if integer and not isinstance(value, int):
        _fail(path, key, f"expected a whole number, got {value!r}")
    if not math.isfinite(value):
        _fail(path, key, f"expected a finite number, got {value!r}")
    return value


def _check_bias(path, key, spec):
    if not isinstance(spec, dict) or not spec:
        _fail(path, key, "expected a table of bias currents and voltages")
    for name, value in spec.items():
        if not name.endswith(("_ma", "_v")):
            _fail(path, f"{key}.{name}", "a bias figure's name ends in its unit, _ma or _v")
        value = _number(path, f"{key}.{name}", value)
        if name.endswith("_ma") and value <= 0:
            _fail(path, f"{key}.{name}", f"must be above zero, got {value}")
        if name.endswith("_v") and value < 0:
            _fail(path, f"{key}.{name}", f"must not be below zero, got {value}")


TUNING_KEYS = ("k", "ratio_top", "k_load", "reference", "reference_w_um", "reference_l_um", "rbias_ohm",
               "vvar_map_low_v", "vvar_map_high_v")
REFERENCES = ("rppd", "pin")

# VVAR comes from the tuning amplifier, between the rails
SUPPLY_V = 1.2


def _check_tuning(path, key, spec):
    """The constant-gm map: M2's gm is ratio(Vtune) k / R and M1's k_load / R, R the reference's.

    R is the reference rppd's resistance at the corner, or rbias_ohm, the outside resistor on the pin RBIAS,
    which follows no corner. VVAR runs from vvar_map_low_v at the map's low end to vvar_map_high_v at its
    high end.
    """
    if not isinstance(spec, dict):
        _fail(path, key, "expected a table of the tuning map")
    for name in TUNING_KEYS:
        if name not in spec:
            _fail(path, f"{key}.{name}", "missing")
        if name == "reference":
            if spec[name] not in REFERENCES:
                _fail(path, f"{key}.{name}", f"{spec[name]!r} is not one of {', '.join(REFERENCES)}")
        elif name.startswith("vvar_"):
            value = _number(path, f"{key}.{name}", spec[name])
            if not 0 <= value <= SUPPLY_V:
                _fail(path, f"{key}.{name}", f"{value} V is outside the rails, 0 to {SUPPLY_V:g} V")
        elif not _number(path, f"{key}.{name}", spec[name]) > 0:
            _fail(path, f"{key}.{name}", f"must be above zero, got {spec[name]}")
    unknown = set(spec) - set(TUNING_KEYS)
    if unknown:
        _fail(path, f"{key}.{sorted(unknown)[0]}", "not a key of the tuning map")
    if spec["ratio_top"] < 1:
        _fail(path, f"{key}.ratio_top", f"{spec['ratio_top']} is below 1, so the map would fall with Vtune")


def _check_ladder(path, key, spec):
    """The tuning amplifier's ladder: each pair's tail, in units of its unit device."""
    if not isinstance(spec, dict) or set(spec) != {"counts"}:
        _fail(path, key, "expected a table with counts alone")
    counts = spec["counts"]
    if not isinstance(counts, list) or not counts:
        _fail(path, f"{key}.counts", "expected a list of whole numbers")
    for i, count in enumerate(counts):
        _number(path, f"{key}.counts[{i}]", count, integer=True)
        if count < 1:
            _fail(path, f"{key}.counts[{i}]", f"{count} is below the least allowed, 1")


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
        _number(path, f"{key}.{name}", spec[name], integer=name in INTEGER_KEYS)
    unknown = set(spec) - set(KITS[kit][model]) - {"model"}
    if unknown:
        _fail(path, f"{key}.{sorted(unknown)[0]}", "not a key of this device")
    if spec.get("ng", 1) < 1:
        _fail(path, f"{key}.ng", f"{spec['ng']} is below the least allowed, 1")
    if spec.get("b", 0) < 0:
        _fail(path, f"{key}.b", f"{spec['b']} is below the least allowed, 0")

    rules = kit_rules.rules()
    for name, rule in MIN_RULE[model].items():
        least = rules.um(rule)
        value = spec[name]
        if name == "w_um" and "ng" in spec:
            value = spec["w_um"] / spec["ng"]
            if value < least:
                _fail(path, f"{key}.w_um", f"finger width {value:.3f} um is below {least:g} um ({rule})")
        elif value < least:
            _fail(path, f"{key}.{name}", f"{value} is below the least allowed, {least:g} ({rule})")
