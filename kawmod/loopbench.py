"""Command bench for the OTA loops inside their integrators."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from kawmod import loop

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SPLIT_PORTS = ("INP", "INN", "CMC")
INTEGRATORS = {"int1core": "ota1", "integ2": "ota2"}
OTA_PORTS = {
    "ota1": "VDD VSS INP INN OUTP OUTN CMC IB FP FN VBC".split(),
    "ota2": "VDD VSS INP INN OUTP OUTN CMC IB VBC".split(),
}

PROBES = {"ota1_ac": ["dm1"], "ota2_ac": ["dm2"], "cm_loops": ["cm1", "cm2"]}

# OTA1 is also run with its virtual grounds at VCMI +- 0.12 V, where the
# input common mode moves them at the ends of its range.
PHASES = {"dm1": ("phi1", "phi2", "phi2_vghigh", "phi2_vglow")}


# The clock generator's operating point fails at ss_cold without hints, and
# .nodeset takes numbers only, so the levels at CLK low are written per corner.
CLOCK_LEVELS = {"clkb": 1, "a1": 0, "p1": 0, "p1d": 0, "f1": 0, "a2": 1, "p2": 1, "p2d": 1, "f2": 1}
# Of those, the generator's ports, which have the names of the nets they
# join outside it; ngspice drops a hint on xclk.p1 as a node that does not
# exist (build/xschem/clkgen.spice has the inner names).
CLOCK_GENERATOR_PORTS = ("p1", "p1d", "p2", "p2d")
# Where the rig's clock generator and its port nets lie in loop_tran.sp:
# integ1_rig passes P1, P2 and P2D out as ports, and keeps p1d inside.
RIG_CLOCK = "xrig.xclk"
RIG_CLOCK_NETS = {"p1": "p1", "p1d": "xrig.p1d", "p2": "p2", "p2d": "p2d"}

# ngspice ignores a hint or an initial condition on a node that does not
# exist, with only this warning
DROPPED_HINT = re.compile(r"^Warning\s*:\s*(Nodeset|IC) on non-existent node - (\S+?),? ignored", re.M | re.I)

# The rig's operating point at ss_cold fails in the bias cell without hints
# (gmin and source stepping both give up), and the hint on its start-up node
# decides it. The seed run solves the bias cell with less around it, so its
# levels at the corner are written as .nodeset in the rig decks.
BIAS_NODES = ("nbias", "pbias", "ncas", "ncas_mid", "start", "degen")

# The switched run's levels close about a quarter of their remaining
# distance every two cycles at ss_cold, so a level still lies about three
# times its last two-cycle drift from where it ends. 1 mV keeps that within
# about 3 mV, under a third of ota1_ac_op's 10 mV. loop_tran.sp stops its
# run early on the same bound.
DRIFT_LIMIT_MV = 1.0
DRIFTS = {"vg1": "int1's virtual-ground common mode", "out1": "x1's common mode", "cc1": "int1's CMFB voltage"}

NGSPICE_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
    r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
    r"^Too (few|many) parameters for subcircuit|\bfailed!", re.M)


class BenchError(RuntimeError):
    pass


def _joined(text):
    return re.sub(r"\n\+", " ", text)


def subckt_body(text, cell):
    """The joined lines of `cell` in `text`, from its .subckt line to its .ends."""
    lines = _joined(text).split("\n")
    start = next((k for k, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{cell}\s", line, re.I)), None)
    if start is None:
        raise BenchError(f"no subcircuit {cell}")
    end = next((k for k in range(start, len(lines)) if re.match(r"\.ends\b", lines[k], re.I)), None)
    if end is None:
        raise BenchError(f"subcircuit {cell} never ends")
    return lines[start:end]


def ota_nets(text, cell, ota):
    """Index of the OTA instance in `cell` and its nodes by port name."""
    body = subckt_body(text, cell)[1:]
    instances = [k for k, line in enumerate(body)
                 if line.split() and line.split()[0][0] in "xX" and line.split()[-1].lower() == ota]
    if len(instances) != 1:
        raise BenchError(f"{cell} holds {len(instances)} instances of {ota}, expected one")
    nodes = body[instances[0]].split()[1:-1]
    ports = OTA_PORTS[ota]
    if len(nodes) != len(ports):
        raise BenchError(f"{ota} in {cell} has {len(nodes)} nodes, its symbol {len(ports)}")
    return instances[0], dict(zip(ports, nodes))


def probed_copy(text, cell, ota, schematic=None):
    """Return the integrator `cell` from `text` as `cell`_probed with its OTA's inputs split.

    The gates of an OTA's input pair are one net with the virtual ground in
    the integrator, so a Tian probe needs this copy, written into the run
    folder from the netlist that is simulated so that it never drifts from it.
    In a hierarchical netlist the OTA instance gets new nets. An extracted
    cell is flat: there the transistors whose gates sit on the nets that the
    schematic's OTA instance names get them, and `schematic` gives those names.

    The OTA keeps its own names for VDD, OUTP and the rest. Its INP, INN and
    CMC nets become new nets on the OTA side, and the extra ports are, in
    order, the virtual grounds (INP side, INN side), the OTA's gates on the
    same sides, CMC on the CMFB side and CMC on the OTA side.
    """
    lines = subckt_body(text, cell)
    body = lines[1:]
    used = {word.lower() for line in lines for word in line.split()}
    flat = not any(line.split() and line.split()[-1].lower() == ota for line in body)
    if flat:
        if schematic is None:
            raise BenchError(f"{cell} holds no instance of {ota}")
        named = ota_nets(schematic, cell, ota)[1]
    else:
        index, named = ota_nets(text, cell, ota)
    fresh = {}
    for port in SPLIT_PORTS:
        name = f"{named[port]}_ota"
        if name.lower() in used:
            raise BenchError(f"{cell} already has a net {name}")
        fresh[port] = name
    if flat:
        gates = {named[port].lower(): fresh[port] for port in SPLIT_PORTS}
        moved = dict.fromkeys(gates.values(), 0)
        for k, line in enumerate(body):
            words = line.split()
            nodes = [word for word in words[1:] if "=" not in word]
            if words and words[0][0] in "xX" and nodes[-1].startswith("sg13_") and len(nodes) == 5 \
                    and nodes[1].lower() in gates:
                new_gate = gates[nodes[1].lower()]
                moved[new_gate] += 1
                position = words.index(nodes[1], 2)
                body[k] = " ".join(words[:position] + [new_gate] + words[position + 1:])
        if missing := [net for net, count in moved.items() if count == 0]:
            raise BenchError(f"{cell}: no transistor gate on the nets that become {', '.join(missing)}")
    else:
        words = body[index].split()
        ports = OTA_PORTS[ota]
        nodes = [fresh.get(port, named[port]) for port in ports]
        body[index] = " ".join([words[0], *nodes, words[-1]])
    header = lines[0].split()
    extra = [named["INP"], named["INN"], fresh["INP"], fresh["INN"], named["CMC"], fresh["CMC"]]
    header = [".subckt", f"{cell}_probed", *header[2:], *extra]
    return "\n".join([" ".join(header), *body, f".ends {cell}_probed"]) + "\n"


def integrator_copy(netlist, cell, ota):
    """The probed copy from the simulated netlist where it holds the cell (drawn), else from spice/."""
    schematic = (ROOT / "spice" / f"{cell}.sp").read_text()
    if re.search(rf"^\.subckt\s+{cell}\s", netlist, re.I | re.M):
        return probed_copy(netlist, cell, ota, schematic)
    return probed_copy(schematic, cell, ota)


def check_log(text, where):
    found = NGSPICE_ERROR.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
        raise BenchError(f"{where}: ngspice reported '{line.strip()}'")


def figures(text):
    """Every `name = number` line that the deck echoed."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


