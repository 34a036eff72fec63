"""R_F codes of the feedback array."""
import math
import os
import tomllib

from . import MeasurementError

SOURCE = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                      "design", "rf_codes.toml")
FIELDS = {"pins": str, "branches": str, "rf_ohm": (int, float), "resistor_ratio": (int, float),
          "ratio": (int, float), "note": str}
PINS = ("00", "01", "10", "11")


def read_rf_codes(path=SOURCE):
    """{rfsel: entry} for the four codes, rfsel = 2*rf1 + rf0; each entry holds FIELDS.

    A missing file, a code missing or given twice, a field missing, unknown or of the
    wrong kind, a figure that is not finite and positive, or code 01 not at ratio 1
    fails."""
    if not os.path.isfile(path):
        raise MeasurementError(f"missing {path}: no R_F code map")
    try:
        with open(path, "rb") as f:
            entries = tomllib.load(f).get("code")
    except tomllib.TOMLDecodeError as err:
        raise MeasurementError(f"{path}: {err}") from None
    if not isinstance(entries, list):
        raise MeasurementError(f"{path}: no [[code]] entries")

    codes = {}
    for entry in entries:
        if sorted(entry) != sorted(FIELDS):
            raise MeasurementError(f"{path}: a code has fields {sorted(entry)}, "
                                   f"expected {sorted(FIELDS)}")
        for key, kind in FIELDS.items():
            value = entry[key]
            if not isinstance(value, kind) or isinstance(value, bool):
                raise MeasurementError(f"{path}: {key} = {value!r} is of the wrong kind")
            if kind is not str and not (math.isfinite(value) and value > 0):
                raise MeasurementError(f"{path}: {key} = {value!r} is not finite and positive")
        if entry["pins"] not in PINS:
            raise MeasurementError(f"{path}: pins {entry['pins']!r} is not a code")
        rfsel = int(entry["pins"], 2)
        if rfsel in codes:
            raise MeasurementError(f"{path}: code {entry['pins']} is given twice")
        codes[rfsel] = dict(entry)

    missing = [p for p in PINS if int(p, 2) not in codes]
    if missing:
        raise MeasurementError(f"{path}: no code {', '.join(missing)}")
    if codes[1]["ratio"] != 1 or codes[1]["resistor_ratio"] != 1:
        raise MeasurementError(f"{path}: code 01 is the reference, its ratios must be 1")
    return codes
