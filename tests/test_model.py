# ==============================================================================
# test_model.py : block figures, parameter file and transfer of the model
# ==============================================================================

import math
from pathlib import Path

import pytest

from rdc import model
from rdc.model import ModelError

CASES = Path(__file__).parent / "cases"
STEPS = 16


def blocks_from_cases():
    return {
        "mirror": model.read_figures(CASES / "model_mirror.log", model.MIRROR_FIGURES,
                                     "mirror end"),
        "cdac": model.read_figures(CASES / "model_cdac.log", model.CDAC_FIGURES, "cdac end"),
        "comparator": model.read_figures(CASES / "model_comparator.log",
                                         model.COMPARATOR_FIGURES, "comparator end"),
    }


# ------------------------------------------------------------------------------
# ngspice logs
# ------------------------------------------------------------------------------

def test_cdac_log_gives_its_figures():
    values = model.read_figures(CASES / "model_cdac.log", model.CDAC_FIGURES, "cdac end")
    assert values["fold_step_lsb"] == pytest.approx(-0.0251125)
    assert values["a_shift_ratio"] == pytest.approx(0.973475)
    assert values["x_swing_ratio"] == pytest.approx(0.97357)
    assert values["sampling_error_v"] == pytest.approx(-0.000703692)
    assert values["weight7"] == pytest.approx(127.993)
    assert values["weight0"] == pytest.approx(1.0017)


def test_mirror_and_comparator_logs():
    blocks = blocks_from_cases()
    assert blocks["mirror"]["i_sen"] == pytest.approx(9.73512e-7)
    assert blocks["mirror"]["v_ref"] == pytest.approx(0.424434)
    assert blocks["comparator"]["offset_msb"] == pytest.approx(-3.125e-5)
    assert blocks["comparator"]["offset_fold"] == pytest.approx(3.125e-5)
    assert blocks["comparator"]["common_fold"] == pytest.approx(0.02)


def rewrite(tmp_path, source, change):
    lines = [change(line) for line in (CASES / source).read_text().splitlines()]
    path = tmp_path / source
    path.write_text("\n".join(line for line in lines if line is not None) + "\n")
    return path


def test_cut_short_log_fails(tmp_path):
    path = rewrite(tmp_path, "model_cdac.log",
                   lambda line: None if line.startswith(("weight0", "cdac end")) else line)
    with pytest.raises(ModelError, match="cut short"):
        model.read_figures(path, model.CDAC_FIGURES, "cdac end")


def test_log_without_a_figure_fails(tmp_path):
    path = rewrite(tmp_path, "model_cdac.log",
                   lambda line: None if line.startswith("weight3") else line)
    with pytest.raises(ModelError, match="weight3"):
        model.read_figures(path, model.CDAC_FIGURES, "cdac end")


@pytest.mark.parametrize("garbled", ["h_x = 0.97.3", "x_swing_ratio = nan",
                                     "x_swing_ratio = $&x_swing_ratio"])
def test_garbled_figure_fails(tmp_path, garbled):
    path = rewrite(tmp_path, "model_cdac.log",
                   lambda line: line.replace("x_swing_ratio = 0.97357", garbled))
    if garbled.startswith("h_x"):
        with pytest.raises(ModelError, match="no figure x_swing_ratio"):
            model.read_figures(path, model.CDAC_FIGURES, "cdac end")
    else:
        with pytest.raises(ModelError, match="x_swing_ratio"):
            model.read_figures(path, model.CDAC_FIGURES, "cdac end")


def test_error_line_fails(tmp_path):
    path = rewrite(tmp_path, "model_mirror.log",
                   lambda line: "Error: measure  i_sen  failed" if line.startswith("i_ref") else line)
    with pytest.raises(ModelError, match="Error"):
        model.read_figures(path, model.MIRROR_FIGURES, "mirror end")


def test_figure_given_twice_fails(tmp_path):
    path = rewrite(tmp_path, "model_mirror.log",
                   lambda line: line + "\ni_sen = 1e-6" if line.startswith("i_sen") else line)
    with pytest.raises(ModelError, match="twice"):
        model.read_figures(path, model.MIRROR_FIGURES, "mirror end")


