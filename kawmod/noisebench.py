"""Command bench of the noise estimate, on OTA1 inside the simulated int1core."""

import math
import os
import re
import sys
from pathlib import Path

from kawmod import noise
from kawmod.loopbench import BENCHES, BenchError, bench_text, figures, rig_parts, run_deck, subckt_body
from kawmod.records import RecordError

# A divider's measured temperature must lie within this ratio of the run's
RESISTOR_SPREAD = 1.25


def resistor_sizes(netlist, cell="int1core"):
    """Count of rppd instances in `cell` and their distinct sizes as (w, l) text, in order of appearance."""
    sizes = []
    count = 0
    for line in subckt_body(netlist, cell)[1:]:
        words = line.split()
        nodes = [word for word in words if "=" not in word]
        if not words or words[0][0] not in "xX" or nodes[-1].lower() != "rppd":
            continue
        count += 1
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if "w" not in values or "l" not in values:
            raise BenchError(f"{words[0]} in {cell} has no w or l")
        if (values["w"], values["l"]) not in sizes:
            sizes.append((values["w"], values["l"]))
    if not count:
        raise BenchError(f"{cell} holds no rppd, so nothing shows that its resistors make noise")
    return count, sizes


def resistor_deck(sizes):
    """A deck with one divider of two rppd a size, each giving its ohms and its noise temperature."""
    lines = []
    for k, (width, length) in enumerate(sizes):
        lines += [f"vrt{k} rt{k}_in 0 dc 0.1 ac 0",
                  f"xrt{k}a rt{k}_in rt{k}_mid 0 rppd w={width} l={length}",
                  f"xrt{k}b rt{k}_mid 0 0 rppd w={width} l={length}"]
    lines += [".control", "op"]
    lines += [f"let divider{k}_ohm = 0.1 / abs(i(vrt{k})) / 4" for k in range(len(sizes))]
    for k in range(len(sizes)):
        lines += [f"noise v(rt{k}_mid) vrt{k} lin 2 100k 110k", "setplot previous",
                  f"let kelvin{k} = mean(onoise_spectrum ^ 2) / (4 * 1.380649e-23 * op1.divider{k}_ohm)",
                  f'echo "resistor_kelvin_{k} = $&kelvin{k}"']
    lines += [".endc"]
    return lines


def resistor_kelvin(found, sizes, temp_c):
    """The dividers' temperatures, checked against the run's; the lowest is returned."""
    kelvin = temp_c + 273.15
    values = []
    for k, (width, length) in enumerate(sizes):
        name = f"resistor_kelvin_{k}"
        if name not in found:
            raise BenchError(f"the resistor check printed no {name}")
        value = found[name]
        if not math.isfinite(value) or not kelvin / RESISTOR_SPREAD <= value <= kelvin * RESISTOR_SPREAD:
            raise BenchError(f"rppd w={width} l={length} reads {value:g} K in .noise at {kelvin:g} K")
        values.append(value)
    return min(values)


def check_solver(text, where):
    """Refuse a log whose analyses did not all run on the sparse solver, because KLU gives wrong .noise results."""
    solvers = re.findall(r"Using (\S+) .*as Direct Linear Solver", text)
    if not solvers or any(solver.upper() != "SPARSE" for solver in solvers):
        raise BenchError(f"{where}: .noise must run on the sparse solver, found {', '.join(solvers) or 'none'}")


def run(folder, header, netlist, environment, name="noise"):
    """The noise terms of OTA1 in the extracted int1core at the corner, and the checks beside them."""
    folder, header, netlist = Path(folder), Path(header), Path(netlist)
    temp = float(environment["SIGNOFF_TEMP"])
    count, sizes = resistor_sizes(netlist.read_text())
    text = run_deck(folder, f"{name}_rppd", [f"{name}_rppd: rppd of int1core in .noise", f'.include "{header}"',
                                             *resistor_deck(sizes)], environment)
    check_solver(text, f"{name}_rppd.log")
    kelvin = resistor_kelvin(figures(text), sizes, temp)

    levels, top = rig_parts(folder, header, netlist, environment)
    text = run_deck(folder, name, [f"{name}: OTA1 in int1core, phi2 held, for the noise estimate", *top,
                                   *bench_text(BENCHES / "noise.sp")], environment)

    check_solver(text, f"{name}.log")
    try:
        terms = noise.measure(str(folder), temp)
    except RecordError as problem:
        raise BenchError(str(problem))
    found = figures(text)
    if "out_cm_mv" not in found:
        raise BenchError(f"{name}.log: no out_cm_mv")
    return terms | {"out_cm_mv": found["out_cm_mv"], "resistor_kelvin": kelvin, "rppd_count": count,
                    "tran_drift_mv": levels["tran_drift_mv"], "tran_cycles": levels["tran_cycles"]}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        terms = run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], dict(os.environ))
    except (BenchError, ValueError, KeyError, OSError) as error:
        print(f"Error: {error}")
        return 1
    print(f"out_cm_mv = {terms['out_cm_mv']:.3f}")
    print(f"rppd_count = {terms['rppd_count']}")
    print(f"resistor_kelvin = {terms['resistor_kelvin']:.1f}")
    print(f"tran_drift_mv = {terms['tran_drift_mv']:.3f}")
    print(f"tran_cycles = {terms['tran_cycles']:g}")
    noise.report(terms, "extracted core")
    return 0


if __name__ == "__main__":
    sys.exit(main())
