# ==============================================================================
# linearity.py : endpoint fit, code error, DNL and missing codes
# ==============================================================================

def endpoint_residuals(inputs, codes):
    """Residuals of codes against the straight line through the first and last point."""
    if len(inputs) != len(codes) or len(inputs) < 3:
        raise ValueError("endpoint fit needs at least three points of equal count")
    order = sorted(range(len(inputs)), key=lambda index: inputs[index])
    first, last = order[0], order[-1]
    span = inputs[last] - inputs[first]
    if span == 0:
        raise ValueError("endpoint fit needs two distinct inputs")
    slope = (codes[last] - codes[first]) / span
    return [codes[index] - (codes[first] + slope * (inputs[index] - inputs[first]))
            for index in range(len(inputs))]


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def ideal_code(rsen, rref):
    """Code of a perfect converter before rounding: 256 R_SEN / (4 R_REF)."""
    return 256.0 * rsen / (4.0 * rref)


def code_errors(rsens, codes, rref):
    """Each code's centre against the ideal transfer, in LSB."""
    return [code + 0.5 - ideal_code(rsen, rref) for rsen, code in zip(rsens, codes)]


def unquantized_code(code, residue_bit1, residue_bit0, vref):
    """Code extended by the residue left after the bit-0 decision.

    code is the 8-bit result of the array. The residue A - X of a trial is
    g (V - D LSB), where D is the trial level and g < 1 is the array's
    attenuation by the parasitic capacitance of X. The bit-1 and bit-0
    trials differ by one LSB, so their two residues give g, and the bit-0
    residue then places the input inside the code.
    """
    lsb = vref / 256.0
    trial_bit1 = (code & ~3) | 2
    trial_bit0 = (code & ~1) | 1
    gain = (residue_bit1 - residue_bit0) / ((trial_bit0 - trial_bit1) * lsb)
    if not 0.5 < gain < 1.5:
        raise ValueError(f"array gain {gain:.3f} from the last two residues is implausible")
    return trial_bit0 + residue_bit0 / (gain * lsb)


def settling_error(early, middle, strobe):
    """What a residue still has to settle at the strobe, in volts.

    early, middle and strobe are the residue 400 ns, 200 ns and 0 ns before
    the strobe. A settling that slows geometrically (ratio r of the two
    steps, held below 0.95) has r / (1 - r) times the last step left; a
    faster one, or one that turns round, is taken as the last step itself.
    """
    last = strobe - middle
    first = middle - early
    ratio = 0.0
    if first != 0 and last * first > 0:
        ratio = min(last / first, 0.95)
    return abs(last) * max(1.0, ratio / (1.0 - ratio))


def dnl_from_transitions(transitions):
    """DNL of each code between consecutive transition levels, in LSB.

    transitions[k] is the input (in LSB) at which the output steps from code
    k to k + 1. A code with zero or negative width is missing and has a DNL
    of -1 or below.
    """
    if len(transitions) < 3:
        raise ValueError("DNL needs at least three transitions")
    return [transitions[k + 1] - transitions[k] - 1.0 for k in range(len(transitions) - 1)]


def missing_codes(dnl):
    """Count of codes whose width is zero or less."""
    return sum(1 for value in dnl if value <= -1.0)
