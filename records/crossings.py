# ==============================================================================
# crossings.py : corner crossing runs into doc/crossings.rst
# ==============================================================================

import re
import sys
import tomllib
from pathlib import Path

FIGURES = re.compile(r"^(\w+) (\w+)(?: [^:]*)?: (\w+=.*)$")
ROW     = re.compile(r"^row (\w+), (met|missed)\b[^:]*: (.*)$")


def read_log(path):
    """Figures of each bench and the status of each row in one sim log."""
    figures, rows = {}, {}
    if not path.exists():
        return figures, rows
    for line in path.read_text().splitlines():
        match = ROW.match(line)
        if match:
            rows[match.group(1)] = (match.group(2), match.group(3))
            continue
        match = FIGURES.match(line)
        if match:
            figures[match.group(1)] = match.group(3)
    return figures, rows


def corner_text(corner):
    passives = corner.get("res", "typical")
    text = f"{corner['process']}, {corner['vdd']} V, {corner['temp']} C, res and cap {passives}"
    if "cm" in corner.get("params", {}):
        text += f", common mode {corner['params']['cm']} V"
    return text


def table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        out.append("   * - " + cells[0])
        out.extend("     - " + cell for cell in cells[1:])
    return out


def main(config_path, runs, target, command):
    config = tomllib.loads(Path(config_path).read_text())
    corners = config["corner"]
    benches = [bench["name"] for bench in config["bench"]]
    bench_of_row = {spec["name"]: spec["figure"].split(".")[0] for spec in config["spec"]}

    doc = ["================", "Corner crossings", "================", ""]
    doc += [
        "The block benches of the converter are run once at the crossings of",
        "transistor corner, passive corner, supply and temperature that the",
        "specification's ranges allow, outside CI. Every figure is from the",
        "schematic at its nominal sample, and each row keeps the limit that",
        "it has in the sign-off configuration.",
        "",
        "The runs were made from the project's root by make crossings, which",
        "runs the command below once for each crossing.",
        "",
        "::",
        "",
        "    " + command,
        "",
        "1 Crossings",
        "===========",
        "",
        "The crossings are listed below.",
        "",
    ]
    doc += table(["Crossing", "Conditions"],
                 [[corner["name"], corner_text(corner)] for corner in corners])
    doc += ["", "2 Results", "=========", "",
            "The table below gives each bench's figures and rows at each crossing.",
            ""]

    lines, missed = [], []
    for corner in corners:
        figures, rows = read_log(Path(runs) / f"{corner['name']}.log")
        for bench in benches:
            printed = figures.get(bench, "not measured")
            verdicts = []
            for row, owner in bench_of_row.items():
                if owner != bench:
                    continue
                status, detail = rows.get(row, ("not measured", ""))
                verdicts.append(f"{row} {status}")
                if status != "met":
                    missed.append((corner["name"], row, status, detail))
            lines.append([corner["name"], bench, printed.replace("=", " = "),
                          ", ".join(verdicts) or "no row"])
    doc += table(["Crossing", "Bench", "Figures", "Rows"], lines)

    doc += ["", "3 Rows not met", "==============", ""]
    if missed:
        doc += ["The rows below are missed or were not measured at a crossing.", ""]
        doc += table(["Crossing", "Row", "Status", "Figure"],
                     [[name, row, status, detail or "none"]
                      for name, row, status, detail in missed])
    else:
        doc += ["Every row is met at every crossing."]
    Path(target).write_text("\n".join(doc) + "\n")
    return 1 if missed else 0


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: crossings.py CONFIG RUNS TARGET COMMAND")
    main(*sys.argv[1:])
