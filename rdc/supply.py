# ==============================================================================
# supply.py : code change of one resistance across the supply range
# ==============================================================================

import os
import sys
from pathlib import Path

from rdc.linearity import unquantized_code
from rdc.records import RecordError, read_records

SUPPLIES = (1.62, 1.98)


def figures(records):
    """Figures of the supply bench, as {name: value}."""
    by_supply = {}
    for record in records["supply"]:
        volts = round(record["volts"], 3)
        if volts in by_supply:
            raise RecordError(f"supply {volts} V converted twice")
        by_supply[volts] = record
    missing = [volts for volts in SUPPLIES if volts not in by_supply]
    if missing:
        raise RecordError(f"no conversion at {missing} V")

    low, high = (by_supply[volts] for volts in SUPPLIES)
    unquantized = [unquantized_code(entry["code"] & 0xFF, entry["residue_bit1"],
                                    entry["residue_bit0"], entry["vref"])
                   + 256 * (entry["code"] >> 8) for entry in (low, high)]
    tracks = [max(entry["track_a"], entry["track_x"]) for entry in (low, high)]
    return {
        "code_low":        low["code"],
        "code_high":       high["code"],
        "code_change_lsb": abs(high["code"] - low["code"]),
        "shift_lsb":       abs(unquantized[1] - unquantized[0]),
        "op_track_mv":     1e3 * max(tracks),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(read_records(folder / "run.log"))
    except (RecordError, ValueError) as error:
        print(f"rdc.supply: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
