"""doc/offset.md from a `make offset` run: the row and each sample's error terms."""

import sys
from pathlib import Path

from kawmod import samples
from kawmod.mismatchdoc import render

COMMAND = ("signoff sim signoff/offset/offset.toml offset_cal --corner tt,ss_cold,ff_hot -j 8 "
           "--out build/offset")
FIGURES = [("offset_cal", ["vos_mv", "step_mv", "nearest_code", "code_clean", "code_plus", "code_minus",
                           "quantisation_mv", "dac_and_trim_mv", "residual_mv", "offset_mv"])]
INTRO = [
    "Each sample runs integ1 (drawn core extracted, every other cell from its schematic):",
    "OTA1's offset in calibration mode at codes 32, 0 and 63 gives vos_mv (normal mode, at",
    "mid code) and the step; the model's calibration (kawmod_cal with the model) searches",
    "with them; integ1 then runs in normal mode with the searched code and the DAC pattern of",
    "a zero input, and the drift of x1 gives the offset left (residual_mv), DAC unit mismatch",
    "included. quantisation_mv is what the trim leaves by the model, dac_and_trim_mv the rest.",
    "OTA2's and the comparator's offsets are not drawn on the same die by this bench, so the",
    "search also runs with the corner's worst of each from the mismatch results, at both",
    "signs (code_plus, code_minus); offset_mv is the largest residual over the codes found.",
    "A sample whose run stopped has no figures.",
]


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m kawmod.offsetdoc RUN_LOG OUT_FOLDER")
    text = render("Offset after calibration", "make offset (kawmod/offsetdoc.py)", COMMAND, INTRO, FIGURES,
                  Path(arguments[0]).read_text(), arguments[1])
    print(text.replace("\n## offset_cal\n", "\n" + worst_lines(Path(arguments[1]) / "spec") + "\n## offset_cal\n", 1),
          end="")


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


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ValueError, OSError) as problem:
        print(f"offsetdoc: {problem}", file=sys.stderr)
        sys.exit(1)
