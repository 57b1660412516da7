# ==============================================================================
# model.py : real-number model fed from block simulations
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from rdc.linearity import (dnl_from_transitions, endpoint_residuals, missing_codes,
                           worst)
from rdc.records import RecordError, read_records
from rdc.sweep import conversions

ROOT   = Path(__file__).resolve().parents[1]
DECKS  = ROOT / "benches" / "model"
COSIM  = ROOT / "build" / "rtl" / "rdc_sar_cosim.so"
MODEL_SOURCES = (ROOT / "rtl" / "rdc_sar.sv", ROOT / "rtl" / "rdc_model.sv",
                 DECKS / "rdc_model_run.sv")

SWEEP        = [200e3 + 50e3 * step for step in range(11)]
FOLD_RAMP    = (192, 320, 64)
FULL_RAMP    = (1, 510, 64)
FOLD_CODES   = (255, 256)
WORKERS      = 4
MODEL_SEED   = 1
MODEL_FOLDER = "model"

PARAMETER_NAMES = (
    "i_sen", "i_ref", "r_ref", "h_a", "h_x",
    "weight0", "weight1", "weight2", "weight3", "weight4", "weight5", "weight6",
    "weight7", "weight_dummy",
    "offset_msb", "common_msb", "offset_fold", "common_fold",
    "noise_sigma", "seed",
)

MIRROR_FIGURES     = ("i_sen", "i_ref", "v_ref", "v_sen")
CDAC_FIGURES       = ("fold_step_lsb", "a_shift_ratio", "x_swing_ratio", "sampling_error_v",
                      "weight_dummy", "weight7", "weight6", "weight5", "weight4",
                      "weight3", "weight2", "weight1", "weight0")
COMPARATOR_FIGURES = ("offset_msb", "common_msb", "offset_fold", "common_fold")
NOISE_FIGURES      = ("total_mv", "array_gain")

FIGURE_LINE  = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
FAILURE_LINE = re.compile(r"\berror\b|timestep too small|aborted", re.IGNORECASE)
CODE_LINE    = re.compile(r"^rdc_model code (\d+) (\S+) (\d+)$")
END_LINE     = re.compile(r"^rdc_model end (\d+)$")
FINISH_LINE  = re.compile(r"^.+:\d+: \$finish called at \d+ \(\w+\)$")


class ModelError(Exception):
    """A simulation that failed, or output that can't be read."""


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def read_figures(path, names, end):
    """Figures printed as 'name = value' by a deck whose log closes with the line end."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such log")
    values = {}
    ended = False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if FAILURE_LINE.search(text):
            raise ModelError(f"{path}:{number}: {text}")
        if text == end:
            ended = True
            continue
        match = FIGURE_LINE.match(text)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if ended:
            raise ModelError(f"{path}:{number}: {name} printed after '{end}'")
        if name in values:
            raise ModelError(f"{path}:{number}: {name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ModelError(f"{path}:{number}: {name} is '{match.group(2)}'") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: {name} is not finite")
        values[name] = value
    if not ended:
        raise ModelError(f"{path}: log ends before '{end}' (run cut short or failed)")
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{path}: no figure {', '.join(missing)}")
    return values


def environment():
    """The process environment for ngspice, with the signoff files checked."""
    variables = dict(os.environ)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not variables.get(name):
            raise ModelError(f"{name} is not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(variables[name]).is_file():
            raise ModelError(f"{name} names no file: {variables[name]}")
    variables["ROOT"] = str(ROOT)
    return variables


def simulate(deck, folder, variables, settings=()):
    """Runs one deck in batch in its own folder and returns the log's path."""
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice looks for .spiceinit beside the deck before the working folder,
    # so benches/model must hold none.
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    if settings:
        (folder / "settings.spice").write_text("\n".join(settings) + "\n")
    log = folder / f"{deck.stem}.log"
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=variables,
                                stdin=subprocess.DEVNULL, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ModelError(f"{log}: ngspice exited with {result.returncode}")
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        if FAILURE_LINE.search(line):
            raise ModelError(f"{log}:{number}: {line.strip()}")
    return log


