import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kawmod import cosim, loopbench
from test_loop import FREQ, macromodel

ROOT = Path(__file__).resolve().parent.parent

INTEGRATOR = """* test integrator
.subckt integ9 VDD VSS IN OUTP OUTN
+ IB
xota VDD VSS VGP VGN OUTP OUTN CMC IB VBC ota2
xcmfb OUTP OUTN CMC VCMO VBC P1 P2 VDD VSS cmfb
cip VGN OUTP 1p
.ends integ9
"""


def write_probe(folder, stem, **model):
    run = macromodel(**model)
    with open(folder / f"{stem}_v.txt", "w") as handle:
        for k, f in enumerate(FREQ):
            words = []
            for value in (run["v_drive"][k], run["v_gate"][k], run["v_out"][k]):
                words += [f, value.real, value.imag]
            handle.write(" ".join(f"{word:.12e}" for word in words) + "\n")
    with open(folder / f"{stem}_i.txt", "w") as handle:
        for k, f in enumerate(FREQ):
            value = run["i_gate"][k]
            handle.write(f"{f:.12e} {value.real:.12e} {value.imag:.12e}\n")


def test_probed_copy_splits_the_ota_inputs():
    text = loopbench.probed_copy(INTEGRATOR, "integ9", "ota2")
    lines = text.strip().split("\n")
    assert lines[0].split() == [".subckt", "integ9_probed", "VDD", "VSS", "IN", "OUTP", "OUTN", "IB",
                                "VGP", "VGN", "VGP_ota", "VGN_ota", "CMC", "CMC_ota"]
    assert "xota VDD VSS VGP_ota VGN_ota OUTP OUTN CMC_ota IB VBC ota2" in lines
    assert "xcmfb OUTP OUTN CMC VCMO VBC P1 P2 VDD VSS cmfb" in lines
    assert "cip VGN OUTP 1p" in lines
    assert lines[-1] == ".ends integ9_probed"


@pytest.mark.parametrize("text", [
    INTEGRATOR.replace("ota2\n", "ota1\n"),
    INTEGRATOR.replace("cip VGN", "xota2 VDD VSS A B C D E F G ota2\ncip VGN"),
    INTEGRATOR.replace(".ends integ9\n", ""),
    INTEGRATOR.replace("IB VBC ota2", "IB ota2"),
    INTEGRATOR.replace("integ9", "integ8"),
])
def test_probed_copy_refuses_a_changed_integrator(text):
    with pytest.raises(loopbench.BenchError):
        loopbench.probed_copy(text, "integ9", "ota2")


@pytest.mark.parametrize("order", [("phi1", "phi2"), ("phi2", "phi1")])
def test_report_takes_the_lower_phase(tmp_path, order):
    # cs = 0 stands for the phi1 configuration: higher feedback factor, less margin
    worse, better = order
    write_probe(tmp_path, f"dm2_{worse}", cs=0.0, pole=60e6)
    write_probe(tmp_path, f"dm2_{better}")
    found = loopbench.report("ota2_ac", tmp_path, {}, {})
    assert found[f"dm2_pm_{better}_deg"] == pytest.approx(82, abs=2)
    assert found[f"dm2_pm_{worse}_deg"] < 75
    assert found["pm_deg"] == found[f"dm2_pm_{worse}_deg"]
    assert found["dc_gain_db"] == pytest.approx(69, abs=0.5)
    assert found["ugb_mhz"] == pytest.approx(min(found["dm2_ugb_phi1_mhz"], found["dm2_ugb_phi2_mhz"]))


def test_report_refuses_a_missing_or_garbled_record(tmp_path):
    write_probe(tmp_path, "dm1_phi2")
    with pytest.raises(OSError):
        loopbench.report("ota2_ac", tmp_path, {}, {})
    write_probe(tmp_path, "dm2_phi1")
    write_probe(tmp_path, "dm2_phi2")
    lines = (tmp_path / "dm2_phi2_i.txt").read_text().split("\n")
    (tmp_path / "dm2_phi2_i.txt").write_text("\n".join(lines[:-10]) + "\n")
    with pytest.raises(loopbench.BenchError):
        loopbench.report("ota2_ac", tmp_path, {}, {})
    (tmp_path / "dm2_phi2_i.txt").write_text("\n".join(lines).replace("e+", "x+", 1))
    with pytest.raises(ValueError):
        loopbench.report("ota2_ac", tmp_path, {}, {})


