"""Command benches of the model: SNDR, agreement with the transistors and calibration."""

import os
import sys
from pathlib import Path

from kawmod import modelparams
from kawmod.loopbench import BenchError


def corner_parameters(folder, with_g=True):
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    params = modelparams.measure(folder, header, netlist, dict(os.environ), with_g=with_g)
    for name, value in params.items():
        print(f"param_{name} = {value:.6g}")
    return params


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    modes = {"params": lambda folder: corner_parameters(folder)}
    if len(argv) != 1 or argv[0] not in modes:
        print(f"usage: python3 -m kawmod.modelbench {'|'.join(modes)}", file=sys.stderr)
        return 2
    try:
        modes[argv[0]](Path(os.environ["SIGNOFF_DIR"]))
    except (BenchError, ValueError, KeyError, OSError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