def bench_deck(source, folder, title, end, parameters=None):
    """A plain bench deck of the project, written into folder under a title of
    its own, with the header and netlist that signoff gives a command, and
    echoing end before .endc. parameters, {name: value}, override the deck's
    own .param lines, as signoff's do: from after .endc, where the last
    definition wins.

    folder must not be the one the deck runs in: ngspice reads a .spiceinit
    beside the deck in place of signoff's own, which sets the kit's
    compatibility mode."""
    lines = Path(source).read_text().splitlines()
    closing = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(closing) != 1:
        raise ModelError(f"{source}: {len(closing)} .endc lines, not one")
    lines[closing[0] + 1:closing[0] + 1] = [f".param {name} = {value:.9g}"
                                            for name, value in (parameters or {}).items()]
    lines.insert(closing[0], f'echo "{end}"')
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / Path(source).name
    # The first line of a deck is its title, never part of the netlist
    deck.write_text("\n".join([title, ".include $SIGNOFF_HEADER", ".include $SIGNOFF_NETLIST"]
                              + lines[1:]) + "\n")
    return deck


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

def block_figures(folder, variables, with_noise):
    """Mirror, cdac, comparator and, if asked, noise figures of this corner and sample."""
    blocks = {}
    blocks["mirror"] = read_figures(
        simulate(DECKS / "mirror.sp", folder / "mirror", variables),
        MIRROR_FIGURES, "mirror end")
    # The array, comparator and noise figures come from the rows' own benches
    deck = bench_deck(ROOT / "benches" / "cdac_mismatch.sp", folder / "cdac" / "deck",
                      "rdc_cdac figures for the model", "cdac end")
    blocks["cdac"] = read_figures(simulate(deck, folder / "cdac", variables),
                                  CDAC_FIGURES, "cdac end")
    # The comparator's default run searches the MSB's common mode, here V_REF of
    # this sample, after decisions of either sign, and the fold's plainly. It
    # leaves out the headroom, the sign and the decision time, which the model
    # does not read.
    deck = bench_deck(ROOT / "benches" / "comparator.sp", folder / "comparator" / "deck",
                      "rdc_preamp and rdc_latch offsets for the model", "comparator end",
                      {"cm_msb": blocks["mirror"]["v_ref"], "checks": 0})
    blocks["comparator"] = read_figures(simulate(deck, folder / "comparator", variables),
                                        COMPARATOR_FIGURES, "comparator end")
    if with_noise:
        deck = bench_deck(ROOT / "benches" / "noise.sp", folder / "noise" / "deck",
                          "rdc noise estimate for the model", "noise end")
        blocks["noise"] = read_figures(simulate(deck, folder / "noise", variables),
                                       NOISE_FIGURES, "noise end")
    return blocks


