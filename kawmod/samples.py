"""Per-sample figures of a mismatch run, as Markdown tables."""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"(?m)^(\w+) = (\S+)\s*$")
SAMPLE = re.compile(r"^(\S+?)_sample_(\d+)$")


STOPPED = re.compile(r"simulation\(s\) aborted|Timestep too small")

# a command bench that failed says so on a line of its own
FAILED = re.compile(r"(?m)^Error: ")


def figures(folder):
    """Every `name = number` line that a sample's deck, post script or command printed.

    A run that ngspice stopped early gives no figures: what its control
    block measured afterwards came from a cut record. Nor does a command
    bench's run that ended on an error.
    """
    found = {}
    log = folder / "run.log"
    if log.exists() and STOPPED.search(log.read_text(errors="replace")):
        return found
    command = folder / "command.log"
    if command.exists() and FAILED.search(command.read_text(errors="replace")):
        return found
    for name in ("run.log", "post.log", "command.log"):
        path = folder / name
        if path.exists():
            for key, value in FIGURE.findall(path.read_text(errors="replace")):
                try:
                    found[key] = float(value)
                except ValueError:
                    continue
    return found


def collect(spec, bench):
    """{corner: {sample: figures}} for one bench of a signoff sim output folder."""
    found = {}
    for folder in sorted((spec / bench).iterdir()):
        match = SAMPLE.match(folder.name)
        if match:
            found.setdefault(match.group(1), {})[int(match.group(2))] = figures(folder)
    if not found:
        raise ValueError(f"no samples of {bench} under {spec}")
    return found


def table(corners, names):
    lines = []
    for corner, samples in corners.items():
        lines += [f"### {corner}", "", "| Sample | " + " | ".join(names) + " |",
                  "|---|" + "---|" * len(names)]
        for number in sorted(samples):
            cells = [f"{samples[number][name]:.4g}" if name in samples[number] else "no figure"
                     for name in names]
            lines.append(f"| {number} | " + " | ".join(cells) + " |")
        lines.append("")
    return lines


def main(arguments):
    if len(arguments) < 3:
        raise SystemExit("usage: python3 -m kawmod.samples OUT_FOLDER BENCH FIGURE [FIGURE ...]")
    spec = Path(arguments[0]) / "spec"
    print("\n".join(table(collect(spec, arguments[1]), arguments[2:])))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ValueError, OSError) as problem:
        print(f"samples: {problem}", file=sys.stderr)
        sys.exit(1)
