# ==============================================================================
# sweep.py : figures of the converter's resistor sweep
# ==============================================================================

import os
import sys
from pathlib import Path

from rdc.linearity import (code_errors, endpoint_residuals, settling_error,
                           unquantized_code, worst)
from rdc.records import RecordError, read_records

RREF_NOMINAL = 109e3
CLOCK_PERIOD = 2e-6
SWEEP_RUNS   = 11
FOLD_RUNS    = (12, 13)
REPEAT_RUN   = 11
DUTY_RUNS    = (14, 15)
DUTY_BASE    = 6
DUTIES       = (0.35, 0.65)
FOLD_OFFSET  = 3.0
STATES       = list(range(5, 14))


def conversions(records):
    """{(run, conversion): {...}} with code, residues and the run's settings."""
    runs = {record["run"]: record for record in records["run"]}
    table = {}
    for record in records["code"]:
        key = (record["run"], record["conversion"])
        if key in table:
            raise RecordError(f"code of run {key[0]} conversion {key[1]} given twice")
        if record["run"] not in runs:
            raise RecordError(f"code of run {record['run']} has no run record")
        table[key] = dict(runs[record["run"]], code=record["code"], residues={},
                          references={}, trials={})
    for record in records["residue"]:
        key = (record["run"], record["conversion"])
        if key not in table:
            raise RecordError(f"residue of run {key[0]} conversion {key[1]} has no code")
        table[key]["residues"][record["state"]] = (record["strobe"], record["early"],
                                                   record["middle"])
    for record in records["reference"]:
        key = (record["run"], record["conversion"])
        if key not in table:
            raise RecordError(f"REF of run {key[0]} conversion {key[1]} has no code")
        table[key]["references"][record["state"]] = record["volts"]
    for record in records["trial"]:
        key = (record["run"], record["conversion"])
        if key not in table:
            raise RecordError(f"trial of run {key[0]} conversion {key[1]} has no code")
        table[key]["trials"][record["state"]] = (record["delay"], record["decided"])
    for key, entry in table.items():
        if sorted(entry["residues"]) != STATES:
            raise RecordError(f"run {key[0]} conversion {key[1]} lacks residues of states 5 to 13")
        if sorted(entry["references"]) != STATES:
            raise RecordError(f"run {key[0]} conversion {key[1]} lacks REF of states 5 to 13")
        entry["unquantized"] = 256 * (entry["code"] >> 8) + unquantized_code(
            entry["code"] & 0xFF, entry["residues"][12][0], entry["residues"][13][0],
            entry["vref"])
    return table


def figures(records):
    """Figures of the sweep bench, as {name: value}, and the sweep's entries.

    The fold points sit 1.5 LSB either side of 4 R_REF, so their unquantized
    codes differ by exactly 3 on a converter without a step at the fold.
    """
    table = conversions(records)
    expected = ([(run, 1) for run in range(1, DUTY_RUNS[-1] + 1)] + [(REPEAT_RUN, 2)])
    missing = [key for key in expected if key not in table]
    if missing:
        raise RecordError(f"conversions missing from the log: {missing}")
    for key, entry in table.items():
        if sorted(entry["trials"]) != STATES:
            raise RecordError(f"run {key[0]} conversion {key[1]} lacks trials of states 5 to 13")
    base = table[(DUTY_BASE, 1)]
    for run, duty in zip(DUTY_RUNS, DUTIES):
        entry = table[(run, 1)]
        if entry["rsen"] != base["rsen"] or abs(entry["duty"] - duty) > 1e-9:
            raise RecordError(f"run {run} is not {base['rsen']:g} Ohm at a duty of {duty}")
    if abs(base["duty"] - 0.5) > 1e-9:
        raise RecordError(f"run {DUTY_BASE} is not at a duty of 0.5")

    sweep = [table[(run, 1)] for run in range(1, SWEEP_RUNS + 1)]
    rsens = [entry["rsen"] for entry in sweep]
    codes = [entry["code"] for entry in sweep]
    fit = endpoint_residuals(rsens, codes)
    systematic = endpoint_residuals(rsens, [entry["unquantized"] for entry in sweep])
    raw = code_errors(rsens, codes, RREF_NOMINAL)

    residuals = []
    reference_errors = []
    for entry in table.values():
        lsb = entry["vref"] / 256.0
        residuals += [settling_error(early, middle, strobe) / lsb
                      for strobe, early, middle in entry["residues"].values()]
        reference_errors += [abs(volts - entry["vref"]) / lsb
                             for volts in entry["references"].values()]

    done = {(record["run"], record["conversion"]): record["time"] for record in records["done"]}
    if (REPEAT_RUN, 1) not in done or (REPEAT_RUN, 2) not in done:
        raise RecordError("the repeat run lacks its two DONE times")
    currents = [record["microamps"] for record in records["current"] if record["run"] == REPEAT_RUN]
    if len(currents) != 1:
        raise RecordError("the repeat run needs exactly one supply current record")

    trials = [trial for entry in table.values() for trial in entry["trials"].values()]
    delays = [delay for delay, _ in trials]

    low, high = (table[(run, 1)]["unquantized"] for run in FOLD_RUNS)
    tracks = [max(record["track_a"], record["track_x"]) for record in records["run"]]

    return {
        "fit_error_lsb":       abs(worst(fit)),
        "systematic_lsb":      abs(worst(systematic)),
        "code_error_lsb":      abs(worst(raw)),
        "cycles":              (done[(REPEAT_RUN, 2)] - done[(REPEAT_RUN, 1)]) / CLOCK_PERIOD,
        "idda_ua":             currents[0],
        "repeat_lsb":          abs(table[(REPEAT_RUN, 2)]["unquantized"]
                                   - table[(REPEAT_RUN, 1)]["unquantized"]),
        "strobe_residual_lsb": max(residuals),
        "ref_error_lsb":       max(reference_errors),
        "fold_gap_lsb":        high - low - FOLD_OFFSET,
        "op_track_mv":         1e3 * max(tracks),
        "undecided_trials":    sum(1 for _, decided in trials if not decided),
        "duty_change_lsb":     max(abs(table[(run, 1)]["code"] - base["code"])
                                   for run in DUTY_RUNS),
        "t_d_min_ns":          1e9 * min(delays),
        "t_d_max_ns":          1e9 * max(delays),
    }, sweep


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        values, sweep = figures(read_records(folder / "run.log"))
    except (RecordError, ValueError) as error:
        print(f"rdc.sweep: {error}", file=sys.stderr)
        return 1
    for entry in sweep:
        kilohms = round(entry["rsen"] / 1e3)
        print(f"code_{kilohms}k = {entry['code']}")
        print(f"unquantized_{kilohms}k = {entry['unquantized']:.3f}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
