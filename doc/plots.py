"""Generates doc/plots/*.png, the datasheet's plots, from the bench folders of a sign-off run."""

import re
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kawmod import dcmean, model, modelbench, noise, records, settle, spectrum  # noqa: E402
from kawmod.records import RecordError  # noqa: E402

CORNER_ORDER = ("tt", "ss_cold", "ff_hot")
SIZE_INCHES = (6.4, 4.0)
DPI = 100
LIMIT_BYTES = 60_000

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SWEEP_NAME = re.compile(r"^sndr_([mp])(\d+(?:p\d+)?)_dbfs_db$")

# A folder is the corner's name, then NAME_VALUE for each condition of the
# point and sample_N for a mismatch draw (tt_vin_-0.25, tt_sample_3).
CONDITION = r"_[a-z][a-z0-9]*_[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
POINT_NAME = re.compile(rf"^(?P<corner>.+?)(?P<conditions>(?:{CONDITION})*)$")


class Skip(Exception):
    pass


@dataclass
class Point:
    bench: str
    corner: str
    folder: Path
    conditions: dict = field(default_factory=dict)

    @property
    def label(self):
        extra = " ".join(f"{name}={value}" for name, value in self.conditions.items())
        return f"{self.corner} {extra}".strip()


# command.log and run.log lines

def read_figures(text):
    """Every `name = number` line of a log, in order; a name printed twice keeps its last value."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            continue
    return figures


def model_parameters(figures):
    """The model's parameters from the `param_NAME` figures; every name the model takes must be there."""
    params = {name[len("param_"):]: value for name, value in figures.items() if name.startswith("param_")}
    missing = [name for name in model.NAMES if name not in params]
    if missing:
        raise RecordError(f"no param_ line for {', '.join(missing)}")
    return {name: params[name] for name in model.NAMES}


def amplitude_sweep(figures):
    """(dBFS, SNDR) pairs from the `sndr_mNN_dbfs_db` figures, sorted by amplitude."""
    sweep = []
    for name, value in figures.items():
        match = SWEEP_NAME.match(name)
        if match:
            level = float(match[2].replace("p", "."))
            sweep.append((-level if match[1] == "m" else level, value))
    return sorted(sweep)


def split_point(name):
    """Corner name and conditions of a run folder's name."""
    match = POINT_NAME.match(name)
    conditions = dict(re.findall(r"_([a-z][a-z0-9]*)_([^_]+)", match["conditions"]))
    return match["corner"], conditions


def deck_parameter(folder, name):
    """The last `.param NAME=value` of the deck that ran, which is the one ngspice keeps."""
    deck = folder / "run.sp"
    if not deck.exists():
        return None
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)", deck.read_text(errors="replace"))
    return found[-1] if found else None


# run folders

def find_points(run, bench):
    """The bench's run folders under `run`, in either layout, one a point.

    Where two layouts both hold a point, the folder with the newer log is kept.
    """
    found = {}
    for folder in sorted(run.rglob(f"spec/{bench}/*")):
        # planted-fault runs keep their own copy of the benches
        if not folder.is_dir() or "faults" in folder.relative_to(run).parts:
            continue
        corner, conditions = split_point(folder.name)
        point = Point(bench, corner, folder, conditions)
        if folder.name in found:
            kept = max(found[folder.name], point, key=lambda p: newest_log(p.folder))
            print(f"{bench}: {folder.name} found twice, using {kept.folder}")
            point = kept
        found[folder.name] = point
    return sorted(found.values(), key=lambda p: (corner_rank(p.corner), p.label))


def newest_log(folder):
    times = [path.stat().st_mtime for path in (folder / "command.log", folder / "run.log") if path.exists()]
    return max(times, default=0.0)


def corner_rank(corner):
    return (CORNER_ORDER.index(corner), "") if corner in CORNER_ORDER else (len(CORNER_ORDER), corner)


def nominal(points):
    return [point for point in points if "sample" not in point.conditions]


def log_figures(point, name):
    path = point.folder / name
    if not path.exists():
        raise Skip(f"{path} is missing")
    return read_figures(path.read_text(errors="replace"))


def run_figures(point):
    """Figures of a run: a deck's log and its post's (post.log), or a command's (command.log)."""
    figures = {}
    for name in ("run.log", "post.log", "command.log"):
        path = point.folder / name
        if path.exists():
            figures.update(read_figures(path.read_text(errors="replace")))
    return figures