LEVELS = {"tran_vg1_cm": 0.300, "tran_out1_cm": 0.600, "tran_cc1": 0.3, "tran_cc2": 0.2, "seed_cc2": 0.2,
          "tran_vg1_drift_mv": 0.1, "tran_out1_drift_mv": 0.2, "tran_cc1_drift_mv": 0.3}


@pytest.mark.parametrize("worst", ["phi1", "phi2"])
def test_operating_point_error_is_the_largest(worst):
    ac = {"ac_vg1_cm_phi1": 0.302, "ac_out1_cm_phi1": 0.599, "ac_vg1_cm_phi2": 0.302, "ac_out1_cm_phi2": 0.599}
    ac[f"ac_out1_cm_{worst}"] = 0.612
    found = loopbench.operating_point(LEVELS, ac)
    assert found[f"out1_cm_{worst}_error_mv"] == pytest.approx(12)
    assert found["op_error_mv"] == pytest.approx(12)


def test_operating_point_leaves_out_the_forced_virtual_grounds():
    # the closure holds the virtual grounds, so a distance there is no figure of the row
    ac = {"ac_vg1_cm_phi1": 0.330, "ac_out1_cm_phi1": 0.601, "ac_vg1_cm_phi2": 0.330, "ac_out1_cm_phi2": 0.598}
    found = loopbench.operating_point(LEVELS, ac)
    assert found["op_error_mv"] == pytest.approx(2)
    assert not any(key.startswith("vg1_cm_phi") for key in found)


def test_operating_point_needs_every_level():
    ac = {"ac_vg1_cm_phi1": 0.3, "ac_out1_cm_phi1": 0.6, "ac_vg1_cm_phi2": 0.3}
    with pytest.raises(loopbench.BenchError):
        loopbench.operating_point(LEVELS, ac)


def test_drift_within_the_bound_is_the_largest():
    assert loopbench.check_drift(LEVELS) == pytest.approx(0.3)


@pytest.mark.parametrize("name", ["vg1", "out1", "cc1"])
def test_drift_beyond_the_bound_fails(name):
    levels = LEVELS | {f"tran_{name}_drift_mv": loopbench.DRIFT_LIMIT_MV * 1.5}
    with pytest.raises(loopbench.BenchError, match="still drifts"):
        loopbench.check_drift(levels)
    with pytest.raises(loopbench.BenchError):
        loopbench.check_drift(LEVELS | {f"tran_{name}_drift_mv": math.nan})


def test_figures_and_errors_from_a_log():
    text = "Note: x\nac_vg1_cm_phi1 = 0.3036\nvalue = nan\nbad = 1 2\n"
    found = loopbench.figures(text)
    assert sorted(found) == ["ac_vg1_cm_phi1", "value"]
    assert found["ac_vg1_cm_phi1"] == 0.3036 and math.isnan(found["value"])
    loopbench.check_log(text, "run.log")
    for failure in ("Error: no such vector x", "doAnalyses: TRAN:  Timestep too small; trouble",
                    "meas tran vg1_avg avg x failed!"):
        with pytest.raises(loopbench.BenchError):
            loopbench.check_log(text + failure + "\n", "run.log")


def test_main_fails_without_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert loopbench.main(["ota1_ac"]) == 1
    assert "Error" in capsys.readouterr().out
    assert loopbench.main([]) == 2


FLAT = """* extracted integ9
.subckt integ9 VDD VSS IN OUTP OUTN IB
X1 tail vgp fp tail sg13_lv_pmos w=6u l=1u
X2 fn vgn tail tail sg13_lv_pmos w=6u l=1u
X3 fp cmc VSS VSS sg13_lv_nmos w=4u l=4u
X4 vgp rst vgn VSS sg13_lv_nmos w=2u l=0.4u
Cw1 vgp OUTN 1f
.ends
"""


def test_probed_copy_of_a_flat_cell_moves_only_the_gates():
    text = loopbench.probed_copy(FLAT, "integ9", "ota2", INTEGRATOR)
    lines = text.strip().split("\n")
    assert lines[0].split()[-6:] == ["VGP", "VGN", "VGP_ota", "VGN_ota", "CMC", "CMC_ota"]
    assert "X1 tail VGP_ota fp tail sg13_lv_pmos w=6u l=1u" in lines
    assert "X2 fn VGN_ota tail tail sg13_lv_pmos w=6u l=1u" in lines
    assert "X3 fp CMC_ota VSS VSS sg13_lv_nmos w=4u l=4u" in lines
    assert "X4 vgp rst vgn VSS sg13_lv_nmos w=2u l=0.4u" in lines
    assert "Cw1 vgp OUTN 1f" in lines