def model_parameters(blocks, seed=MODEL_SEED):
    """The model's parameter file, as {name: value}, from the block figures.

    The model's residue A - X has no sampling error, while the converter's
    carries the charge that the hold leaves on A and X. The cdac fixture reads
    that error at the full-scale trial, and it is taken off both comparator
    offsets, so that the model flips where the converter does. Without noise
    figures the model is noiseless.
    """
    mirror, cdac, comparator = blocks["mirror"], blocks["cdac"], blocks["comparator"]
    for name in ("i_sen", "i_ref", "v_ref"):
        if mirror[name] <= 0:
            raise ModelError(f"mirror figure {name} is {mirror[name]:.4g}, not positive")
    for name in ("a_shift_ratio", "x_swing_ratio"):
        if not 0.5 < cdac[name] <= 1.0:
            raise ModelError(f"cdac figure {name} is {cdac[name]:.6g}, outside 0.5 to 1")
    if comparator["common_msb"] - comparator["common_fold"] < 0.1:
        raise ModelError("the comparator's two common modes lie too close to interpolate")

    parameters = {
        "i_sen": mirror["i_sen"],
        "i_ref": mirror["i_ref"],
        "r_ref": mirror["v_ref"] / mirror["i_ref"],
        "h_a":   1.0 / cdac["a_shift_ratio"] - 1.0,
        "h_x":   1.0 / cdac["x_swing_ratio"] - 1.0,
    }
    for bit in range(8):
        parameters[f"weight{bit}"] = cdac[f"weight{bit}"]
    parameters["weight_dummy"] = cdac["weight_dummy"]
    parameters["offset_msb"]   = comparator["offset_msb"] - cdac["sampling_error_v"]
    parameters["common_msb"]   = comparator["common_msb"]
    parameters["offset_fold"]  = comparator["offset_fold"] - cdac["sampling_error_v"]
    parameters["common_fold"]  = comparator["common_fold"]
    noise = blocks.get("noise")
    parameters["noise_sigma"]  = 0.0 if noise is None else (
        1e-3 * noise["total_mv"] * noise["array_gain"])
    parameters["seed"] = seed
    return parameters


