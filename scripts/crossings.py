"""Range crossings table"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN_LINE = re.compile(r"^(?P<bench>[A-Za-z0-9_]+) (?P<corner>[A-Za-z0-9_]+): (?P<figures>.*)$")
FIGURE = re.compile(r"^(?P<name>[A-Za-z_][A-Za-z0-9_]*)=(?P<value>\S+)$")
ROW_LINE = re.compile(r"^row (?P<row>[A-Za-z0-9_]+), .* at (?P<corner>[A-Za-z0-9_]+)$")


def read_log(text, benches, corners):
    """Figures and signoff's line of each bench run, and its verdict line of each row, from one sim log.

    A verdict line names its corner at its end. A run over several corners prints one summary line
    per row instead, which names no single corner and is left out.
    """
    corners = [corners] if isinstance(corners, str) else list(corners)
    figures = {}
    runs = {}
    verdicts = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("row "):
            row = ROW_LINE.match(line)
            if row and row["corner"] in corners:
                verdicts[(row["row"], row["corner"])] = line
            continue
        run = RUN_LINE.match(line)
        if not run or run["bench"] not in benches or run["corner"] not in corners:
            continue
        found = {}
        for item in run["figures"].split(", "):
            figure = FIGURE.match(item.strip())
            if figure is None:
                continue
            try:
                found[figure["name"]] = float(figure["value"])
            except ValueError:
                continue
        figures[(run["bench"], run["corner"])] = found
        runs[(run["bench"], run["corner"])] = line
    return figures, runs, verdicts


def missing_runs(figures, benches, corners):
    """Bench runs that printed no figure."""
    return [(bench, corner) for bench in benches for corner in corners if not figures.get((bench, corner))]


def config_corners(config_path):
    """Settings of every corner in a configuration and the files it includes, with the comment above each entry."""
    settings = {}
    reasons = {}
    path = Path(config_path)
    while path is not None:
        text = path.read_text()
        data = tomllib.loads(text)
        for entry in data.get("corner", []):
            settings.setdefault(entry["name"], entry)
        comment = []
        lines = text.splitlines()
        for index, line in enumerate(lines):
            if line.startswith("#"):
                comment.append(line.lstrip("# ").strip())
            elif line.strip() == "[[corner]]":
                name_line = next(item for item in lines[index + 1 :] if item.startswith("name"))
                reasons.setdefault(tomllib.loads(name_line)["name"], " ".join(comment))
                comment = []
            else:
                comment = []

        # follow the include, named from the project's root
        include = data.get("include")
        path = ROOT / include if include else None
    return settings, reasons


def corner_table(config_path, corners):
    """Settings of each named corner and the comment block above its entry."""
    settings, reasons = config_corners(config_path)
    absent = [corner for corner in corners if corner not in settings]
    if absent:
        raise ValueError(f"{config_path} defines no corner {', '.join(absent)}")
    return [(corner, settings[corner], reasons.get(corner, "")) for corner in corners]


def format_value(value):
    return f"{value:.4g}"


def passives_of(entry):
    resistors, capacitors = entry.get("res", "typical"), entry.get("cap", "typical")
    return resistors if resistors == capacitors else f"{resistors} resistors, {capacitors} capacitors"


def range_lines(points, figures, verdicts, bench, row, columns):
    """Table of one bench over every range point, with signoff's verdict of its row."""
    lines = [
        "| Point | Process | Temperature | Supply | Resistors and capacitors | " + " | ".join(columns) + " | Verdict |",
        "|---|---|---|---|---|" + "---|" * len(columns) + "---|",
    ]
    for name, entry, _ in points:
        found = figures.get((bench, name), {})
        cells = ["-" if found.get(column) is None else format_value(found[column]) for column in columns]
        verdict = verdicts.get((row, name), "no verdict")
        verdict = verdict.split(": ", 1)[0].removeprefix(f"row {row}, ") if verdict != "no verdict" else verdict
        lines.append(f"| {name} | {entry['process']} | {entry['temp']} C | {entry['vdd']} V | {passives_of(entry)} | " + " | ".join(cells) + f" | {verdict} |")
    return lines


def extremes(points, figures, bench, column):
    """Least and greatest figure over the points, with their points."""
    values = [(figures[(bench, name)][column], name) for name, _, _ in points if column in figures.get((bench, name), {})]
    if not values:
        return None
    return min(values), max(values)