def absent_corners(points, plot):
    """Say which sign-off corners a plot goes without, since it draws the corners that exist."""
    absent = [corner for corner in CORNER_ORDER if corner not in {point.corner for point in points}]
    if absent:
        print(f"{plot}: no folder at {', '.join(absent)}, drawn without")


def need(points, bench, run):
    if not points:
        raise Skip(f"no {bench} folder under {run}")
    return points


# figures

def new_figure():
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    return figure, axes


def save(figure, path, made_from):
    import matplotlib.pyplot as plt

    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py", "Description": made_from})
    plt.close(figure)
    size = path.stat().st_size
    if size > LIMIT_BYTES:
        raise Skip(f"{path.name} came out at {size} bytes, over {LIMIT_BYTES}")


def model_run_at_tt(run, wanted):
    """model_sndr's folder at tt, its figures and the model's parameters; `wanted` must be among the figures."""
    points = [p for p in need(nominal(find_points(run, "model_sndr")), "model_sndr", run) if p.corner == "tt"]
    if not points:
        raise Skip("no model_sndr folder at tt")
    point = points[0]
    figures = log_figures(point, "command.log")
    if wanted not in figures:
        raise Skip(f"{point.folder}/command.log has no {wanted} line")
    try:
        params = model_parameters(figures)
    except RecordError as problem:
        raise Skip(f"{point.folder}/command.log: {problem}")
    return point, figures, params