def test_probed_copy_of_a_flat_cell_needs_the_gates_and_the_schematic():
    with pytest.raises(loopbench.BenchError):
        loopbench.probed_copy(FLAT, "integ9", "ota2")
    with pytest.raises(loopbench.BenchError):
        loopbench.probed_copy(FLAT.replace("fp cmc VSS", "fp vbc VSS"), "integ9", "ota2", INTEGRATOR)


def _instance(text, name):
    """Nodes of the instance line `name` in `text`, joined over continuation lines."""
    for line in loopbench._joined(text).split("\n"):
        words = line.split()
        if words and words[0].lower() == name:
            return [word.lower() for word in words[1:-1] if "=" not in word]
    raise AssertionError(f"no instance {name}")


def _subckt_ports(text, cell):
    match = re.search(rf"(?im)^\**\.subckt\s+{cell}\s+(.*)$", loopbench._joined(text))
    assert match, f"no subcircuit {cell}"
    return [word.lower() for word in match[1].split() if "=" not in word]


def _clkgen():
    """The clock generator's ports and the nets of its devices, from the xschem netlist."""
    text = (ROOT / "build" / "xschem" / "clkgen.spice").read_text()
    nets = {word.lower() for line in text.split("\n") if line[:1] in "xX" for word in line.split()[1:]}
    return _subckt_ports(text, "clkgen"), nets


def _hinted(line):
    assert line.startswith(".nodeset ")
    return dict(re.findall(r"v\(([^)]+)\)=(\S+)", line))


def test_clock_hints_name_nets_of_the_rig():
    # every hint must land on a net that exists, or ngspice drops it with a warning
    ports, nets = _clkgen()
    rig = (loopbench.BENCHES / "integ1_rig.sp").read_text()
    on_rig = dict(zip(ports, _instance(rig, "xclk")))
    rig_ports = _subckt_ports(rig, "integ1_rig")
    top = dict(zip(rig_ports, _instance((loopbench.BENCHES / "loop_tran.sp").read_text(), "xrig")))
    expected = {}
    for node, level in loopbench.CLOCK_LEVELS.items():
        if node in ports:
            net = on_rig[node]
            name = top[net] if net in rig_ports else f"xrig.{net}"
        else:
            assert node in nets, f"clkgen has no net {node}"
            name = f"xrig.xclk.{node}"
        expected[name] = f"{level * 1.08:g}"
    hints = _hinted(loopbench.clock_nodeset(1.08, loopbench.RIG_CLOCK, loopbench.RIG_CLOCK_NETS))
    assert hints == expected
    assert {"p1", "p2", "p2d", "xrig.p1d", "xrig.xclk.clkb"} <= set(hints)
    assert set(loopbench.CLOCK_GENERATOR_PORTS) == {node for node in loopbench.CLOCK_LEVELS if node in ports}


def test_clock_hints_of_the_cosimulation_deck():
    ports, _ = _clkgen()
    deck = (ROOT / "benches" / "cal_cosim.sp").read_text()
    on_deck = dict(zip(ports, _instance(deck, "xclk")))
    hints = _hinted(loopbench.clock_nodeset(1.2, "xclk", cosim.CLOCK_NETS))
    assert hints == {(on_deck[node] if node in ports else f"xclk.{node}"): f"{level * 1.2:g}"
                     for node, level in loopbench.CLOCK_LEVELS.items()}


def test_clock_hints_need_every_port():
    with pytest.raises(loopbench.BenchError):
        loopbench.clock_nodeset(1.2, "xclk", {"p1": "p1", "p2": "p2", "p2d": "p2d"})


def test_dropped_hints_fail():
    log = ("Warning : Nodeset on non-existent node - xrig.xclk.p1, ignored\n"
           "   Please check line .nodeset v(xrig.xclk.p1)=0\n"
           "Warning : Nodeset on non-existent node - xrig.xclk.p2d, ignored\n")
    with pytest.raises(loopbench.BenchError, match=r"xrig\.xclk\.p1, xrig\.xclk\.p2d"):
        loopbench.check_hints(log, "loop_tran.log")
    loopbench.check_hints("Note: Starting dynamic gmin stepping\n", "loop_tran.log")