def write_doc(path, command, crossings, benches, points, range_bench, figures, runs, verdicts, columns):
    corners = [name for name, _, _ in crossings]
    lines = [
        f"<!-- Generated by `{command}` (scripts/crossings.py). Do not edit. -->",
        "",
        "# Range crossings",
        "",
        "The specification's ranges (1.62 to 1.98 V, 0 to 70 C and the PDK's process, resistor and capacitor "
        "corners) allow points that the three sign-off corners do not reach. Before the corners count as "
        "closed, the THD testbench runs at every combination of the ranges' extremes, and each block's "
        "shortest testbench runs at four crossings among them. The runs are schematic runs at nominal "
        "matching, outside CI. You repeat them with `make crossings`, or one of them with "
        f"`signoff sim crossings/rapsic_crossings.toml BENCH --corner POINT`.",
        "",
        "## Range extremes",
        "",
        f"The {range_bench} testbench at every combination of the extremes. Resistors and capacitors move "
        "together in this PDK. ss_cold and ff_hot are the sign-off corners of the same names. The verdict "
        "is signoff's own for the row at that point.",
        "",
    ]
    lines += range_lines(points, figures, verdicts, range_bench, range_bench, columns)
    lines.append("")
    for column in columns:
        found = extremes(points, figures, range_bench, column)
        if found:
            (low, low_at), (high, high_at) = found
            lines.append(f"{column} spans {format_value(low)} ({low_at}) to {format_value(high)} ({high_at}).")
    for name, _, _ in points:
        if not figures.get((range_bench, name)):
            lines.append(f"At {name} the run printed no figure. signoff printed: {runs.get((range_bench, name), 'nothing')}")
    lines.append("")

    lines += [
        "## Crossings",
        "",
        "| Crossing | Process | Supply | Temperature | Resistors and capacitors | Chosen because |",
        "|---|---|---|---|---|---|",
    ]
    for name, entry, reason in crossings:
        lines.append(f"| {name} | {entry['process']} | {entry['vdd']} V | {entry['temp']} C | {passives_of(entry)} | {reason} |")

    lines += [
        "",
        "### Rows",
        "",
        "Each line is signoff's own verdict for a specification row at a crossing.",
        "",
    ]
    crossing_verdicts = [(corner, verdict) for corner in corners for (row, where), verdict in sorted(verdicts.items()) if where == corner]
    if crossing_verdicts:
        lines += ["| Crossing | Verdict |", "|---|---|"]
        lines += [f"| {corner} | {verdict} |" for corner, verdict in crossing_verdicts]
    else:
        lines.append("signoff printed no verdict line.")

    lines += ["", "### Figures", "", "Every figure that each testbench printed, by crossing. A dash marks a figure that the run did not print.", ""]
    for bench in benches:
        names = []
        for corner in corners:
            for name in figures.get((bench, corner), {}):
                if name not in names:
                    names.append(name)
        lines += [f"#### {bench}", ""]
        lines.append("| Figure | " + " | ".join(corners) + " |")
        lines.append("|---|" + "---|" * len(corners))
        if not names:
            lines.append("| no figure | " + " | ".join("failed" for _ in corners) + " |")
        for name in names:
            cells = []
            for corner in corners:
                value = figures.get((bench, corner), {}).get(name)
                cells.append("-" if value is None else format_value(value))
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        lines.append("")
        for corner in corners:
            if not figures.get((bench, corner)):
                lines.append(f"At {corner} the run printed no figure. signoff printed: {runs.get((bench, corner), 'nothing')}")
                lines.append("")
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--runs", required=True, help="folder with what each signoff sim printed, one .log file a run")
    parser.add_argument("--corners", required=True, help="crossings, with spaces between them")
    parser.add_argument("--benches", required=True, help="benches run at every crossing, with spaces between them")
    parser.add_argument("--points", default="", help="range points, with spaces between them; the crossings are added")
    parser.add_argument("--point-bench", default="thd", help="the bench run at every range point")
    parser.add_argument("--point-figures", default="probe_gain out_vpp thd_db", help="its figures in the table, with spaces between them")
    parser.add_argument("--doc", required=True)
    args = parser.parse_args(argv)
    corners = args.corners.split()
    benches = args.benches.split()
    if not corners or not benches:
        raise SystemExit("no crossing or no bench given")
    points = args.points.split()
    if points and args.point_bench not in benches:
        raise SystemExit(f"the range bench {args.point_bench} is not among the crossings' benches")
    points += [corner for corner in corners if corner not in points]

    # read the corners and every sim log
    print(f"reading {args.config}")
    crossings = corner_table(args.config, corners)
    range_points = corner_table(args.config, points)
    logs = sorted(Path(args.runs).glob("*.log"))
    if not logs:
        raise SystemExit(f"no sim log in {args.runs}")
    figures, runs, verdicts = {}, {}, {}
    for log in logs:
        print(f"reading {log}")
        found = read_log(log.read_text(), benches, corners + points)
        for collected, part in zip((figures, runs, verdicts), found):
            collected.update(part)
    print(f"{len(figures)} bench runs with figures, {len(verdicts)} row verdicts")

    # write the tables, failures too
    write_doc(args.doc, "make crossings", crossings, benches, range_points, args.point_bench, figures, runs, verdicts, args.point_figures.split())
    print(f"wrote {args.doc}")
    for verdict in verdicts.values():
        print(verdict)

    # fail on a run that printed nothing
    missing = missing_runs(figures, benches, corners) + missing_runs(figures, [args.point_bench], [p for p in points if p not in corners])
    for bench, corner in missing:
        print(f"{bench} at {corner} printed no figure (see the logs in {args.runs})", file=sys.stderr)
    if missing:
        raise SystemExit(1)


if __name__ == "__main__":
    main()