def test_bench_deck_adds_header_netlist_and_end(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("bench title\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    deck = model.bench_deck(source, tmp_path / "run", "probe deck", "probe end")
    assert deck.read_text().splitlines() == [
        "probe deck", ".include $SIGNOFF_HEADER", ".include $SIGNOFF_NETLIST",
        "r1 a 0 1k", ".control", "op", 'echo "probe end"', ".endc", ".end"]


@pytest.mark.parametrize("control", ["", ".control\n.endc\n.control\n.endc\n"])
def test_bench_deck_needs_one_control_block(tmp_path, control):
    source = tmp_path / "bench.sp"
    source.write_text("* title\n" + control + ".end\n")
    with pytest.raises(ModelError, match=".endc"):
        model.bench_deck(source, tmp_path / "run", "probe deck", "probe end")


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_parameters_from_block_figures():
    parameters = model.model_parameters(blocks_from_cases())
    assert parameters["h_a"] == pytest.approx(1 / 0.973475 - 1)
    assert parameters["h_x"] == pytest.approx(1 / 0.97357 - 1)
    assert parameters["r_ref"] * parameters["i_ref"] == pytest.approx(0.424434)
    # a sampling error of -0.70 mV raises both thresholds by 0.70 mV
    assert parameters["offset_msb"] == pytest.approx(-3.125e-5 + 0.000703692)
    assert parameters["offset_fold"] == pytest.approx(3.125e-5 + 0.000703692)
    assert parameters["noise_sigma"] == 0.0
    assert model.lsb_ohms(parameters) == pytest.approx(0.424434 / 256 / 9.73512e-7)


def test_noise_is_referred_to_the_residue():
    blocks = blocks_from_cases()
    blocks["noise"] = {"total_mv": 0.3, "array_gain": 0.9}
    assert model.model_parameters(blocks)["noise_sigma"] == pytest.approx(0.27e-3)


def test_parameter_file_round_trip(tmp_path):
    parameters = model.model_parameters(blocks_from_cases())
    path = tmp_path / "rdc_model.params"
    model.write_parameters(path, parameters)
    lines = path.read_text().splitlines()
    assert [line.split()[0] for line in lines] == list(model.PARAMETER_NAMES)
    assert lines[-1] == "seed 1"
    for line in lines[:-1]:
        name, value = line.split()
        assert float(value) == pytest.approx(parameters[name], rel=1e-8, abs=1e-15)


def test_parameter_file_refuses_gaps_and_strays(tmp_path):
    parameters = model.model_parameters(blocks_from_cases())
    missing = dict(parameters)
    del missing["h_x"]
    with pytest.raises(ModelError, match="h_x"):
        model.write_parameters(tmp_path / "a.params", missing)
    with pytest.raises(ModelError, match="gain"):
        model.write_parameters(tmp_path / "b.params", dict(parameters, gain=1.0))
    with pytest.raises(ModelError, match="finite"):
        model.write_parameters(tmp_path / "c.params", dict(parameters, h_a=float("nan")))
    with pytest.raises(ModelError, match="seed"):
        model.write_parameters(tmp_path / "d.params", dict(parameters, seed=1.5))


# ------------------------------------------------------------------------------
# Model output
# ------------------------------------------------------------------------------

RESISTANCES = [200e3, 436e3, 440e3, 700e3]


def test_model_codes_are_read():
    assert model.read_model_codes(CASES / "model_codes.out", RESISTANCES) == [117, 255, 257, 410]


@pytest.mark.parametrize("change", [
    lambda line: line.replace("257", "2x7"),
    lambda line: None if line.startswith("rdc_model end") else line,
    lambda line: None if line.startswith("rdc_model code 2") else line,
    lambda line: line.replace("end 4", "end 5"),
    lambda line: line.replace("4.400000000e+05", "4.500000000e+05"),
    lambda line: "VVP ERROR: operand width mismatch" if line.startswith("rdc_model code 0") else line,
])
def test_garbled_model_output_fails(tmp_path, change):
    path = rewrite(tmp_path, "model_codes.out", change)
    with pytest.raises(ModelError):
        model.read_model_codes(path, RESISTANCES)


def test_model_output_for_fewer_resistances_fails():
    with pytest.raises(ModelError):
        model.read_model_codes(CASES / "model_codes.out", RESISTANCES[:3])


# ------------------------------------------------------------------------------
# Transfer
# ------------------------------------------------------------------------------

def staircase(first_code, last_code, moved):
    """Codes of a ramp on a converter whose step from k to k + 1 lies at k + 1,
    except those in moved, {k: shift in LSB}."""
    levels = {k: k + 1 + moved.get(k, 0.0) for k in range(first_code - 1, last_code + 1)}
    codes = []
    for index in range((last_code - first_code) * STEPS):
        level = first_code + (index + 0.5) / STEPS
        codes.append(first_code - 1 + sum(1 for k in levels if levels[k] <= level))
    return codes


def fold_transfer(first_code, last_code, msb_shift, fold_step):
    """Codes of a ramp on a folded converter whose MSB flips msb_shift LSB
    late and whose upper half steps fold_step LSB late."""
    codes = []
    for index in range((last_code - first_code) * STEPS):
        level = first_code + (index + 0.5) / STEPS
        if level < 256 + msb_shift:
            codes.append(min(math.floor(level), 255))
        else:
            codes.append(256 + max(0, math.floor(level - 256 - fold_step)))
    return codes


def test_ideal_ramp_has_no_dnl():
    dnl, levels, missing = model.transfer(staircase(192, 320, {}), 192, STEPS)
    assert max(abs(value) for value in dnl.values()) < 1e-9
    assert missing == 0
    assert min(dnl) == 193 and max(dnl) == 318
    assert fold_transfer(192, 320, 0.0, 0.0) == staircase(192, 320, {})


@pytest.mark.parametrize("msb_shift, fold_step, dnl_255, dnl_256", [
    (0.375, 0.0, 0.375, -0.375),
    (-0.375, 0.0, -0.375, 0.375),
    (0.0, -0.375, 0.0, -0.375),
    (0.0, 0.375, 0.0, 0.375),
])
def test_fold_dnl_of_a_known_step(msb_shift, fold_step, dnl_255, dnl_256):
    dnl, _, missing = model.transfer(fold_transfer(192, 320, msb_shift, fold_step), 192, STEPS)
    assert dnl[255] == pytest.approx(dnl_255, abs=0.01)
    assert dnl[256] == pytest.approx(dnl_256, abs=0.01)
    assert model.fold_dnl(dnl) == pytest.approx(min(dnl_255, dnl_256), abs=0.01)
    assert missing == 0


def test_dnl_is_in_mean_code_widths():
    # a ramp whose codes are 1.25 LSB wide reads no DNL
    codes = staircase(192, 320, {k: 0.25 * (k - 191) for k in range(191, 321)})
    dnl, _, _ = model.transfer(codes[: len(codes) * 3 // 4], 192, STEPS)
    assert max(abs(value) for value in dnl.values()) < 0.05


def test_fold_step_past_a_code_leaves_it_missing():
    codes = fold_transfer(192, 320, 0.0, -1.25)
    assert 256 not in codes
    dnl, _, missing = model.transfer(codes, 192, STEPS)
    assert missing == 1
    assert dnl[256] == pytest.approx(-1.0)
    assert model.fold_dnl(dnl) == pytest.approx(-1.0)


def test_ramp_short_of_the_fold_fails():
    dnl, _, _ = model.transfer(staircase(192, 240, {}), 192, STEPS)
    with pytest.raises(ModelError, match="255"):
        model.fold_dnl(dnl)


def test_integral_nonlinearity_sign_and_size():
    # the steps from 300 on lie half an LSB late, up to the last one
    moved = {k: 0.5 for k in range(300, 318)}
    _, levels, _ = model.transfer(staircase(192, 320, moved), 192, STEPS)
    inl = model.integral_nonlinearity(levels)
    assert max(inl) == pytest.approx(0.5, abs=0.02)
    assert min(inl) > -0.02


def test_ramp_points_sit_between_transitions():
    points = model.ramp(192, 194, STEPS, 1000.0)
    assert len(points) == 2 * STEPS
    assert points[0] == pytest.approx(1000.0 * (192 + 0.5 / STEPS))
    assert points[-1] == pytest.approx(1000.0 * (194 - 0.5 / STEPS))


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("model_codes, transistor_codes, expected", [
    ([117, 146, 176], [117, 148, 175], 2),
    ([117, 148, 175], [117, 146, 176], 2),
    ([118, 146, 176], [117, 146, 176], 1),
    ([117, 146, 176], [118, 146, 176], 1),
    ([117, 146, 176], [117, 146, 176], 0),
])
def test_largest_difference_in_both_orders(model_codes, transistor_codes, expected):
    assert model.largest_difference(model_codes, transistor_codes) == expected
    assert model.largest_difference(model_codes[::-1], transistor_codes[::-1]) == expected


def test_agreement_needs_equal_lists():
    with pytest.raises(ModelError):
        model.largest_difference([117, 146], [117])
    with pytest.raises(ModelError):
        model.largest_difference([], [])


# ------------------------------------------------------------------------------
# Linearity record
# ------------------------------------------------------------------------------

def test_linearity_table_takes_the_worst_sample(tmp_path):
    for sample, (dnl, inl, fold) in enumerate([(-0.2, 0.3, -0.1), (0.25, -0.4, -0.15)], 1):
        folder = tmp_path / "tt" / "spec" / "fold" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "figures.txt").write_text(
            f"dnl_fold_lsb = {fold}\nmissing_codes = 0\n"
            f"dnl_worst_lsb = {dnl}\ninl_worst_lsb = {inl}\n")
    table = model.linearity_table([tmp_path / "tt"])
    assert "| tt | 2 | 0.250 | -0.400 | -0.150 | 0 |" in table
    assert "make model-linearity" in table


def test_linearity_table_refuses_a_fold_only_run(tmp_path):
    folder = tmp_path / "tt" / "spec" / "fold" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "figures.txt").write_text("dnl_fold_lsb = -0.1\nmissing_codes = 0\n")
    with pytest.raises(ModelError, match="full-ramp"):
        model.linearity_table([tmp_path / "tt"])
    with pytest.raises(ModelError, match="no fold runs"):
        model.linearity_table([tmp_path / "ss_cold"])
