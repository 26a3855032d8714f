"""Result tables of the datasheet from one sign-off run.

python3 -m panbrix.datasheet build/signoff/panbrix/spec "CI run of commit X" > doc/datasheet_results.rst
"""

import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")

SOURCES = {
    "model": "model, parameters from that corner's block simulations on the extracted blocks",
    "trim": "model, parameters from that corner's block simulations on the extracted blocks",
    "logic": "RTL in Icarus",
    "flow": "routed layout of the logic, static timing",
    "noise": ".noise estimate, extracted blocks",
}
TRANSISTORS = "transistors, extracted blocks"
GAIN_OHM = 3.0
IDEAL_SLOPE = 1 / 40


class TableError(Exception):
    pass


def rows():
    """Every row of the configuration and its locked limits, in order."""
    table = []
    for path in ("signoff/panbrix.limits.toml", "signoff/panbrix.toml"):
        table += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    return table


def read_values(path):
    values = defaultdict(list)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} is not a values table")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError as error:
                raise TableError(f"{path}: {line['row']} at {line['where']} is not a number") from error
            values[line["row"]].append((line["where"], value))
    return values


def worst(entries, row):
    """The entry furthest on the failing side: the largest for a max row, the smallest for a min row."""
    if not entries:
        return None
    if "max" in row:
        return max(entries, key=lambda entry: entry[1])
    return min(entries, key=lambda entry: entry[1])


def corner_of(where):
    return where.split()[0]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}"


def source_of(row):
    bench = row["figure"].split(".")[0]
    return SOURCES.get(bench, TRANSISTORS)


def results_table(values):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - row", "     - limit", *[f"     - {corner}" for corner in CORNERS], "     - worst at", "     - source"]
    for row in rows():
        entries = values.get(row["name"], [])
        cells = []
        for corner in CORNERS:
            found = worst([entry for entry in entries if corner_of(entry[0]) == corner], row)
            cells.append(f"{found[1]:.4g}" if found else "")
        overall = worst(entries, row)
        stretch = " (stretch)" if row.get("stretch") else ""
        lines += [f"   * - {row['name']}{stretch}", f"     - {limit_text(row)}", *[f"     - {cell}" for cell in cells],
                  f"     - {overall[0] if overall else 'not run'}", f"     - {source_of(row)}"]
    return "\n".join(lines)


def bench_figures(spec_dir, bench):
    """Figures that a command bench printed, by run folder."""
    figures = {}
    for log in sorted(Path(spec_dir, bench).glob("*/command.log")):
        printed = {}
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                try:
                    printed[match.group(1)] = float(match.group(2))
                except ValueError as error:
                    raise TableError(f"{log}: {line!r} is not a number") from error
        figures[log.parent.name] = printed
    return figures


def figure_table(figures, names, formats):
    folders = [folder for folder in CORNERS if folder in figures] + sorted(set(figures) - set(CORNERS))
    if not folders:
        raise TableError("no run folders for a figure table")
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - figure", *[f"     - {folder}" for folder in folders]]
    for name, style in zip(names, formats):
        cells = []
        for folder in folders:
            if name not in figures[folder]:
                raise TableError(f"{folder} printed no {name}")
            cells.append(format(figures[folder][name], style))
        lines += [f"   * - {name}", *[f"     - {cell}" for cell in cells]]
    return "\n".join(lines)


MODEL_FIGURES = ["sndr_db", "sndr_bridge_db", "sndr_review_db", "sndr_ripple_db", "gain", "range_deviation",
                 "model_density", "model_density_ripple", "transistor_density", "agreement", "param_residual_ohm",
                 "param_gm1", "param_a1_dc", "param_v1_max", "param_vos1", "param_vn1_white", "param_vn1_corner_hz",
                 "param_c1", "param_gm2", "param_c2", "param_rz2", "param_v2_max", "param_vos_cmp", "param_t_cmp",
                 "param_t_dac", "param_idac_1", "param_idac_0", "param_r_dac", "param_r_trim"]
TRIM_FIGURES = ["offset_before_trim_ohm_m12", "offset_before_trim_ohm_m7p5", "offset_before_trim_ohm_p0",
                "offset_before_trim_ohm_p7p5", "offset_before_trim_ohm_p12", "code_m12", "code_m7p5", "code_p0",
                "code_p7p5", "code_p12", "residual_ohm", "residual_duty_low_ohm", "residual_duty_high_ohm", "residual_at_duty_limit_ohm", "offset_unchopped_ohm",
                "trim_step_ohm"]


def post_density(folder):
    """The ones-density that the density bench's measurement printed in one run folder."""
    try:
        text = (Path(folder) / "post.log").read_text(errors="replace")
    except OSError as error:
        raise TableError(f"no density run in {folder}") from error
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == "density":
            try:
                return float(match.group(2))
            except ValueError as error:
                raise TableError(f"{folder}: {line!r} is not a number") from error
    raise TableError(f"{folder} printed no density")


def transistor_gain(low_density, high_density, offset=GAIN_OHM):
    """Density per Ohm through the runs at -offset and +offset, over the ideal 1/40 per Ohm."""
    return (high_density - low_density) / (2 * offset) / IDEAL_SLOPE


def gain_table(spec_dir, model_figures):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - corner", "     - gain, model",
             "     - gain, transistors", "     - full scale at gain G"]
    for corner in CORNERS:
        runs = Path(spec_dir, "density")
        low = post_density(runs / f"{corner}_dr_-{GAIN_OHM:g}")
        high = post_density(runs / f"{corner}_dr_{GAIN_OHM:g}")
        if corner not in model_figures or "gain" not in model_figures[corner]:
            raise TableError(f"the model bench printed no gain at {corner}")
        model_gain = model_figures[corner]["gain"]
        lines += [f"   * - {corner}", f"     - {model_gain:.3f}", f"     - {transistor_gain(low, high):.2f}",
                  f"     - +/-{min(20.0, 20.0 / model_gain):.1f} Ohm"]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    spec_dir, run = Path(argv[1]), argv[2]
    try:
        values = read_values(spec_dir / "values.csv")
        model_figures = bench_figures(spec_dir, "model")
        model = figure_table(model_figures, MODEL_FIGURES, [".4g"] * len(MODEL_FIGURES))
        gains = gain_table(spec_dir, model_figures)
        trim = figure_table(bench_figures(spec_dir, "trim"), TRIM_FIGURES, [".4g"] * len(TRIM_FIGURES))
    except (OSError, TableError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    print(f".. Generated by panbrix/datasheet.py from the {run}. Do not edit.\n")
    print(f"Every row at each corner\n------------------------\n\nFrom the {run}. Each cell is the worst "
          "figure at that corner, over the bridge inputs and mismatch samples that the row runs.\n")
    print(results_table(values))
    print(f"\nModel figures and parameters\n----------------------------\n\nFrom the {run}, bench ``model``. "
          "The parameters are in SI units, and vos1 includes the bench's 2 mV.\n")
    print(model)
    print(f"\nGain at each corner\n-------------------\n\nFrom the {run}. The model's gain is the bench's "
          "``gain``, through its densities at -3 and +3 Ohm over 8192 clocks each. The transistors' gain comes "
          "from the density runs at -3 and +3 Ohm, whose 256 clocks resolve it to about 0.05.\n")
    print(gains)
    print(f"\nTrim figures\n------------\n\nFrom the {run}, bench ``trim``, on the model.\n")
    print(trim)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
