"""Command bench of the modulator's DC runs on transistors."""

import os
import sys
from pathlib import Path

from kawmod import dcmean
from kawmod.loopbench import BENCHES, BenchError, bench_text, figures, run_deck
from kawmod.records import RecordError

# The deck's fast settings, then, for a run that the settings before stop
# on a too-small time step, the same pair with a 2 ns step limit, and last
# the strict pair with that limit. The limit keeps a step from running into
# the clock generator's edges, where the fast runs stop (cost page, Where
# the fast settings stop).
FAST_OPTION = ".option reltol=1e-3 vntol=1e-5"
FAST_TRAN = ".tran 10n 112.5u"
STRICT_OPTION = ".option reltol=1e-4 vntol=1e-6"
STEP_LIMIT = "2n"
LADDER = ((FAST_OPTION, None), (FAST_OPTION, STEP_LIMIT), (STRICT_OPTION, STEP_LIMIT))
STOPPED_LOGS = ("fast", "rerun1")


def edited(lines, edits):
    """The deck's lines with each line `old` of `edits` replaced, where it must stand `count` times."""
    lines = list(lines)
    for old, (new, count) in edits.items():
        places = [k for k, line in enumerate(lines) if line.strip() == old]
        if len(places) != count:
            raise BenchError(f"mod_dc.sp holds '{old}' {len(places)} times, expected {count}")
        for place in places:
            lines[place] = new
    return lines


def run(folder, name, title, header, netlist, environment, edits):
    """mod_dc.sp with `edits`, fast settings first; returns the log and how many reruns it took (0 to 2).

    A run that stops on a too-small time step keeps its log as NAME_fast.log
    or NAME_rerun1.log, and the next settings run; a stop with the strict
    pair fails.
    """
    lines = bench_text(BENCHES / "mod_dc.sp")
    top = [f"{name}: {title}", f'.include "{header}"', f'.include "{netlist}"']

    def simulate(option, limit):
        changes = dict(edits)
        if option != FAST_OPTION:
            changes[FAST_OPTION] = (option, 1)
        if limit:
            tran = edits.get(FAST_TRAN, (FAST_TRAN, 1))[0]
            changes[FAST_TRAN] = (f"{tran} 0 {limit}", 1)
        text = run_deck(folder, name, [*top, *edited(lines, changes)], environment)
        if "mod_dc: the run stopped" in text:
            raise BenchError(f"{name}.log: the run stopped early")
        return text

    for reruns, (option, limit) in enumerate(LADDER):
        try:
            return simulate(option, limit), reruns
        except BenchError:
            log = folder / f"{name}.log"
            if reruns == len(LADDER) - 1 or not log.exists() or \
                    "timestep too small" not in log.read_text(errors="replace").lower():
                raise
            log.rename(folder / f"{name}_{STOPPED_LOGS[reruns]}.log")
    raise BenchError(f"{name}: no settings left")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vin = float(os.environ["SIGNOFF_VIN"])
        text, reruns = run(folder, "mod_dc", "the modulator's DC conversion", os.environ["SIGNOFF_HEADER"],
                           os.environ["SIGNOFF_NETLIST"], dict(os.environ),
                           {".param vin=0": (f".param vin={vin:g}", 1)})
        found = figures(text)
        if "idd_ua" not in found:
            raise BenchError("mod_dc.log: no idd_ua")
        lines = dcmean.report(str(folder), vdd, vin)
    except (BenchError, RecordError, ValueError, KeyError, OSError) as error:
        print(f"Error: {error}")
        return 1
    print(f"strict_rerun = {reruns}")
    print(f"idd_ua = {found['idd_ua']:.4f}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