def run_deck(folder, name, parts, environment):
    """Write the parts as one deck in the run folder and simulate it; return the log text."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(parts) + "\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, env=environment)
    text = log.read_text(errors="replace")
    check_log(text, log.name)
    check_hints(text, log.name)
    if done.returncode:
        raise BenchError(f"{log.name}: ngspice exited with {done.returncode}")
    return text


# reltol and step limit of the short transistor runs that allow them, and
# the DC run's strict pair for a run that the fast pair stops on a
# too-small time step
FAST_SETTINGS = (1e-3, 20e-9)
STRICT_SETTINGS = (1e-4, 2e-9)


def strict_if_stopped(folder, name, simulate):
    """simulate(FAST_SETTINGS), or simulate(STRICT_SETTINGS) where ngspice stopped the first on a too-small time step.

    simulate runs the deck `name` in `folder`; the stopped run's log is kept
    as NAME_fast.log. Returns simulate's result and whether it needed the
    strict settings.
    """
    try:
        return simulate(FAST_SETTINGS), False
    except BenchError:
        log = folder / f"{name}.log"
        if not log.exists() or "timestep too small" not in log.read_text(errors="replace").lower():
            raise
        log.rename(folder / f"{name}_fast.log")
    return simulate(STRICT_SETTINGS), True


def run_bench(folder, name, title, path, header, netlist, environment, extra=()):
    """Simulate the bench deck at `path` with the run's header and netlist, `extra` lines ahead of it."""
    parts = [f"{name}: {title}", f'.include "{header}"', f'.include "{netlist}"', *extra, *bench_text(path)]
    return run_deck(folder, name, parts, environment)


