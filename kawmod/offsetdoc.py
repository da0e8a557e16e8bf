"""The offset page from a run of offset_cal: the row and each sample's error terms."""

import sys
from pathlib import Path

from kawmod import samples
from kawmod.mismatchdoc import render

FIGURES = [("offset_cal", ["vos_cal_mv", "vos_mv", "step_mv", "shift_mv", "vos2_mv", "nearest_code", "code_plus",
                           "code_minus", "worst_code", "quantisation_mv", "dac_and_trim_mv", "residual_strict",
                           "offset_mv"])]
INTRO = [
    "Each sample runs integ1 with its drawn core extracted and every other cell from its",
    "schematic. OTA1's offset in calibration mode at code 32 (vos_cal_mv) comes from one reset",
    "and three integrating cycles. Operating points of OTA1 with the trim DAC give the bit",
    "weights as the steps that each bit makes about code 32 (step_mv is bit 0), the half-step",
    "shift under CALM (shift_mv), and one of OTA2 gives its offset (vos2_mv). These decks draw",
    "their own mismatch with the sample's seed, so they are a die of the same statistics rather",
    "than the transistors of the integ1 run. vos_mv is OTA1's offset in normal mode at code 32.",
    "The model's calibration (kawmod_cal with the model) searches with these figures and with",
    "the corner's worst middle-comparator threshold from the mismatch results at both signs",
    "(code_plus, code_minus). integ1 then runs in normal mode with each code found, in turn,",
    "under the DAC pattern that kawmod's thermometer code gives a zero input (unit 1 high,",
    "unit 3 low, unit 2 toggling), and the drift of x1 over two cycles gives the offset left,",
    "the difference of units 1 and 3 included, as in conversion. The sample's capacitor",
    "mismatch is drawn there as well. offset_mv is the largest over the codes (at worst_code),",
    "quantisation_mv what the trim leaves by the model there, and dac_and_trim_mv the rest. residual_strict is",
    "1 where the residual run stopped on a too-small time step with reltol 1e-3 and a 20 ns",
    "step limit and was run again with reltol 1e-4 and a 2 ns limit. A sample whose run stopped",
    "has no figures.",
]

TITLES = {
    "offset": ("Offset after calibration", []),
    "offset_cm": ("Offset after calibration at the ends of the input common mode",
                  ["These runs are at ff_hot with the input common mode at 0.5 V and 0.7 V in place of",
                   "0.6 V, as the design review asks. The procedure is the same."]),
}


def main(arguments):
    if len(arguments) != 4:
        raise SystemExit("usage: python3 -m kawmod.offsetdoc TARGET RUN_LOG OUT_FOLDER COMMAND")
    target, log, folder, command = arguments
    if target not in TITLES:
        raise SystemExit(f"offsetdoc: no page for target {target}")
    title, lead = TITLES[target]
    text = render(title, f"make {target} (kawmod/offsetdoc.py)", command, lead + INTRO, FIGURES,
                  Path(log).read_text(), folder)
    spec = Path(folder) / "spec"
    extra = worst_lines(spec) + "\n" + rest_lines(spec)
    print(text.replace("\n## offset_cal\n", "\n" + extra + "\n## offset_cal\n", 1), end="")


def worst_lines(spec):
    """The worst sample of each corner over the samples that gave figures."""
    lines = ["## Worst samples", ""]
    for corner, found in sorted(samples.collect(spec, "offset_cal").items()):
        measured = {number: values["offset_mv"] for number, values in found.items() if "offset_mv" in values}
        missing = sorted(set(found) - set(measured))
        if not measured:
            lines.append(f"- {corner}: no sample gave a figure")
            continue
        number = max(measured, key=measured.get)
        note = f"; no figure from sample{'s' if len(missing) > 1 else ''} {', '.join(map(str, missing))}" if missing else ""
        lines.append(f"- {corner}: {measured[number]:.3f} mV at sample {number}, over {len(measured)} samples{note}")
    return "\n".join(lines) + "\n"


def rest_lines(spec):
    """Mean, spread and sign count of dac_and_trim_mv, each corner and over all."""
    lines = ["## What is left besides the trim's quantisation", ""]
    every = []
    for corner, found in sorted(samples.collect(spec, "offset_cal").items()):
        values = [values["dac_and_trim_mv"] for values in found.values() if "dac_and_trim_mv" in values]
        every += values
        lines.append(f"- {corner}: {summary(values)}")
    lines.append(f"- all corners: {summary(every)}")
    return "\n".join(lines) + "\n"


def summary(values):
    if len(values) < 2:
        return f"{len(values)} sample{'s' if len(values) != 1 else ''} with a figure, too few for a spread"
    mean = sum(values) / len(values)
    sigma = (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5
    negative = sum(value < 0 for value in values)
    return (f"dac_and_trim_mv mean {mean:.3f} mV, sigma {sigma:.3f} mV, "
            f"{negative} of {len(values)} negative")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ValueError, OSError) as problem:
        print(f"offsetdoc: {problem}", file=sys.stderr)
        sys.exit(1)