def model_spectrum(run, out):
    point, figures, params = model_run_at_tt(run, "peak_dbfs")
    peak = figures["peak_dbfs"]

    # Rerun in a scratch folder to keep the run folders as they were left.
    amplitude = model.FULL_SCALE * 10 ** (peak / 20)
    with tempfile.TemporaryDirectory(prefix="plots_model_") as work:
        levels = model.record(work, params, amplitude, modelbench.SIGNAL_BIN, 0.0, modelbench.CYCLES,
                              modelbench.NOISE_SEED)
    result = spectrum.sndr(levels, signal_bin=modelbench.SIGNAL_BIN, length=modelbench.CYCLES)
    logged = figures.get("sndr_db")
    print(f"model_spectrum: rerun SNDR {result.sndr_db:.2f} dB at {peak:g} dBFS"
          + (f", command.log {logged:.2f} dB" if logged is not None else ""))

    # A full-scale sine is one unit in amplitude, so A^2/2 = 0.5 is 0 dBFS.
    power = spectrum.power_spectrum(levels)
    bins = np.arange(1, power.size)
    freq = bins * spectrum.FS / levels.size
    dbfs = 10 * np.log10(np.maximum(power[1:], 1e-30) / 0.5)

    figure, axes = new_figure()
    axes.semilogx(freq, dbfs, linewidth=0.6, color="tab:blue")
    axes.axvline(spectrum.BAND, color="tab:red", linestyle="--", linewidth=1, label="10 kHz band edge")
    axes.set_xlim(freq[0], spectrum.FS / 2)
    axes.set_ylim(-150, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power per bin (dBFS)")
    axes.set_title(f"model_sndr at {point.label}: {peak:g} dBFS input, SNDR {result.sndr_db:.1f} dB")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    axes.text(0.02, 0.04, f"{modelbench.CYCLES} cycles, Blackman-Harris window", transform=axes.transAxes,
              fontsize=8)
    save(figure, out / "model_spectrum.png", f"model_sndr {point.label}")


def dwa_tone(run, out):
    point, figures, params = model_run_at_tt(run, "tone_draw")
    draw = int(figures["tone_draw"])
    drawn = dict(modelbench.unit_draws(params)[draw - 1], noise_rms=0.0)

    # the DC input whose tone the unshuffled DAC makes largest
    names = {modelbench.tone_name(volts): volts for volts in modelbench.TONE_INPUTS}
    unshuffled = {name: figures[f"tone_unshuffled_{name}_dbfs"] for name in names
                  if f"tone_unshuffled_{name}_dbfs" in figures}
    if not unshuffled:
        raise Skip(f"{point.folder}/command.log has no unshuffled tone lines")
    volts = names[max(unshuffled, key=unshuffled.get)]

    figure, axes = new_figure()
    with tempfile.TemporaryDirectory(prefix="plots_dwa_") as work:
        for dwa, label, colour in ((False, "units not shuffled", "tab:red"), (True, "DWA", "tab:blue")):
            levels = model.record(work, drawn, 0.0, 1, volts, modelbench.TONE_CYCLES, modelbench.NOISE_SEED, dwa)
            power = spectrum.power_spectrum(levels)
            band = int(round(levels.size * spectrum.BAND / spectrum.FS))
            bins = np.arange(spectrum.LOBE + 1, band + 1)
            freq = bins * spectrum.FS / levels.size
            dbfs = 10 * np.log10(np.maximum(power[bins], 1e-30) / spectrum.centre_share() / 0.5)
            tone = spectrum.largest_tone_dbfs(levels, modelbench.TONE_CYCLES)

            # largest of every eight bins, which keeps every tone and the file small
            usable = dbfs.size // 8 * 8
            freq = freq[:usable].reshape(-1, 8).mean(axis=1)
            dbfs = dbfs[:usable].reshape(-1, 8).max(axis=1)
            axes.plot(freq / 1e3, dbfs, linewidth=0.6, color=colour, label=f"{label}, largest tone {tone:.1f} dBFS")
    axes.axhline(-85, color="black", linestyle="--", linewidth=0.8, label="dc_tone limit")
    axes.set_xlim(0, spectrum.BAND / 1e3)
    axes.set_ylim(-180, -60)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Tone level, largest of 8 bins (dBFS)")
    axes.set_title(f"model at {point.label}, DAC draw {draw}, {volts * 1e3:.2f} mV DC, no thermal noise")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    save(figure, out / "dwa_tone.png", f"model_sndr {point.label}")


def sndr_amplitude(run, out):
    points = need(nominal(find_points(run, "model_sndr")), "model_sndr", run)
    absent_corners(points, "sndr_amplitude")
    figure, axes = new_figure()
    plotted = []
    for point in points:
        try:
            sweep = amplitude_sweep(log_figures(point, "command.log"))
        except Skip as problem:
            print(f"sndr_amplitude: {point.label} left out, {problem}")
            continue
        if not sweep:
            print(f"sndr_amplitude: {point.label} left out, its command.log has no sndr_mNN_dbfs_db line")
            continue
        levels, values = zip(*sweep)
        axes.plot(levels, values, marker="o", markersize=3, label=point.label)
        plotted.append(point.label)
    if not plotted:
        raise Skip("no model_sndr folder holds an amplitude sweep")
    axes.set_xlabel("Input amplitude (dBFS)")
    axes.set_ylabel("SNDR in 10 kHz (dB)")
    axes.set_title(f"model_sndr: SNDR against amplitude at {', '.join(plotted)}")
    axes.grid(True, linewidth=0.3)
    axes.legend(title="corner", fontsize=8)
    save(figure, out / "sndr_amplitude.png", f"model_sndr {' '.join(plotted)}")
    return len(plotted) < len(points) and f"{len(points) - len(plotted)} model_sndr corner(s) had no sweep"


def int1_settling(run, out):
    points = need(nominal(find_points(run, "integ1_step")), "integ1_step", run)
    absent_corners(points, "int1_settling")
    figure, axes = new_figure()
    plotted = []
    for point in points:
        path = point.folder / "integ1_step.txt"
        try:
            rows = np.array(records.read_columns(str(path), 3))
        except RecordError as problem:
            print(f"int1_settling: {point.label} left out, {problem}")
            continue
        settled = run_figures(point).get("settle_ns")
        label = point.label + (f" (settles in {settled:g} ns after P2D, dotted)" if settled is not None else "")
        line, = axes.plot(rows[:, 0] * 1e6, rows[:, 1] * 1e3, linewidth=0.9, label=label)

        # the last P2D rise, which the settling time counts from
        vdd = deck_parameter(point.folder, "vdd")
        if vdd is not None:
            rises = settle.crossings(list(rows[:, 0]), list(rows[:, 2]), float(vdd) / 2, rising=True)
            if rises:
                axes.axvline(rises[-1] * 1e6, color=line.get_color(), linestyle=":", linewidth=0.8)
        plotted.append(point.label)
    if not plotted:
        raise Skip("no integ1_step folder holds integ1_step.txt")
    axes.set_xlabel("Time (µs)")
    axes.set_ylabel("x1, differential (mV)")
    axes.set_title(f"integ1_step: x1 through reset and a full-scale step at {', '.join(plotted)}")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, out / "int1_settling.png", f"integ1_step {' '.join(plotted)}")
    return len(plotted) < len(points) and f"{len(points) - len(plotted)} integ1_step point(s) had no waveform"


