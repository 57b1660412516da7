# ==============================================================================
# test_records.py : sweep and supply figures from ngspice logs
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

from rdc import supply, sweep
from rdc.records import RecordError, read_records

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# Ideal converter
# ------------------------------------------------------------------------------

def test_ideal_sweep_figures():
    values, entries = sweep.figures(read_records(CASES / "ideal_sweep.log"))
    assert [entry["code"] for entry in entries] == [
        117, 146, 176, 205, 234, 264, 293, 322, 352, 381, 411]
    assert values["code_error_lsb"] <= 0.5
    assert values["systematic_lsb"] == pytest.approx(0.0, abs=1e-5)
    assert values["fit_error_lsb"] == pytest.approx(0.81, abs=0.2)
    assert values["cycles"] == pytest.approx(20.0)
    assert values["idda_ua"] == pytest.approx(14.2)
    assert values["repeat_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert values["strobe_residual_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert values["ref_error_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert values["fold_gap_lsb"] == pytest.approx(0.0, abs=1e-4)
    assert values["op_track_mv"] == pytest.approx(2e-4)
    assert values["undecided_trials"] == 0
    assert values["duty_change_lsb"] == 0
    assert values["t_d_min_ns"] == pytest.approx(166.0)
    assert values["t_d_max_ns"] == pytest.approx(166.0)


def test_sweep_main_fails_without_log(capsys):
    folder = CASES / "sweep_run"
    assert sweep.main([str(folder)]) == 1
    assert "sweep_run" in capsys.readouterr().err


def test_fit_error_sees_a_bent_code(tmp_path):
    # 450 kOhm reads two codes high: 266 in place of 264, whose bit-1 trial
    # (266) now lies two LSB nearer the input and whose bit-0 trial (267)
    # keeps its distance
    lsb = 0.436 / 256
    changed = []
    for line in (CASES / "ideal_sweep.log").read_text().splitlines():
        words = line.split()
        if words == ["rdc", "code", "6", "1", "264"]:
            line = "rdc code 6 1 266"
        elif words[:5] == ["rdc", "residue", "6", "1", "12"]:
            value = float(words[5]) + 2 * 0.86 * lsb
            line = f"rdc residue 6 1 12 {value:.9e} {value:.9e} {value:.9e}"
        changed.append(line)
    log = tmp_path / "run.log"
    log.write_text("\n".join(changed) + "\n")
    values, _ = sweep.figures(read_records(log))
    assert values["fit_error_lsb"] > 1.9
    assert values["code_error_lsb"] == pytest.approx(266.5 - 264.2202, abs=1e-3)
    assert values["systematic_lsb"] == pytest.approx(2.0, abs=0.05)


def test_inconsistent_residues_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASES / "ideal_sweep.log").read_text()
                   .replace("rdc code 6 1 264", "rdc code 6 1 266"))
    with pytest.raises(ValueError, match="gain"):
        sweep.figures(read_records(log))


def test_fold_gap_sign(tmp_path):
    # The point above the fold reading 0.4 LSB low is a step that narrows code 256
    shift = 0.4 * 0.86 * 0.436 / 256
    changed = []
    for line in (CASES / "ideal_sweep.log").read_text().splitlines():
        words = line.split()
        if words[:4] == ["rdc", "residue", "13", "1"] and words[4] in ("12", "13"):
            value = float(words[5]) - shift
            line = f"rdc residue 13 1 {words[4]} {value:.9e} {value:.9e} {value:.9e}"
        changed.append(line)
    log = tmp_path / "run.log"
    log.write_text("\n".join(changed) + "\n")
    values, _ = sweep.figures(read_records(log))
    assert values["fold_gap_lsb"] == pytest.approx(-0.4, abs=1e-4)


def _with_reference(run, state, volts):
    changed = []
    for line in (CASES / "ideal_sweep.log").read_text().splitlines():
        words = line.split()
        if words[:5] == ["rdc", "reference", str(run), "1", str(state)]:
            line = f"rdc reference {run} 1 {state} {volts:.9e}"
        changed.append(line)
    return "\n".join(changed) + "\n"


def test_reference_error_both_signs(tmp_path):
    # REF 0.5 LSB low at the bit-7 strobe of one run and 0.2 LSB high in another
    lsb = 0.436 / 256
    log = tmp_path / "run.log"
    text = _with_reference(4, 6, 0.436 - 0.5 * lsb)
    log.write_text(text)
    assert sweep.figures(read_records(log))[0]["ref_error_lsb"] == pytest.approx(0.5, abs=1e-6)
    log.write_text(text.replace("rdc reference 9 1 8 0.436",
                                f"rdc reference 9 1 8 {0.436 + 0.2 * lsb:.9e}"))
    assert sweep.figures(read_records(log))[0]["ref_error_lsb"] == pytest.approx(0.5, abs=1e-6)
    log.write_text(_with_reference(9, 8, 0.436 + 1.2 * lsb))
    assert sweep.figures(read_records(log))[0]["ref_error_lsb"] == pytest.approx(1.2, abs=1e-6)


