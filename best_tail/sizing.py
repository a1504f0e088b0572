import math
from numbers import Real

UNIT_KEYS = ("tail", "load")
# Relative slack on W and L, the same as the stick and netlist comparison
TOLERANCE = 1e-6


def _number(value):
    return not isinstance(value, bool) and isinstance(value, Real) and math.isfinite(value) and value > 0


def _size(table, where, errors):
    if not isinstance(table, dict):
        errors.append(f"{where} is not a table with w_um and l_um")
        return None
    size = []
    for field in ("w_um", "l_um"):
        value = table.get(field)
        if not _number(value):
            errors.append(f"{where} {field} is {value!r}, not a positive number of microns")
        size.append(value)
    return size if all(_number(value) for value in size) else None


def unit_multiple_errors(unit, sizing, name):
    errors = []

    # UNIT BRANCH
    if not isinstance(unit, dict):
        return [f"{name}: the unit branch is not a table"]
    if not _number(unit.get("current_ua")):
        errors.append(f"{name}: unit current_ua is {unit.get('current_ua')!r}, not a positive number")
    units = {key: _size(unit.get(key), f"{name}: unit [{key}]", errors) for key in UNIT_KEYS}

    # DRIVE
    if not isinstance(sizing, dict):
        return errors + [f"{name}: the sizing is not a table"]
    drive = sizing.get("drive", 1)
    if isinstance(drive, bool) or not isinstance(drive, int) or drive < 1:
        errors.append(f"{name}: drive {drive!r} is not a whole number of units of at least 1")

    # OWN TAIL AND LOAD
    # An own tail or load keeps the bias only as a whole number of unit devices at the unit L,
    # because VRFN and VRFP are set on a single unit branch.
    for key in UNIT_KEYS:
        if key not in sizing:
            continue
        own = _size(sizing[key], f"{name}: [{key}]", errors)
        if own is None or units[key] is None:
            continue
        (w_um, l_um), (unit_w, unit_l) = own, units[key]
        if abs(l_um - unit_l) > TOLERANCE * unit_l:
            errors.append(f"{name}: [{key}] l_um is {l_um} um, the unit's is {unit_l} um")
        multiple = round(w_um / unit_w)
        if abs(w_um - multiple * unit_w) > TOLERANCE * w_um:
            errors.append(f"{name}: [{key}] w_um {w_um} um is not a whole multiple of the unit's {unit_w} um")
    return errors