def noise_density(run, out):
    points = need(nominal(find_points(run, "noise")), "noise", run)
    absent_corners(points, "noise_density")
    figure, axes = new_figure()
    plotted = []
    for point in points:
        try:
            freq, density = noise.read_density(str(point.folder / "noise_spectrum.txt"))
        except RecordError as problem:
            print(f"noise_density: {point.label} left out, {problem}")
            continue
        axes.loglog(freq, density * 1e9, linewidth=1, label=point.label)
        plotted.append(point.label)
    if not plotted:
        raise Skip("no noise folder holds noise_spectrum.txt")
    low, high = noise.BAND
    axes.axvspan(low, high, color="tab:green", alpha=0.12, label="10 Hz to 10 kHz")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (nV/√Hz)")
    axes.set_title(f"noise: OTA1 input-referred density at {', '.join(plotted)}")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, out / "noise_density.png", f"noise {' '.join(plotted)}")
    return len(plotted) < len(points) and f"{len(points) - len(plotted)} noise point(s) had no spectrum"


def dc_transfer(run, out):
    points = need(nominal(find_points(run, "mod_dc")), "mod_dc", run)
    absent_corners(points, "dc_transfer")
    by_corner = {}
    for point in points:
        value = point.conditions.get("vin") or deck_parameter(point.folder, "vin")
        try:
            vin = float(value)
        except (TypeError, ValueError):
            print(f"dc_transfer: {point.folder} left out, neither its name nor its deck gives vin")
            continue
        figures = run_figures(point)
        if "mean_level" not in figures:
            print(f"dc_transfer: {point.folder} left out, its logs have no mean_level line")
            continue
        by_corner.setdefault(point.corner, []).append((vin, figures["mean_level"] * dcmean.REFERENCE))
    if not by_corner:
        raise Skip("no mod_dc folder holds a mean_level line")

    figure, axes = new_figure()
    ideal = np.array([-0.3, 0.3])
    axes.plot(ideal, ideal, color="0.5", linestyle="--", linewidth=1, label="ideal")
    corners = sorted(by_corner.items(), key=lambda item: corner_rank(item[0]))
    for index, (corner, pairs) in enumerate(corners):
        inputs, outputs = zip(*sorted(pairs))
        dots, = axes.plot(inputs, outputs, marker="o", linestyle="none", label=corner)

        # errors are far too small to see against the line, so each point carries its own
        for vin, vout in zip(inputs, outputs):
            error = (vout - vin) / dcmean.FULL_SCALE * 100
            axes.annotate(f"{error:+.2f} % FS", (vin, vout), textcoords="offset points",
                          xytext=(6, -12 - 10 * index), fontsize=7, color=dots.get_color())
    axes.set_xlabel("Differential input (V)")
    axes.set_ylabel("Weighted mean output (V)")
    axes.set_title(f"mod_dc: DC transfer on transistors at {', '.join(by_corner)}")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, out / "dc_transfer.png", f"mod_dc {' '.join(by_corner)}")
    used = sum(len(pairs) for pairs in by_corner.values())
    return used < len(points) and f"{len(points) - used} mod_dc point(s) had no mean_level"


PLOTS = {
    "model_spectrum.png": model_spectrum,
    "sndr_amplitude.png": sndr_amplitude,
    "dwa_tone.png": dwa_tone,
    "int1_settling.png": int1_settling,
    "noise_density.png": noise_density,
    "dc_transfer.png": dc_transfer,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 doc/plots.py RUN_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    run, out = Path(argv[0]), Path(argv[1])
    if not run.is_dir():
        print(f"plots: {run} is not a folder", file=sys.stderr)
        return 2
    out.mkdir(parents=True, exist_ok=True)

    import matplotlib

    matplotlib.use("Agg")

    # A plot drawn from only some of its points counts as incomplete, so it is written and still reported.
    missing = []
    for name, make in PLOTS.items():
        try:
            partial = make(run, out)
        except Skip as reason:
            print(f"skipped {name}: {reason}")
            missing.append(name)
            continue
        except (RecordError, model.ModelError, OSError) as problem:
            print(f"skipped {name}: {problem}")
            missing.append(name)
            continue
        if partial:
            print(f"wrote {out / name}, incomplete: {partial}")
            missing.append(name)
        else:
            print(f"wrote {out / name}")

    if missing:
        print(f"plots: {len(missing)} of {len(PLOTS)} skipped or incomplete: {', '.join(missing)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
