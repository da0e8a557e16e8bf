"""Each block's shortest bench at the crossings of the supply, temperature and process ranges."""

import csv
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/crossings/crossings.toml"
OUT = "build/crossings"
DOCUMENT = "doc/crossings.md"
CORES = int(os.environ.get("CROSSINGS_CORES", "3"))

# block, bench
BENCHES = [
    ("bias", "bias_startup"),
    ("tgate", "tgate_ron"),
    ("dacunit", "dacunit_sel"),
    ("clkgen", "clk_gen"),
    ("comparator", "cmp_decide"),
    ("trimdac", "trim"),
    ("ota1", "ota1_ac"),
    ("ota2", "ota2_ac"),
    ("cmfb", "cm_loops"),
    ("integ1", "integ1_step"),
    ("resonator", "resonator_g"),
    ("noise", "noise"),
]

HEADER = re.compile(r"cornerMOSlv\.lib\s+mos_(\w+)")
PASSIVES = {"res": re.compile(r"cornerRES\.lib\s+res_(\w+)"), "cap": re.compile(r"cornerCAP\.lib\s+cap_(\w+)")}
TEMPERATURE = re.compile(r"(?m)^\.temp\s+(\S+)")
SUPPLY = re.compile(r"(?m)^\.param\s+vdd\s*=\s*(\S+)")


class CrossingError(RuntimeError):
    pass


def load(path, seen=None):
    """The configuration at `path` with its includes, as (corners, rows)."""
    seen = seen if seen is not None else set()
    if path in seen:
        return [], []
    seen.add(path)
    with open(ROOT / path, "rb") as handle:
        data = tomllib.load(handle)
    corners, rows = [], []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = load(name, seen)
        corners += more_corners
        rows += more_rows
    return corners + data.get("corner", []), rows + data.get("spec", [])


def crossing_corners(corners, own):
    """The corners that the crossings configuration itself adds."""
    names = {corner["name"] for corner in own}
    return [corner for corner in corners if corner["name"] in names]


def deck_settings(folder):
    """Process, supply, temperature and passives that a run's deck or header took."""
    for name in ("run.sp", "header.spice"):
        path = folder / name
        if path.exists():
            text = path.read_text(errors="replace")
            process = HEADER.search(text)
            temperature = TEMPERATURE.search(text)
            supply = SUPPLY.search(text)
            if not (process and temperature and supply):
                raise CrossingError(f"{path}: no corner lines")
            found = {"process": process.group(1), "vdd": float(supply.group(1)),
                     "temp": float(temperature.group(1))}
            for key, pattern in PASSIVES.items():
                match = pattern.search(text)
                found[key] = match.group(1) if match else "typ"
            return found
    raise CrossingError(f"{folder}: neither run.sp nor header.spice")


def check_settings(found, corner, at=None):
    """Differences between a run's settings and its corner, as text."""
    wanted = {"process": corner["process"], "vdd": float(corner["vdd"]), "temp": float(corner["temp"]),
              "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ")}
    for key, value in (at or {}).items():
        wanted[key] = float(value)
    problems = []
    for key, value in wanted.items():
        if isinstance(value, float):
            if not math.isclose(found[key], value, abs_tol=1e-9):
                problems.append(f"{key} {found[key]:g} instead of {value:g}")
        elif found[key] != value:
            problems.append(f"{key} {found[key]} instead of {value}")
    return problems


def read_values(path):
    """{(row, corner): (value, qualifier)} from a values.csv."""
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            where = record["where"].split()
            if not where:
                raise CrossingError(f"{path}: row {record['row']} has no corner")
            values[(record["row"], where[0].rstrip(","))] = (float(record["value"]), " ".join(where[1:]))
    return values


CELL = re.compile(r"^\*{0,2}(\S+)(?: \(([^)]*)\))?(?: \(not judged\))?(?: missed)?\*{0,2}$")