def write_parameters(path, parameters):
    """Writes the parameter file that rdc_model reads through +model_params=."""
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    unknown = [name for name in parameters if name not in PARAMETER_NAMES]
    if missing or unknown:
        raise ModelError(f"parameters missing {missing}, unknown {unknown}")
    lines = []
    for name in PARAMETER_NAMES:
        value = parameters[name]
        if name == "seed":
            if int(value) != value or value < 1:
                raise ModelError(f"seed {value} is not a positive whole number")
            lines.append(f"seed {int(value)}")
            continue
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is not finite")
        lines.append(f"{name} {value:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def read_model_codes(path, resistances):
    """Codes printed by rdc_model_run, one for each resistance, in order."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such output")
    codes = []
    ended = False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        code_match = CODE_LINE.match(line)
        end_match = END_LINE.match(line)
        if code_match and not ended:
            index, ohms, code = code_match.groups()
            if int(index) != len(codes) or len(codes) >= len(resistances):
                raise ModelError(f"{path}:{number}: conversion {index} out of order")
            try:
                ohms = float(ohms)
            except ValueError:
                raise ModelError(f"{path}:{number}: resistance '{ohms}'") from None
            if not math.isclose(ohms, resistances[len(codes)], rel_tol=1e-6):
                raise ModelError(f"{path}:{number}: converted {ohms:.6g} ohms, "
                                 f"{resistances[len(codes)]:.6g} were asked for")
            if int(code) > 511:
                raise ModelError(f"{path}:{number}: code {code} has more than 9 bits")
            codes.append(int(code))
        elif end_match and not ended:
            if int(end_match.group(1)) != len(codes):
                raise ModelError(f"{path}:{number}: end counts {end_match.group(1)} codes, "
                                 f"{len(codes)} were printed")
            ended = True
        elif FINISH_LINE.match(line) and ended:
            continue
        else:
            raise ModelError(f"{path}:{number}: unexpected line '{line.strip()}'")
    if not ended:
        raise ModelError(f"{path}: output ends before 'rdc_model end'")
    if len(codes) != len(resistances):
        raise ModelError(f"{path}: {len(codes)} codes for {len(resistances)} resistances")
    return codes


def run_model(folder, parameters, resistances):
    """Codes of the model for each resistance, compiled and run in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    parameter_file = folder / "rdc_model.params"
    resistance_file = folder / "resistances.txt"
    compiled = folder / "rdc_model.vvp"
    output = folder / "rdc_model.out"
    write_parameters(parameter_file, parameters)
    resistance_file.write_text("".join(f"{ohms:.9e}\n" for ohms in resistances))

    with (folder / "iverilog.log").open("w") as log:
        result = subprocess.run(["iverilog", "-g2012", "-o", str(compiled),
                                 *map(str, MODEL_SOURCES)],
                                stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ModelError(f"{folder / 'iverilog.log'}: iverilog exited with {result.returncode}")

    with output.open("w") as log:
        result = subprocess.run(["vvp", "-n", str(compiled), f"+model_params={parameter_file}",
                                 f"+resistances={resistance_file}"],
                                cwd=folder, stdin=subprocess.DEVNULL, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ModelError(f"{output}: vvp exited with {result.returncode}")
    return read_model_codes(output, resistances)


def lsb_ohms(parameters):
    """R_SEN of one LSB for the model's own currents and R_REF."""
    return parameters["r_ref"] * parameters["i_ref"] / (256.0 * parameters["i_sen"])


def ramp(first_code, last_code, steps, lsb):
    """Resistances from first_code to last_code, steps points a code, each in
    the middle of its step so that none lands on an ideal transition."""
    count = (last_code - first_code) * steps
    return [lsb * (first_code + (index + 0.5) / steps) for index in range(count)]


# ------------------------------------------------------------------------------
# Transfer figures
# ------------------------------------------------------------------------------

def transitions(codes, first_code, steps):
    """Input level in LSB of the step from code k to k + 1, for every k from the
    lowest code of a ramp to the highest but one.

    The level is taken from the count of ramp points at or below k, which is
    the crossing itself for a monotonic transfer and the code-density estimate
    otherwise.
    """
    if not codes:
        raise ModelError("no codes")
    low, high = min(codes), max(codes)
    counts = [0] * (high - low + 1)
    for code in codes:
        counts[code - low] += 1
    levels = {}
    below = 0
    for code in range(low, high):
        below += counts[code - low]
        levels[code] = first_code + below / steps
    return levels


def transfer(codes, first_code, steps):
    """DNL of each complete code of a ramp and the transition levels, both in
    LSB of the mean code width over the ramp, and the count of missing codes.

    Returns ({code: dnl}, {k: level}, missing).
    """
    levels = transitions(codes, first_code, steps)
    crossed = sorted(levels)
    if len(crossed) < 3:
        raise ModelError("the ramp crosses fewer than three transitions")
    mean_width = (levels[crossed[-1]] - levels[crossed[0]]) / (crossed[-1] - crossed[0])
    if mean_width <= 0:
        raise ModelError("the ramp's codes do not rise")
    scaled = [levels[code] / mean_width for code in crossed]
    values = dnl_from_transitions(scaled)
    dnl = {crossed[0] + 1 + index: value for index, value in enumerate(values)}
    return dnl, dict(zip(crossed, scaled)), missing_codes(values)


def fold_dnl(dnl):
    """The lower DNL of the two codes either side of the fold."""
    absent = [code for code in FOLD_CODES if code not in dnl]
    if absent:
        raise ModelError(f"the ramp does not cover code {absent[0]} whole")
    return min(dnl[code] for code in FOLD_CODES)


def integral_nonlinearity(levels):
    """Each transition level against the line through the first and last, in LSB."""
    crossed = sorted(levels)
    return endpoint_residuals([float(code) for code in crossed], [levels[code] for code in crossed])


def largest_difference(model_codes, transistor_codes):
    """Largest |model - transistor| code difference over the points."""
    if len(model_codes) != len(transistor_codes) or not model_codes:
        raise ModelError("model and transistor code lists differ in length or are empty")
    return max(abs(model - transistor)
               for model, transistor in zip(model_codes, transistor_codes))


# ------------------------------------------------------------------------------
# Transistor conversions
# ------------------------------------------------------------------------------

def convert_on_transistors(folder, variables, rsen):
    """One conversion of the whole converter, as the sweep's entry."""
    if not COSIM.is_file():
        raise ModelError(f"{COSIM}: no built logic (make rtl)")
    log = simulate(DECKS / "conversion.sp", folder / f"conversion_{rsen / 1e3:g}k", variables,
                   [f".param rsen_run = {rsen:.9g}",
                    f'.model rdc_sar_logic d_cosim simulation="{COSIM}"'])
    table = conversions(read_records(log))
    if list(table) != [(1, 1)]:
        raise ModelError(f"{log}: expected exactly one conversion")
    entry = table[(1, 1)]
    if not math.isclose(entry["rsen"], rsen, rel_tol=1e-6):
        raise ModelError(f"{log}: converted {entry['rsen']:.6g} ohms, not {rsen:.6g}")
    return entry


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def block_notes(blocks, parameters):
    cdac = blocks["cdac"]
    lines = [
        f"note h_a {parameters['h_a']:.6f}, h_x {parameters['h_x']:.6f}, "
        f"fold step {cdac['fold_step_lsb']:.4f} LSB",
        f"note V_REF {blocks['mirror']['v_ref']:.6f} V, I_SEN {1e6 * parameters['i_sen']:.5f} uA",
        f"note comparator offset {1e3 * blocks['comparator']['offset_msb']:.4f} mV at V_REF, "
        f"{1e3 * blocks['comparator']['offset_fold']:.4f} mV at "
        f"{blocks['comparator']['common_fold']:g} V",
        f"note sampling error {1e3 * cdac['sampling_error_v']:.4f} mV, model thresholds "
        f"{1e3 * parameters['offset_msb']:.4f} and {1e3 * parameters['offset_fold']:.4f} mV",
    ]
    if "noise" in blocks:
        lines.append(f"note noise {1e3 * parameters['noise_sigma']:.4f} mV a decision")
    return lines


def fold_bench(folder, variables):
    ramp_kind = os.environ.get("RDC_MODEL_RAMP", "fold")
    if ramp_kind not in ("fold", "full"):
        raise ModelError(f"RDC_MODEL_RAMP is '{ramp_kind}', not fold or full")
    first_code, last_code, steps = FULL_RAMP if ramp_kind == "full" else FOLD_RAMP

    blocks = block_figures(folder, variables, with_noise=False)
    # Noiseless, so that the ramp measures the static transfer
    parameters = model_parameters(blocks)
    resistances = ramp(first_code, last_code, steps, lsb_ohms(parameters))
    codes = run_model(folder / MODEL_FOLDER, parameters, resistances)

    dnl, levels, missing = transfer(codes, first_code, steps)
    figures = {"dnl_fold_lsb": fold_dnl(dnl), "missing_codes": missing}
    if ramp_kind == "full":
        figures["dnl_worst_lsb"] = worst(list(dnl.values()))
        figures["inl_worst_lsb"] = worst(integral_nonlinearity(levels))
    notes = block_notes(blocks, parameters) + [
        f"note DNL {dnl[255]:.4f} LSB at code 255, {dnl[256]:.4f} LSB at code 256"]
    return figures, notes


def agreement_bench(folder, variables):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        blocks_job = pool.submit(block_figures, folder, variables, True)
        conversion_jobs = [pool.submit(convert_on_transistors, folder, variables, rsen)
                           for rsen in SWEEP]
        blocks = blocks_job.result()
        entries = [job.result() for job in conversion_jobs]

    parameters = model_parameters(blocks)
    model_codes = run_model(folder / MODEL_FOLDER, parameters, SWEEP)
    transistor_codes = [entry["code"] for entry in entries]

    notes = block_notes(blocks, parameters)
    for rsen, model, entry in zip(SWEEP, model_codes, entries):
        notes.append(f"note {rsen / 1e3:g}k model {model} transistors {entry['code']} "
                     f"unquantized {entry['unquantized']:.3f}")
    figures = {"max_diff_lsb": largest_difference(model_codes, transistor_codes)}
    return figures, notes


def model_slow_bench(folder, variables):
    blocks = block_figures(folder, variables, with_noise=True)
    parameters = model_parameters(blocks)
    codes = run_model(folder / MODEL_FOLDER, parameters, SWEEP)
    residuals = endpoint_residuals(SWEEP, codes)
    notes = block_notes(blocks, parameters) + [
        f"note {rsen / 1e3:g}k code {code}, residual {residual:+.3f} LSB"
        for rsen, code, residual in zip(SWEEP, codes, residuals)]
    return {"fit_error_lsb": abs(worst(residuals))}, notes


BENCHES = {
    "fold":       fold_bench,
    "agreement":  agreement_bench,
    "model_slow": model_slow_bench,
}


# ------------------------------------------------------------------------------
# Linearity record
# ------------------------------------------------------------------------------

RECORD_FIGURES = ("dnl_worst_lsb", "inl_worst_lsb", "dnl_fold_lsb", "missing_codes")


def read_record(folder):
    """figures.txt of every full-ramp fold run under folder, as a list of dicts."""
    runs = []
    for path in sorted(Path(folder).glob("**/figures.txt")):
        values = {}
        for number, line in enumerate(path.read_text().splitlines(), 1):
            match = FIGURE_LINE.match(line.strip())
            if not match:
                raise ModelError(f"{path}:{number}: unreadable line '{line}'")
            values[match.group(1)] = float(match.group(2))
        missing = [name for name in RECORD_FIGURES if name not in values]
        if missing:
            raise ModelError(f"{path}: no {', '.join(missing)} (not a full-ramp run)")
        runs.append(values)
    if not runs:
        raise ModelError(f"{folder}: no fold runs")
    return runs


def linearity_table(folders):
    """The markdown record of the full-ramp fold runs, one row a corner."""
    lines = [
        "# Linearity of the real-number model",
        "",
        "Written by `make model-linearity`.",
        "",
        "## 1 Full-code ramp",
        "",
        "The model was fed from the block simulations of each mismatch sample and",
        f"converted a ramp from code {FULL_RAMP[0]} to {FULL_RAMP[1]} in steps of 1/{FULL_RAMP[2]} LSB, without",
        "noise. DNL and INL are in LSB of the mean code width over the ramp, INL",
        "against the line through the first and last transition. The table gives the",
        "worst sample of each corner.",
        "",
        "| Corner | Samples | Worst DNL (LSB) | Worst INL (LSB) | DNL at the fold (LSB) | Missing codes |",
        "|---|---|---|---|---|---|",
    ]
    for folder in folders:
        runs = read_record(folder)
        lines.append(
            f"| {Path(folder).name} | {len(runs)} "
            f"| {worst([run['dnl_worst_lsb'] for run in runs]):.3f} "
            f"| {worst([run['inl_worst_lsb'] for run in runs]):.3f} "
            f"| {min(run['dnl_fold_lsb'] for run in runs):.3f} "
            f"| {int(max(run['missing_codes'] for run in runs))} |")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def format_value(value):
    return str(value) if isinstance(value, int) else f"{value:.6g}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) >= 2 and argv[0] == "table":
        try:
            text = linearity_table(argv[2:])
        except (ModelError, OSError, ValueError) as error:
            print(f"rdc.model: {error}", file=sys.stderr)
            return 1
        Path(argv[1]).write_text(text)
        return 0
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m rdc.model {{{','.join(BENCHES)}}} | table OUT.md FOLDER...",
              file=sys.stderr)
        return 2

    try:
        variables = environment()
        folder = Path(variables["SIGNOFF_DIR"])
        figures, notes = BENCHES[argv[0]](folder, variables)
    except (ModelError, RecordError, ValueError, OSError) as error:
        print(f"rdc.model {argv[0]}: {error}", file=sys.stderr)
        return 1

    lines = [f"{name} = {format_value(value)}" for name, value in figures.items()]
    (folder / "figures.txt").write_text("\n".join(lines) + "\n")
    for line in notes + lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