def bench_text(path):
    """A bench deck without its title, with its includes made absolute."""
    lines = path.read_text().split("\n")[1:]
    out = []
    for line in lines:
        match = re.match(r"""\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            line = f'.include "{(path.parent / match[1]).resolve()}"'
        if line.strip().lower() != ".end":
            out.append(line)
    return out


def switched_levels(folder, header, netlist, environment):
    """Phi2 averages of the switched run, after an operating point that seeds its start."""
    top = [f'.include "{header}"', f'.include "{netlist}"']
    seeds = figures(run_deck(folder, "loop_seed", ["loop_seed: operating point for the switched run", *top,
                                                   *bench_text(BENCHES / "loop_seed.sp")], environment))
    wanted = ("vcmo", "vcmi", "vbc1", "vbc2")
    bias = [f"bias_{node}" for node in BIAS_NODES]
    if missing := [name for name in (*wanted, *bias) if name not in seeds]:
        raise BenchError(f"loop_seed.log: no value of {', '.join(missing)}")
    start = [f".param {name}_seed={seeds[name]:.6g}" for name in wanted]
    supply = float(environment["SIGNOFF_VDD"])
    start.append(clock_nodeset(supply, RIG_CLOCK, RIG_CLOCK_NETS))
    start.append(bias_nodeset(seeds, "xrig.xbias"))
    text = run_deck(folder, "loop_tran", ["loop_tran: switched int1 and int2", *top, *start,
                                          *bench_text(BENCHES / "loop_tran.sp")], environment)
    levels = figures(text)
    wanted = ("tran_cycles", "tran_vg1_cm", "tran_out1_cm", "tran_cc1", "tran_cc2",
              *(f"tran_{name}_drift_mv" for name in DRIFTS))
    if missing := [name for name in wanted if name not in levels]:
        raise BenchError(f"loop_tran.log: no value of {', '.join(missing)}")
    levels["tran_drift_mv"] = check_drift(levels)

    # The rig holds int2 in reset, so its Cc is taken at the CMFB's refresh
    # level, VCMO - VBC, where the switched CMFB settles without charge injection.
    levels["seed_cc2"] = seeds["vcmo"] - seeds["vbc2"]
    levels["seed_vcmi"] = seeds["vcmi"]
    levels["seed_vcmo"] = seeds["vcmo"]
    levels |= {name: seeds[name] for name in bias}
    return levels


def check_drift(levels):
    """The largest drift of the switched run's levels over its last two cycles, refused above DRIFT_LIMIT_MV."""
    drifts = {name: levels[f"tran_{name}_drift_mv"] for name in DRIFTS}
    if unread := [name for name, drift in drifts.items() if not math.isfinite(drift)]:
        raise BenchError(f"loop_tran: the drift of {', '.join(DRIFTS[name] for name in unread)} is not a number")
    name, drift = max(drifts.items(), key=lambda pair: pair[1])
    if drift > DRIFT_LIMIT_MV:
        raise BenchError(f"loop_tran: {DRIFTS[name]} still drifts {drift:.3f} mV over the last two cycles of the "
                         f"switched run, more than {DRIFT_LIMIT_MV:g} mV, so the run has not reached an operating point")
    return drift


def clock_nodeset(supply, instance, ports):
    """Hints for the clock generator `instance` at CLK low; `ports` names the deck's nets on its ports."""
    if set(ports) != set(CLOCK_GENERATOR_PORTS):
        raise BenchError(f"the clock hints need the nets of ports {', '.join(CLOCK_GENERATOR_PORTS)}")
    return ".nodeset " + " ".join(f"v({ports[node] if node in ports else f'{instance}.{node}'})={level * supply:g}"
                                  for node, level in CLOCK_LEVELS.items())


def check_hints(text, where):
    """Refuse a log in which ngspice dropped a .nodeset or .ic on a node that does not exist."""
    if dropped := DROPPED_HINT.findall(text):
        raise BenchError(f"{where}: ngspice ignored the {dropped[0][0].lower()} on "
                         f"{', '.join(node for _, node in dropped)}, no such node")


def bias_nodeset(seeds, instance):
    """Hints for the bias cell `instance` from the seed run's bias_ levels."""
    return ".nodeset " + " ".join(f"v({instance}.{node})={seeds[f'bias_{node}']:.6g}" for node in BIAS_NODES)


def integrator_nodeset(levels):
    """Hints for loop_rig's integrator nodes at the levels where the switched run settled.

    Without them the rig's first operating point at ss_cold starts from
    zero on every OTA node, and whether gmin stepping reaches it depends on
    the order of the extracted core's devices: a netlist with the same
    connections and devices, only drawn differently, left it in NaN. int1
    takes the switched run's phi2 levels; int2, whose CMFB holds its outputs
    near VCMO, takes VCMO and VCMI.
    """
    out1, vg1 = levels["tran_out1_cm"], levels["tran_vg1_cm"]
    out2, vg2 = levels["seed_vcmo"], levels["seed_vcmi"]
    hints = {"x1p": out1, "x1n": out1, "vg1p": vg1, "vg1n": vg1, "cmc1": out1 - levels["tran_cc1"],
             "x2p": out2, "x2n": out2, "vg2p": vg2, "vg2n": vg2, "cmc2": out2 - levels["seed_cc2"]}
    return ".nodeset " + " ".join(f"v({node})={level:.6g}" for node, level in hints.items())


def rig_parts(folder, header, netlist, environment):
    """The switched run's levels, and the lines that put the probed integrators ahead of a loop_rig deck."""
    probed = folder / "integ_probed.sp"
    probed.write_text("".join(integrator_copy(netlist.read_text(), cell, ota)
                              for cell, ota in INTEGRATORS.items()))
    levels = switched_levels(folder, header, netlist, environment)
    parts = [f'.include "{header}"', f'.include "{netlist}"', f'.include "{probed}"',
             f".param ccvolt1={levels['tran_cc1']:.6g} ccvolt2={levels['seed_cc2']:.6g} "
             f"vcmi_level={levels['seed_vcmi']:.6g} vg1_level={levels['tran_vg1_cm']:.6g}",
             bias_nodeset(levels, "xbias"), integrator_nodeset(levels)]
    return levels, parts


def read_probe(folder, stem):
    """T, A and the frequencies from the voltage and current runs of one probe."""
    freq, (v_drive, v_gate, v_out) = loop.read_wrdata(folder / f"{stem}_v.txt", 3)
    freq_i, (i_gate,) = loop.read_wrdata(folder / f"{stem}_i.txt", 1)
    if freq.shape != freq_i.shape or not np.allclose(freq, freq_i):
        raise BenchError(f"{stem}: the two probe runs have different frequencies")
    gain = loop.loop_gain(freq, v_drive, v_gate, 1 - i_gate, i_gate)
    return freq, gain, -v_out / v_gate


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m kawmod.loopbench ota1_ac|ota2_ac|cm_loops", file=sys.stderr)
        return 2
    name = argv[0]
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        environment = dict(os.environ)

        levels, top = rig_parts(folder, header, netlist, environment)
        parts = [f"{name}: loop gains inside the integrators", *top, *bench_text(BENCHES / f"{name}.sp")]
        text = run_deck(folder, name, parts, environment)
        ac = figures(text)
        results = report(name, folder, levels, ac)
    except (BenchError, ValueError, KeyError, OSError) as error:
        print(f"Error: {error}")
        return 1
    for key, value in results.items():
        print(f"{key} = {value:.6g}")
    return 0


def report(name, folder, levels, ac):
    results = {}
    for probe in PROBES[name]:
        margins, gains, ugbs = [], [], []
        for phase in PHASES.get(probe, ("phi1", "phi2")):
            freq, gain, forward = read_probe(folder, f"{probe}_{phase}")
            margin = loop.phase_margin(freq, gain)
            crossing = loop.unity_crossing(freq, gain)
            results[f"{probe}_pm_{phase}_deg"] = margin
            results[f"{probe}_fc_{phase}_mhz"] = crossing / 1e6
            margins.append(margin)
            if probe.startswith("dm"):
                gains.append(loop.gain_db(freq, forward, at=10.0))
                ugbs.append(loop.unity_crossing(freq, forward))
                results[f"{probe}_gain_{phase}_db"] = gains[-1]
                results[f"{probe}_ugb_{phase}_mhz"] = ugbs[-1] / 1e6
        if probe.startswith("dm"):
            results["pm_deg"] = loop.worst(margins)
            results["dc_gain_db"] = loop.worst(gains)
            results["ugb_mhz"] = loop.worst(ugbs) / 1e6
        else:
            results[f"{probe}_pm_deg"] = loop.worst(margins)
    if name == "ota1_ac":
        results |= operating_point(levels, ac)
    for key in ("tran_drift_mv", "tran_cycles"):
        if key in levels:
            results[key] = levels[key]
    return results


def operating_point(levels, ac):
    """Distance of the AC bench's output common modes from the switched run's phi2 average.

    The closure holds the virtual grounds at the switched run's level, so
    only the output common mode, which the CMFB sets, is compared.
    """
    found = {}
    for phase in ("phi1", "phi2"):
        key = f"ac_out1_cm_{phase}"
        if key not in ac:
            raise BenchError(f"the AC run printed no {key}")
        found[f"out1_cm_{phase}_error_mv"] = abs(ac[key] - levels["tran_out1_cm"]) * 1e3
    found["op_error_mv"] = loop.worst(found.values(), lowest=False)
    for shifted in ("vghigh", "vglow"):
        key = f"ac_vg1_cm_phi2_{shifted}"
        if key in ac:
            found[f"vg1_cm_{shifted}"] = ac[key]
    for key in ("tran_vg1_cm", "tran_out1_cm", "tran_cc1", "tran_cc2", "seed_cc2",
                *(f"tran_{name}_drift_mv" for name in DRIFTS)):
        found[key] = levels[key]
    return found


if __name__ == "__main__":
    sys.exit(main())