def page_results(text, corners):
    """Figures, CPU seconds and failed benches as the page `text` gives them.

    A rerun of some benches keeps the others' figures from the page when
    their run folders are not at hand.
    """
    names = [corner["name"] for corner in corners]
    benches = {bench for _, bench in BENCHES}
    values, cpu_seconds, failed = {}, {}, set()
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 4 + len(names) and cells[0] in benches:
            for name, cell in zip(names, cells[4:]):
                if cell == "no figure":
                    continue
                match = CELL.match(cell)
                if not match:
                    raise CrossingError(f"{DOCUMENT}: unreadable figure '{cell}' of {cells[1]}")
                qualifier = match.group(2) or ""
                values[(cells[1], name)] = (float(match.group(1)), "" if qualifier == "not judged" else qualifier)
        elif len(cells) == 4 and cells[1] in benches:
            if cells[2] != "not timed":
                cpu_seconds[cells[1]] = float(cells[2])
            if cells[3] != "ran":
                failed.add(cells[1])
    return values, cpu_seconds, failed


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"≥ {low:g}"
    return f"≤ {high:g}"


def judge(row, value):
    low, high = row.get("min"), row.get("max")
    if low is not None and value < low:
        return False
    if high is not None and value > high:
        return False
    return True


def table(rows, corners, values):
    """Markdown table lines and the list of misses."""
    names = [corner["name"] for corner in corners]
    lines = ["| Bench | Row | Limit | Unit | " + " | ".join(names) + " |",
             "|---|---|---|---|" + "---|" * len(names)]
    misses = []
    for _, bench in BENCHES:
        for row in rows:
            if row.get("stretch") or row.get("samples") or not row["figure"].startswith(bench + "."):
                continue
            judged = "corners" not in row
            cells = []
            for name in names:
                found = values.get((row["name"], name))
                if found is None:
                    cells.append("no figure")
                    misses.append((bench, row["name"], name, "no figure"))
                    continue
                value, qualifier = found
                text = f"{value:.4g}"
                if qualifier:
                    text += f" ({qualifier})"
                if not judged:
                    text += " (not judged)"
                elif not judge(row, value):
                    text = f"**{text} missed**"
                    misses.append((bench, row["name"], name, f"{value:.4g} {row.get('unit', '')}".strip()))
                cells.append(text)
            lines.append(f"| {bench} | {row['name']} | {limit_text(row)} | {row.get('unit', '')} | "
                         + " | ".join(cells) + " |")
    return lines, misses


def corner_lines(corners, checked):
    lines = ["| Crossing | Process | VDD (V) | Temperature (°C) | Resistors | Capacitors | Decks |",
             "|---|---|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
                     f"{corner.get('res', 'typ')} | {corner.get('cap', 'typ')} | {checked[corner['name']]} |")
    return lines


def bench_lines(cpu_seconds, failed):
    lines = ["| Block | Bench | CPU time, five crossings (s) | signoff sim |", "|---|---|---|---|"]
    for block, bench in BENCHES:
        status = "exit status non-zero" if bench in failed else "ran"
        seconds = f"{cpu_seconds[bench]:.0f}" if bench in cpu_seconds else "not timed"
        lines.append(f"| {block} | {bench} | {seconds} | {status} |")
    return lines


def document(command, corners, rows, values, checked, cpu_seconds, failed=(), carried=()):
    lines, misses = table(rows, corners, values)
    text = [
        "# Crossings",
        "",
        "The three corners of the sign-off pair slow silicon with cold and low supply, and fast silicon with "
        "hot and high supply. The specification's ranges also allow the pairs in between, so every block's "
        "shortest bench is run once more at the crossings below, on the schematic with estimated wire loads. "
        "This is outside CI, and the figures are judged here against the same rows as in the sign-off.",
        "",
        "## Crossings",
        "",
        *corner_lines(corners, checked),
        "",
        "The last column says whether every deck of that crossing was read back and carried its process, "
        "supply, temperature and passive corners.",
        "",
        *([f"The figures of {', '.join(carried)} are those of the page's earlier run, whose decks are not "
           "counted above, and only the other benches were run again.", ""] if carried else []),
        "## Results",
        "",
        "Each block is run with its shortest bench. OTA1 has three (its loop, the integrator step and "
        "the noise estimate), and all three are run because each holds rows of its own.",
        "",
        *bench_lines(cpu_seconds, failed),
        "",
        "Rows that the sign-off holds at tt only (the current budgets) are printed but not judged, stretch "
        "rows are left out, and the noise row runs at 105 °C wherever it runs. A missed figure is in bold.",
        "",
        *lines,
        "",
        "## Misses",
        "",
    ]
    if misses:
        text += [f"- {bench}, {row} at {name}: {what}" for bench, row, name, what in misses]
    else:
        text.append("Every row is met at every crossing.")
    text += [
        "",
        "## How these figures were made",
        "",
        f"`make crossings` ran `{command}` for each bench ({sum(cpu_seconds.values()) / 60:.0f} CPU "
        "minutes in all) and wrote this page.",
        "",
    ]
    return "\n".join(text)


