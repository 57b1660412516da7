# ==============================================================================
# make_sweep_log.py : records of an ideal converter for the sweep tests
# ==============================================================================
"""Writes ideal_sweep.log, the records that benches/sweep.sp would print for a
converter with exact gain, R_REF = 109 kOhm, V_REF = 0.436 V, an array
attenuated by its top-plate parasitic and 20 cycles a conversion, and from it
garbled_sweep.log (one code unreadable) and truncated_sweep.log (cut after
its first conversion). Run it from this folder to remake the files."""

import math

RREF = 109e3
VREF = 0.436
LSB  = VREF / 256
POINTS = [200e3 + 50e3 * k for k in range(11)]
FOLD = 4 * RREF
POINTS += [FOLD * (1 - 1.5 / 256), FOLD * (1 + 1.5 / 256), 450e3, 450e3]
DUTIES = [0.5] * 13 + [0.35, 0.65]
DELAY  = 1.66e-07


GAIN = 0.86


def conversion(rsen):
    """Code and the residue A - X of trial states 5 to 13 of a SAR whose
    array is attenuated by GAIN."""
    exact = 256 * rsen / (4 * RREF)
    code = math.floor(exact)
    remainder = exact - 256 * (code >> 8)
    residues = {5: GAIN * (exact - 256) * LSB}
    decided = 0
    for bit in range(7, -1, -1):
        trial = decided | (1 << bit)
        residues[13 - bit] = GAIN * (remainder - trial) * LSB
        if remainder >= trial:
            decided = trial
    assert decided == code & 0xFF
    return code, residues


def main():
    lines = ["Circuit: rdc resistor sweep (ideal records)"]
    for run, (rsen, duty) in enumerate(zip(POINTS, DUTIES), 1):
        conversions = 2 if run == 11 else 1
        sen = rsen * 1e-6
        lines.append(f"rdc run {run} rsen {rsen:.6g} conversions {conversions} duty {duty} "
                     f"vref {VREF} sen {sen:.6g} track_a 1e-07 track_x 2e-07")
        code, residues = conversion(rsen)
        for number in range(1, conversions + 1):
            lines.append(f"rdc code {run} {number} {code}")
            for state in range(5, 14):
                value = residues[state]
                lines.append(f"rdc residue {run} {number} {state} {value:.6e} {value:.6e} "
                             f"{value:.6e}")
                lines.append(f"rdc reference {run} {number} {state} {VREF}")
                lines.append(f"rdc trial {run} {number} {state} {DELAY} 1")
        lines.append(f"rdc done {run} 1 3.9e-05")
        if conversions == 2:
            lines.append(f"rdc done {run} 2 7.9e-05")
            lines.append(f"rdc current {run} 14.2")
    lines.append("rdc end")
    with open("ideal_sweep.log", "w") as log:
        log.write("\n".join(lines) + "\n")
    garbled = [line.replace("rdc code 3 1 176", "rdc code 3 1 1x6") for line in lines]
    with open("garbled_sweep.log", "w") as log:
        log.write("\n".join(garbled) + "\n")
    with open("truncated_sweep.log", "w") as log:
        log.write("\n".join(lines[:14]) + "\n")


if __name__ == "__main__":
    main()
