# ==============================================================================
# records.py : read the "rdc ..." records of an ngspice log
# ==============================================================================

import math
from pathlib import Path


class RecordError(Exception):
    """A log that is missing, cut short or holds a line that can't be read."""


# t_d, from CLK's rise to the CLK_SAR edge that registers COMP, in seconds.
# CLK_SAR falls with CLK, so a t_d beyond the shortest high time of CLK
# (0.7 us) would register in a later cycle.
DELAY_EARLIEST = 0.0
DELAY_LATEST   = 0.7e-6

# Fields after the record kind: name and type of each
LAYOUTS = {
    "run":     None,
    "code":    (("run", int), ("conversion", int), ("code", int)),
    "residue": (("run", int), ("conversion", int), ("state", int),
                ("early", float), ("middle", float), ("strobe", float)),
    "reference": (("run", int), ("conversion", int), ("state", int),
                  ("volts", float)),
    "trial":   (("run", int), ("conversion", int), ("state", int),
                ("delay", float), ("decided", int)),
    "done":    (("run", int), ("conversion", int), ("time", float)),
    "current": (("run", int), ("microamps", float)),
    "supply":  (("volts", float), ("code", int), ("residue_bit1", float),
                ("residue_bit0", float),
                ("vref", float), ("sen", float), ("track_a", float),
                ("track_x", float)),
    "end":     (),
}


def _number(text, kind, path, line_number):
    try:
        value = kind(float(text)) if kind is int else float(text)
    except ValueError:
        raise RecordError(f"{path}:{line_number}: '{text}' is not a number") from None
    if kind is int and float(text) != value:
        raise RecordError(f"{path}:{line_number}: '{text}' is not a whole number")
    if not math.isfinite(value):
        raise RecordError(f"{path}:{line_number}: '{text}' is not finite")
    return value


def _parse_run(words, path, line_number):
    # rdc run N rsen R conversions C duty D vref V sen V track_a V track_x V
    fields = words[2:]
    if len(fields) % 2 != 1:
        raise RecordError(f"{path}:{line_number}: run record has an odd field list")
    record = {"run": _number(fields[0], int, path, line_number)}
    for name, text in zip(fields[1::2], fields[2::2]):
        record[name] = _number(text, float, path, line_number)
    for name in ("rsen", "conversions", "duty", "vref", "sen", "track_a", "track_x"):
        if name not in record:
            raise RecordError(f"{path}:{line_number}: run record lacks '{name}'")
    return record


def _check_trial(record, path, line_number):
    if not DELAY_EARLIEST < record["delay"] < DELAY_LATEST:
        raise RecordError(f"{path}:{line_number}: CLK_SAR {record['delay']:.3g} s after "
                          "CLK's rise lies outside the shortest high time of CLK")
    if record["decided"] not in (0, 1):
        raise RecordError(f"{path}:{line_number}: decided is {record['decided']}, not 0 or 1")


def read_records(path):
    """Records of a log as {kind: [dict, ...]}; the log must end with 'rdc end'."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such log")
    records = {kind: [] for kind in LAYOUTS}
    ended = False
    with path.open(errors="replace") as log:
        for line_number, line in enumerate(log, 1):
            words = line.split()
            if not words or words[0] != "rdc":
                continue
            if ended:
                raise RecordError(f"{path}:{line_number}: record after 'rdc end'")
            if len(words) < 2 or words[1] not in LAYOUTS:
                raise RecordError(f"{path}:{line_number}: unknown record '{line.strip()}'")
            kind = words[1]
            if kind == "end":
                ended = True
                continue
            if kind == "run":
                records["run"].append(_parse_run(words, path, line_number))
                continue
            layout = LAYOUTS[kind]
            if len(words) - 2 != len(layout):
                raise RecordError(
                    f"{path}:{line_number}: '{kind}' record needs {len(layout)} fields, "
                    f"has {len(words) - 2}")
            record = {
                name: _number(text, kind_of, path, line_number)
                for (name, kind_of), text in zip(layout, words[2:])
            }
            if kind == "trial":
                _check_trial(record, path, line_number)
            records[kind].append(record)
    if not ended:
        raise RecordError(f"{path}: log ends before 'rdc end' (run cut short or failed)")
    return records
