import pytest

from kawmod import loopbench, moddc


def _fake_ngspice(tmp_path, stops):
    decks = []

    def run_deck(folder, name, parts, environment):
        decks.append(parts)
        stopped = len(decks) <= stops
        text = "doAnalyses: TRAN:  Timestep too small; trouble with node \"refp\"\n" if stopped else "idd_ua = 2.0e+02\n"
        (folder / f"{name}.log").write_text(text)
        if stopped:
            raise loopbench.BenchError(f"{name}.log: ngspice reported 'Timestep too small'")
        return text
    return decks, run_deck


def test_fast_run_that_passes_is_kept(tmp_path, monkeypatch):
    decks, fake = _fake_ngspice(tmp_path, stops=0)
    monkeypatch.setattr(moddc, "run_deck", fake)
    text, reruns = moddc.run(tmp_path, "mod_dc", "t", "h.spice", "n.spice", {}, {".param vin=0": (".param vin=0.25", 1)})
    assert reruns == 0 and len(decks) == 1
    assert moddc.FAST_OPTION in decks[0] and moddc.FAST_TRAN in decks[0] and ".param vin=0.25" in decks[0]


def test_stopped_fast_run_is_run_again_with_the_limit(tmp_path, monkeypatch):
    # the stopped run's log is kept apart, and the copy takes the fast pair with a 2 ns limit
    decks, fake = _fake_ngspice(tmp_path, stops=1)
    monkeypatch.setattr(moddc, "run_deck", fake)
    edits = {moddc.FAST_TRAN: (".tran 10n 50u", 1)}
    text, reruns = moddc.run(tmp_path, "mod_dc", "t", "h.spice", "n.spice", {}, edits)
    assert reruns == 1 and len(decks) == 2
    assert (tmp_path / "mod_dc_fast.log").exists()
    assert moddc.FAST_OPTION in decks[1] and moddc.STRICT_OPTION not in decks[1]
    assert ".tran 10n 50u 0 2n" in decks[1] and ".tran 10n 50u" in decks[0]


def test_second_stop_takes_the_strict_pair(tmp_path, monkeypatch):
    decks, fake = _fake_ngspice(tmp_path, stops=2)
    monkeypatch.setattr(moddc, "run_deck", fake)
    text, reruns = moddc.run(tmp_path, "mod_dc", "t", "h.spice", "n.spice", {}, {})
    assert reruns == 2 and len(decks) == 3
    assert (tmp_path / "mod_dc_fast.log").exists() and (tmp_path / "mod_dc_rerun1.log").exists()
    assert moddc.STRICT_OPTION == ".option reltol=1e-4 vntol=1e-6"
    assert moddc.STRICT_OPTION in decks[2] and ".tran 10n 112.5u 0 2n" in decks[2]


def test_strict_run_that_stops_fails(tmp_path, monkeypatch):
    _, fake = _fake_ngspice(tmp_path, stops=3)
    monkeypatch.setattr(moddc, "run_deck", fake)
    with pytest.raises(loopbench.BenchError):
        moddc.run(tmp_path, "mod_dc", "t", "h.spice", "n.spice", {}, {})


def test_other_errors_are_not_run_again(tmp_path, monkeypatch):
    decks = []

    def fake(folder, name, parts, environment):
        decks.append(parts)
        (folder / f"{name}.log").write_text("Error: no such vector\n")
        raise loopbench.BenchError(f"{name}.log: ngspice reported an error")
    monkeypatch.setattr(moddc, "run_deck", fake)
    with pytest.raises(loopbench.BenchError):
        moddc.run(tmp_path, "mod_dc", "t", "h.spice", "n.spice", {}, {})
    assert len(decks) == 1


def test_edit_of_a_missing_line_fails():
    with pytest.raises(loopbench.BenchError, match="expected 1"):
        moddc.edited([".tran 10n 112.5u"], {".param vin=0": (".param vin=1", 1)})
