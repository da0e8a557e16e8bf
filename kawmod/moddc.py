"""Command bench of the modulator's DC runs on transistors."""

import os
import sys
from pathlib import Path

from kawmod import dcmean
from kawmod.loopbench import BENCHES, BenchError, bench_text, figures, run_deck
from kawmod.records import RecordError

# The deck's fast settings, and the settings of the reruns, each with a 2 ns
# step limit on the tran line, for a run that the settings before stop on a
# too-small time step: first vntol 1e-5, which carried hand-run copies of
# the +0.25 V run through at all three corners in about 1,200 CPU seconds
# each against 2,644 for the strict pair at ss_cold (cost page, Where the
# fast settings stop, run 1, on that section's deck), then the strict pair.
FAST_OPTION = ".option reltol=1e-3 vntol=1e-5"
FAST_TRAN = ".tran 10n 112.5u"
RERUN_OPTIONS = (".option reltol=1e-4 vntol=1e-5", ".option reltol=1e-4 vntol=1e-6")
STRICT_OPTION = RERUN_OPTIONS[-1]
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

    def simulate(option):
        changes = dict(edits)
        if option != FAST_OPTION:
            tran = edits.get(FAST_TRAN, (FAST_TRAN, 1))[0]
            changes[FAST_OPTION] = (option, 1)
            changes[FAST_TRAN] = (f"{tran} 0 2n", 1)
        text = run_deck(folder, name, [*top, *edited(lines, changes)], environment)
        if "mod_dc: the run stopped" in text:
            raise BenchError(f"{name}.log: the run stopped early")
        return text

    for reruns, option in enumerate((FAST_OPTION, *RERUN_OPTIONS)):
        try:
            return simulate(option), reruns
        except BenchError:
            log = folder / f"{name}.log"
            if option == STRICT_OPTION or not log.exists() or \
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
