# ==============================================================================
# test_linearity.py : endpoint fit, code error, DNL and missing codes
# ==============================================================================

import pytest

from rdc.linearity import (code_errors, dnl_from_transitions, endpoint_residuals,
                           ideal_code, missing_codes, settling_error,
                           unquantized_code, worst)


# ------------------------------------------------------------------------------
# Endpoint fit
# ------------------------------------------------------------------------------

def test_ramp_with_known_bow():
    # A parabola of 0.8 LSB peak over a ramp of gain 0.5 and offset 10
    inputs = [float(k) for k in range(11)]
    bow = [0.8 * 4 * (k / 10) * (1 - k / 10) for k in range(11)]
    codes = [10 + 0.5 * k + b for k, b in zip(range(11), bow)]
    residuals = endpoint_residuals(inputs, codes)
    assert residuals == pytest.approx(bow, abs=1e-12)
    assert worst(residuals) == pytest.approx(0.8)


def test_fit_removes_gain_and_offset_only():
    inputs = [200e3 + 50e3 * k for k in range(11)]
    codes = [3.0 + 2.0 * ideal_code(r, 109e3) for r in inputs]
    assert max(abs(value) for value in endpoint_residuals(inputs, codes)) < 1e-9


def test_fit_order_of_inputs_does_not_matter():
    inputs = [0.0, 1.0, 2.0, 3.0]
    codes = [0.0, 1.3, 2.0, 3.0]
    forward = endpoint_residuals(inputs, codes)
    backward = endpoint_residuals(inputs[::-1], codes[::-1])
    assert forward == pytest.approx(backward[::-1])
    assert forward[1] == pytest.approx(0.3)


def test_fit_needs_points():
    with pytest.raises(ValueError):
        endpoint_residuals([1.0, 2.0], [1.0, 2.0])
    with pytest.raises(ValueError):
        endpoint_residuals([1.0, 1.0, 1.0], [1.0, 2.0, 3.0])


# ------------------------------------------------------------------------------
# Worst value
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [
    ([0.2, -0.7], -0.7),
    ([-0.7, 0.2], -0.7),
    ([0.7, -0.2], 0.7),
    ([-0.2, 0.7], 0.7),
])
def test_worst_keeps_sign_in_both_orders(values, expected):
    assert worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst([])


# ------------------------------------------------------------------------------
# Code error and unquantized code
# ------------------------------------------------------------------------------

def test_ideal_code_at_four_references_is_256():
    assert ideal_code(436e3, 109e3) == pytest.approx(256.0)
    assert ideal_code(700e3, 109e3) == pytest.approx(411.0092, abs=1e-4)


def test_code_error_sign_and_scale():
    # 545 kOhm is exactly code 320.0, so code 320 has its centre 0.5 above
    errors = code_errors([545e3, 545e3], [320, 318], 109e3)
    assert errors == pytest.approx([0.5, -1.5])


def test_unquantized_code_adds_residue_in_lsb():
    vref = 0.4096
    lsb = vref / 256
    gain = 0.8
    # Input 101.25: trials 102 (bit 1) and 101 (bit 0)
    assert unquantized_code(101, gain * (101.25 - 102) * lsb, gain * 0.25 * lsb,
                            vref) == pytest.approx(101.25)
    # Input 100.25: trials 102 and 101, code 100
    assert unquantized_code(100, gain * (100.25 - 102) * lsb, gain * (100.25 - 101) * lsb,
                            vref) == pytest.approx(100.25)
    # Input 103.9: trials 102 and 103, code 103
    assert unquantized_code(103, gain * 1.9 * lsb, gain * 0.9 * lsb,
                            vref) == pytest.approx(103.9)


def test_unquantized_code_rejects_a_broken_gain():
    lsb = 0.4096 / 256
    with pytest.raises(ValueError):
        unquantized_code(101, 0.25 * lsb, 0.25 * lsb, 0.4096)
    with pytest.raises(ValueError):
        unquantized_code(101, -0.75 * lsb, 0.25 * lsb, -0.4096)


# ------------------------------------------------------------------------------
# DNL at the fold
# ------------------------------------------------------------------------------

def test_fold_step_with_known_dnl():
    # Transitions every LSB, with code 256 narrowed by 0.35 LSB
    transitions = [k + 1.0 for k in range(250, 256)] + [k + 1.0 - 0.35 for k in range(256, 262)]
    dnl = dnl_from_transitions(transitions)
    assert dnl[5] == pytest.approx(-0.35)
    assert all(abs(value) < 1e-12 for index, value in enumerate(dnl) if index != 5)
    assert missing_codes(dnl) == 0


def test_missing_code_at_the_fold():
    transitions = [254.0, 255.0, 256.0, 255.9, 257.9]
    dnl = dnl_from_transitions(transitions)
    assert dnl[2] == pytest.approx(-1.1)
    assert missing_codes(dnl) == 1


def test_dnl_needs_transitions():
    with pytest.raises(ValueError):
        dnl_from_transitions([1.0, 2.0])


# ------------------------------------------------------------------------------
# Settling at the strobe
# ------------------------------------------------------------------------------

def test_settling_error_geometric():
    # Steps of 4 mV then 1 mV: a quarter each time, 1 mV / 3 still to come,
    # which is less than the last step, so the last step is taken
    assert settling_error(0.010, 0.014, 0.015) == pytest.approx(0.001)
    # Steps of 2 mV then 1.8 mV: a ratio of 0.9 leaves nine times the last step
    assert settling_error(0.0, 0.002, 0.0038) == pytest.approx(0.0018 * 9)


def test_settling_error_sign_and_order():
    # Falling settling reads the same as rising; a residue that turns round
    # is taken as its last step
    assert settling_error(-0.010, -0.014, -0.015) == pytest.approx(0.001)
    assert settling_error(0.0, 0.002, 0.0015) == pytest.approx(0.0005)
    # A residue whose steps grow is not settling, so it takes the capped ratio
    assert settling_error(0.0, 0.0005, 0.002) == pytest.approx(0.0015 * 19)


def test_settling_error_drift_is_capped():
    # A linear drift (ratio 1) is held at a ratio of 0.95, 19 times the step
    assert settling_error(0.0, 0.001, 0.002) == pytest.approx(0.019)
