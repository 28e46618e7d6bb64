#!/usr/bin/env python3
"""Write the tables of results in the README and the datasheet from a sign-off run's values and
lane logs, and the datasheet's open items from signoff/pending."""
import argparse
import csv
import pathlib
import re
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
LANE_FIGURES = [("lane", "lane_errors", "errors"), ("lane", "lane_bits", "bits compared"),
                ("lane", "lane_simulated_bits", "bits simulated"), ("lane", "lane_lead_in_ns", "lead-in (ns)"),
                ("lane", "eye_height_mv", "eye height (mV)"), ("lane", "eye_width_ui", "eye width (UI)"),
                ("lane", "energy_pj_per_bit", "energy (pJ/bit)"), ("lane", "deemph_code", "de-emphasis code (model sweep)"),
                ("lane", "termination_code", "termination code (logic on the model)"),
                ("lane", "model_eye_height_mv", "model eye height (mV)"), ("lane", "model_eye_width_ui", "model eye width (UI)"),
                ("lane", "model_noise_free_width_ui", "model eye width with no random jitter or ripple (UI)"),
                ("lane", "model_lane_window_height_mv", "model on the lane's bits and window: eye height (mV)"),
                ("lane", "model_lane_window_width_ui", "model on the lane's bits and window: eye width (UI)"),
                ("lane", "stat_eye_width_ui", "model eye width at 1e-12, estimate (UI)"),
                ("lane", "model_bits", "bits run by the model at the chosen code"),
                ("lane", "lane_cpu_s_per_bit", "CPU s a simulated bit"),
                ("lane", "ripple_code", "ripple window: lowest code reaching 6 dB at the pad"),
                ("lane", "supply_ripple_mvpp", "ripple window: die supply ripple (mVpp)"),
                ("lane", "ripple_run_errors", "ripple window: errors in its 127 bits"),
                ("lane", "ripple_run_eye_height_mv", "ripple window: eye height (mV)"),
                ("lane", "ripple_run_eye_width_ui", "ripple window: eye width (UI)")]


def number(value):
    value = float(value)
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def source_of(figure, netlist):
    if figure.startswith("lane.model_"):
        return "model against transistors"
    if figure.startswith("lane.stat_"):
        return "model, estimate"
    if figure.startswith("logic."):
        return "logic on the model, Icarus"
    if figure.startswith("flow."):
        return "routed logic, OpenROAD flow at its slow and fast libraries"
    return "transistors" if netlist == "schematic" else netlist


def summary(rows, values, pending):
    """Worst figure of every row: name, about, worst, limit, corner, source."""
    table = []
    for row in rows:
        limit = f"at least {row['min']}" if "min" in row else f"at most {row['max']}"
        if row.get("stretch"):
            limit += " (stretch)"
        found = values.get(row["name"])
        if found:
            pick = min if "min" in row else max
            where, value, netlist = pick(found, key=lambda item: item[1])
            ties = [item[0] for item in found if item[1] == value]
            if len(ties) > 1:
                where = "every corner" if len(ties) == len(found) else ", ".join(ties)
            table.append([row["name"], row["about"], f"{number(value)} {row['unit']}", limit, where,
                          source_of(row["figure"], netlist)])
        elif f"mite:spec:{row['name']}" in pending:
            table.append([row["name"], row["about"], "not built", limit, "", ""])
        else:
            table.append([row["name"], row["about"], "no value in this run", limit, "", ""])
    return table


def lane_table(spec):
    logs = {corner: (spec / "lane" / corner / "command.log").read_text() for corner in CORNERS}
    table = []
    for bench, name, label in LANE_FIGURES:
        cells = []
        for corner in CORNERS:
            match = re.search(rf"(?m)^{name} = ([-+0-9.eE]+)", logs[corner])
            if not match:
                raise SystemExit(f"results_table: {name} missing from the {bench} log at {corner}")
            cells.append(number(match.group(1)))
        table.append([label] + cells)
    return table


def markdown(header, table):
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    return lines + ["| " + " | ".join(cells) + " |" for cells in table]


def restructured(header, table):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + table:
        lines.append(f"   * - {cells[0] or ' '}")
        lines += [f"     - {cell or ' '}" for cell in cells[1:]]
    return lines


def replaced(path, begin, end, lines):
    text = path.read_text()
    if begin not in text or end not in text:
        raise SystemExit(f"results_table: {path} has no {begin} and {end} markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(head + begin + "\n" + "\n".join(lines) + "\n" + end + tail)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default=str(ROOT / "build" / "signoff" / "mite" / "spec"))
    parser.add_argument("--run", required=True, help="name of the run that made the figures")
    args = parser.parse_args()
    spec = pathlib.Path(args.spec)

    rows = []
    for name in ["mite.limits.toml", "mite.toml"]:
        with open(ROOT / "signoff" / name, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    pending_lines = [line for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line.strip()]
    pending = [line.split()[0] for line in pending_lines]
    values = {}
    with open(spec / "values.csv") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"]), record["netlist"]))

    rows_header = ["row", "figure", "worst", "limit", "corner", "from"]
    rows_table = summary(rows, values, pending)
    lane_header = ["figure"] + CORNERS
    lanes = lane_table(spec)
    intro = [f"Figures from {args.run}, schematic transistor simulation in ngspice and the link model, as",
             "the last column says. The worst corner is shown. A row marked not built stands in",
             "`signoff/pending`.", ""]
    lane_intro = ["", "The lane at each corner, from the same run. Each lane run compares 127 bits after its",
                  "lead-in at the chosen code, then steps the de-emphasis code and compares 127 more in its",
                  "ripple window, so it shows the eye but proves no low error rate.",
                  "The model's eye carries its stated 0.5 ps rms random jitter and 20 mVpp supply ripple, and",
                  "its width at 1e-12 is an estimate under those assumptions and the run's deterministic edges.", ""]

    readme = intro + markdown(rows_header, rows_table) + lane_intro + markdown(lane_header, lanes)
    replaced(ROOT / "README.md", "<!-- results:begin -->", "<!-- results:end -->", readme)

    sheet = [line.replace("`", "``") for line in intro] + restructured(rows_header, rows_table)
    sheet += [line.replace("`", "``") for line in lane_intro] + restructured(lane_header, lanes)
    sheet += ["", "Open items", "----------", "",
              "Every item left open in ``signoff/pending`` after that run, with its reason:", ""]
    for line in pending_lines:
        key, _, reason = line.partition(" ")
        sheet.append(f"- ``{key}``: {reason.strip()}")
    # blank lines keep the comment markers apart from the text in reStructuredText
    replaced(ROOT / "doc" / "datasheet.rst", ".. results:begin", ".. results:end", [""] + sheet + [""])


if __name__ == "__main__":
    main()