def test_run_deck_refuses_a_dropped_hint(tmp_path, monkeypatch):
    """Every deck that run_deck simulates is read for dropped hints, not only the rig's."""
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Warning : Nodeset on non-existent node - xdut.x1p, ignored'\n")
    fake.chmod(0o755)
    environment = {"PATH": f"{tools}:/usr/bin:/bin"}
    with pytest.raises(loopbench.BenchError, match=r"mod_dc\.log: ngspice ignored the nodeset on xdut\.x1p"):
        loopbench.run_deck(tmp_path, "mod_dc", ["title", ".end"], environment)


def _control_block():
    text = (loopbench.BENCHES / "loop_tran.sp").read_text()
    return text[text.index(".control"):]


def test_early_stop_bound_is_the_refused_drift():
    # the deck stops where kawmod.loopbench would accept the run, never earlier
    calm = re.search(r"let calm = (.*)", _control_block())[1]
    bounds = re.findall(r"_drift_mv <= (\S+?)\)", calm)
    assert sorted(re.findall(r"(\w+)_drift_mv <=", calm)) == sorted(loopbench.DRIFTS)
    assert [float(bound) for bound in bounds] == [loopbench.DRIFT_LIMIT_MV] * len(loopbench.DRIFTS)


# The control block of loop_tran.sp on sources in place of the rig: x1's
# common mode settles as exp(-t / tau), the other levels stand still.
NAMES = {"xrig.xint1.xcore.vgp": "vg", "xrig.xint1.xcore.vgn": "vg", "xrig.xint1.xcore.cmc": "cm",
         "xrig.x2load_p": "cm", "xrig.x2load_n": "cm", "xrig.xint2.cmc": "cm"}


def _stopped_at(tmp_path, tau):
    block = _control_block()
    for name, source in NAMES.items():
        block = block.replace(name, source)
    deck = tmp_path / "stop.sp"
    deck.write_text("control block of loop_tran on sources\n"
                    "vdd vdd 0 1.2\nvp2 p2 0 pulse(1.2 0 10n 1n 1n 380n 781.25n)\n"
                    f"vx1p x1p 0 exp(0.6 1.0 0 1n 0 {tau})\nvx1n x1n 0 0.6\nvvg vg 0 0.3\nvcm cm 0 0.3\n"
                    ".tran 0.5n 36.8u 0 2n\n" + block + ".end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = loopbench.figures(done.stdout)
    return found["tran_cycles"], found["tran_out1_drift_mv"]


def test_run_stops_at_two_calm_checkpoints(tmp_path):
    # settled to well under 1 mV in two cycles by the 16th: read at the 20th
    cycles, drift = _stopped_at(tmp_path, "2u")
    assert cycles == 20 and drift <= loopbench.DRIFT_LIMIT_MV


def test_run_that_never_settles_goes_to_48_cycles(tmp_path):
    # x1's common mode still 0.14 V from its end at 37 us with tau 100 us: still moving, so the whole run, and the bench refuses it
    cycles, drift = _stopped_at(tmp_path, "100u")
    assert cycles == 48 and drift > loopbench.DRIFT_LIMIT_MV
    levels = LEVELS | {"tran_out1_drift_mv": drift}
    with pytest.raises(loopbench.BenchError, match="still drifts"):
        loopbench.check_drift(levels)


def _hints(text):
    """Node names of every .nodeset and .ic in a deck."""
    return [name.lower() for line in loopbench._joined(text).split("\n")
            if re.match(r"\.(nodeset|ic)\b", line, re.I) for name in re.findall(r"v\(([^)]+)\)", line)]


@pytest.mark.parametrize("deck", sorted(path.name for path in (ROOT / "benches").glob("*.sp")
                                        if re.search(r"(?im)^\.(nodeset|ic)\b.*xclk\.", path.read_text())))
def test_bench_clock_hints_name_inner_nets(deck):
    # a hint on one of the generator's ports names no node, so ngspice drops it with only a warning
    ports, nets = _clkgen()
    text = (ROOT / "benches" / deck).read_text()
    on_deck = _instance(text, "xclk")
    elements = {word.lower() for line in loopbench._joined(text).split("\n")
                if line[:1].isalpha() for word in line.split()[1:]}
    for name in _hints(text):
        if name.startswith("xclk."):
            node = name.split(".", 1)[1]
            assert node not in ports and node in nets, f"{deck}: {name} is no inner net of clkgen"
        elif "." not in name:
            assert name in elements or name in on_deck, f"{deck}: no net {name}"