def test_late_clk_sar_fails(tmp_path):
    # A CLK_SAR edge 0.75 us after CLK rises is later than CLK's shortest high time
    log = tmp_path / "run.log"
    log.write_text((CASES / "ideal_sweep.log").read_text()
                   .replace("rdc trial 3 1 7 1.66e-07 1", "rdc trial 3 1 7 7.5e-07 1"))
    with pytest.raises(RecordError, match="run.log:.*CLK_SAR"):
        read_records(log)


def test_run_without_duty_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASES / "ideal_sweep.log").read_text().replace(" duty 0.5", "", 1))
    with pytest.raises(RecordError, match="lacks 'duty'"):
        read_records(log)


def test_undecided_trials_counted(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASES / "ideal_sweep.log").read_text()
                   .replace("rdc trial 3 1 7 1.66e-07 1", "rdc trial 3 1 7 1.66e-07 0")
                   .replace("rdc trial 11 2 13 1.66e-07 1", "rdc trial 11 2 13 1.66e-07 0"))
    assert sweep.figures(read_records(log))[0]["undecided_trials"] == 2


def test_missing_trial_fails(tmp_path):
    log = tmp_path / "run.log"
    lines = [line for line in (CASES / "ideal_sweep.log").read_text().splitlines()
             if not line.startswith("rdc trial 14 1 9 ")]
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="trials of states 5 to 13"):
        sweep.figures(read_records(log))


def test_duty_change_against_half(tmp_path):
    # The 65 % run reads the records of an input two codes above the 50 % run
    ideal = importlib.util.spec_from_file_location("make_sweep_log", CASES / "make_sweep_log.py")
    maker = importlib.util.module_from_spec(ideal)
    ideal.loader.exec_module(maker)
    code, residues = maker.conversion(450e3 * 266.5 / 264.2202)
    changed = []
    for line in (CASES / "ideal_sweep.log").read_text().splitlines():
        words = line.split()
        if words[:3] == ["rdc", "code", "15"]:
            line = f"rdc code 15 1 {code}"
        elif words[:3] == ["rdc", "residue", "15"]:
            value = residues[int(words[4])]
            line = f"rdc residue 15 1 {words[4]} {value:.6e} {value:.6e} {value:.6e}"
        changed.append(line)
    log = tmp_path / "run.log"
    log.write_text("\n".join(changed) + "\n")
    assert code == 266
    assert sweep.figures(read_records(log))[0]["duty_change_lsb"] == 2


def test_duty_run_at_other_resistance_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASES / "ideal_sweep.log").read_text()
                   .replace("rdc run 14 rsen 450000", "rdc run 14 rsen 400000"))
    with pytest.raises(RecordError, match="run 14"):
        sweep.figures(read_records(log))


def test_strobe_residual_from_the_approach(tmp_path):
    # Bit-7 residue of run 4 0.6 LSB, then 0.2 LSB, short of its strobe value:
    # steps of 0.4 and 0.2 LSB, a ratio of one half, leave the last step to settle
    lsb = 0.436 / 256
    changed = []
    for line in (CASES / "ideal_sweep.log").read_text().splitlines():
        words = line.split()
        if words[:5] == ["rdc", "residue", "4", "1", "6"]:
            strobe = float(words[7])
            line = (f"rdc residue 4 1 6 {strobe - 0.6 * 0.86 * lsb:.9e} "
                    f"{strobe - 0.2 * 0.86 * lsb:.9e} {strobe:.9e}")
        changed.append(line)
    log = tmp_path / "run.log"
    log.write_text("\n".join(changed) + "\n")
    values, _ = sweep.figures(read_records(log))
    assert values["strobe_residual_lsb"] == pytest.approx(0.2 * 0.86, abs=1e-6)


def test_missing_reference_fails(tmp_path):
    log = tmp_path / "run.log"
    lines = [line for line in (CASES / "ideal_sweep.log").read_text().splitlines()
             if not line.startswith("rdc reference 11 2 9 ")]
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="REF of states 5 to 13"):
        sweep.figures(read_records(log))


# ------------------------------------------------------------------------------
# Logs that must fail
# ------------------------------------------------------------------------------

def test_missing_log_names_the_file(tmp_path):
    path = tmp_path / "run.log"
    with pytest.raises(RecordError, match="run.log"):
        read_records(path)


def test_truncated_log_fails():
    with pytest.raises(RecordError, match="truncated_sweep.log"):
        read_records(CASES / "truncated_sweep.log")


def test_garbled_log_fails():
    with pytest.raises(RecordError, match="garbled_sweep.log:.*1x6"):
        read_records(CASES / "garbled_sweep.log")


def test_log_without_conversions_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ngspice crashed\nrdc end\n")
    with pytest.raises(RecordError, match="missing"):
        sweep.figures(read_records(log))


def test_unknown_record_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("rdc codes 1 1 117\nrdc end\n")
    with pytest.raises(RecordError, match="run.log:1"):
        read_records(log)


# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------

def test_supply_change():
    values = supply.figures(read_records(CASES / "supply.log"))
    assert values["code_change_lsb"] == 1
    assert values["shift_lsb"] == pytest.approx(264.75 - 263.25, abs=1e-3)


def test_supply_needs_both_ends(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASES / "supply.log").read_text().replace("rdc supply 1.98", "rdc supply 1.8"))
    with pytest.raises(RecordError, match="1.98"):
        supply.figures(read_records(log))
