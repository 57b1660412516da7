# ==============================================================================
# plots.py : datasheet plots from a sign-off run's output
# ==============================================================================

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from rdc.linearity import endpoint_residuals  # noqa: E402
from rdc.records import RecordError, read_records  # noqa: E402
from rdc.sweep import figures  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
DNL_LIMIT = -0.9
FIGURE = re.compile(r"^dnl_fold_lsb\s*=\s*(\S+)\s*$")


def sweep(spec, corner):
    """(R_SEN, code, unquantized code) of the 11 sweep points at one corner."""
    _, entries = figures(read_records(Path(spec) / "sweep" / corner / "run.log"))
    return [(entry["rsen"], entry["code"], entry["unquantized"]) for entry in entries]


def fold_dnl(spec):
    """DNL at the fold of each mismatch sample of the fold bench, by sample."""
    values = {}
    for log in sorted(Path(spec, "fold").glob("tt_sample_*/command.log")):
        sample = int(log.parent.name.rsplit("_", 1)[1])
        found = [FIGURE.match(line) for line in log.read_text(errors="replace").splitlines()]
        found = [float(match.group(1)) for match in found if match]
        if len(found) != 1:
            raise RecordError(f"{log}: {len(found)} dnl_fold_lsb lines, not one")
        values[sample] = found[0]
    if not values:
        raise RecordError(f"{spec}/fold holds no sample of the fold bench")
    return values


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plot_transfer(points, path):
    rsens = [point[0] / 1e3 for point in points]
    codes = [point[1] for point in points]
    slope = (codes[-1] - codes[0]) / (rsens[-1] - rsens[0])
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    axes.plot(rsens, codes, "o", label="code, extracted core")
    axes.plot([rsens[0], rsens[-1]], [codes[0], codes[-1]], "-", linewidth=0.8,
              label=f"endpoint line, {slope:.4f} codes/kOhm")
    axes.set_xlabel("R_SEN (kOhm)")
    axes.set_ylabel("CODE")
    axes.set_title("Transfer at tt")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def plot_errors(corners, path):
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    for corner, points in corners.items():
        rsens = [point[0] for point in points]
        residuals = endpoint_residuals(rsens, [point[1] for point in points])
        axes.plot([r / 1e3 for r in rsens], residuals, "o-", linewidth=0.8, label=corner)
    axes.axhline(1.0, color="grey", linewidth=0.8, linestyle="--")
    axes.axhline(-1.0, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("R_SEN (kOhm)")
    axes.set_ylabel("error after endpoint fit (LSB)")
    axes.set_title("Code error at each corner, extracted core")
    axes.set_ylim(-1.2, 1.4)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper center", ncol=3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def plot_fold(values, path):
    samples = sorted(values)
    figure, axes = plt.subplots(figsize=(5.5, 3.0))
    axes.plot(samples, [values[sample] for sample in samples], "o")
    axes.axhline(DNL_LIMIT, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("DNL at the fold (LSB)")
    axes.set_title("DNL of codes 255 and 256, model, tt")
    axes.set_ylim(-1.0, 0.5)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m rdc.plots SPEC_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    spec, out = Path(argv[0]), Path(argv[1])
    try:
        corners = {corner: sweep(spec, corner) for corner in CORNERS}
        dnl = fold_dnl(spec)
    except (RecordError, ValueError, OSError) as error:
        print(f"rdc.plots: {error}", file=sys.stderr)
        return 1
    plot_transfer(corners["tt"], out / "transfer.png")
    plot_errors(corners, out / "code_error.png")
    plot_fold(dnl, out / "fold_dnl.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