def main():
    corners, rows = load(CONFIG)
    with open(ROOT / CONFIG, "rb") as handle:
        own = tomllib.load(handle).get("corner", [])
    corners = crossing_corners(corners, own)
    if not corners:
        raise CrossingError(f"{CONFIG} adds no corners")
    benches = [bench for _, bench in BENCHES]
    chosen = sys.argv[1:] or benches
    if unknown := [bench for bench in chosen if bench not in benches]:
        raise CrossingError(f"no crossing bench {', '.join(unknown)}")
    names = ",".join(corner["name"] for corner in corners)
    values, failed = {}, []
    # CPU times persist beside the runs, so that a rerun of some benches
    # keeps the others' figures in the table
    times_path = ROOT / OUT / "cpu_seconds.json"
    cpu_seconds = json.loads(times_path.read_text()) if times_path.exists() and chosen != benches else {}
    for bench in chosen:
        command = ["signoff", "sim", CONFIG, bench, "--corner", names, "--samples", "0",
                   "-j", str(CORES), "--out", f"{OUT}/{bench}"]
        before = os.times()
        done = subprocess.run(command, cwd=ROOT)
        after = os.times()
        cpu_seconds[bench] = (after.children_user + after.children_system
                              - before.children_user - before.children_system)
        values_path = ROOT / OUT / bench / "spec" / "values.csv"
        if done.returncode != 0 or not values_path.exists():
            failed.append(bench)
    times_path.parent.mkdir(parents=True, exist_ok=True)
    times_path.write_text(json.dumps(cpu_seconds))

    # benches not rerun and without run folders keep the page's figures
    page = ROOT / DOCUMENT
    earlier = page_results(page.read_text(), corners) if page.exists() and chosen != benches else ({}, {}, set())
    carried = []
    for bench in benches:
        values_path = ROOT / OUT / bench / "spec" / "values.csv"
        if values_path.exists():
            values.update(read_values(values_path))
        elif bench not in chosen and bench in earlier[1]:
            carried.append(bench)
            figures = {row["name"] for row in rows if row["figure"].startswith(bench + ".")}
            values.update({key: value for key, value in earlier[0].items() if key[0] in figures})
            cpu_seconds[bench] = earlier[1][bench]
            if bench in earlier[2]:
                failed.append(bench)
        elif bench not in failed:
            failed.append(bench)

    checked = {}
    for corner in corners:
        problems = []
        runs = 0
        for bench in benches:
            folder = ROOT / OUT / bench / "spec" / bench
            for run in sorted(folder.glob(corner["name"] + "*")) if folder.exists() else []:
                at = dict(re.findall(r"_(temp|vdd)_([-\d.]+)", run.name[len(corner["name"]):]))
                problems += [f"{bench}: {p}" for p in check_settings(deck_settings(run), corner, at)]
                runs += 1
        checked[corner["name"]] = f"{runs} read, " + ("; ".join(problems) if problems else "all as set")

    command = (f"signoff sim {CONFIG} BENCH --corner {names} --samples 0 -j {CORES} "
               f"--out {OUT}/BENCH")
    text = document(command, corners, rows, values, checked, cpu_seconds, failed, carried)
    (ROOT / DOCUMENT).write_text(text)
    print(text)


if __name__ == "__main__":
    try:
        main()
    except (CrossingError, OSError, tomllib.TOMLDecodeError) as problem:
        print(f"crossings: {problem}", file=sys.stderr)
        sys.exit(1)
