# Estimated wire loads in the sign-off runs

import subprocess
from pathlib import Path

import pytest

from rfmeasure import netlist as spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
WIRING = "lna_core_wiring"
BENCH = "nf"
VIEWS = {"signoff/homing_band.toml": "build/views/lna_core_c.spice",
         "signoff/lna_core.toml": "build/views/lna_core_rc.spice"}


def ngspice_runs(folder):
    # Take each run's deck from the command that started ngspice on it
    runs = []
    for command in sorted(Path(folder).glob(f"spec/{BENCH}/*/run.log.cmd")):
        words = command.read_text().split()
        if "ngspice" not in words:
            pytest.fail(f"{command} does not start ngspice")
        decks = [word for word in words[words.index("ngspice") + 1:] if not word.startswith("-")]
        if len(decks) != 1:
            pytest.fail(f"{command} gives ngspice no single deck")
        runs.append((command.parent / decks[0], command.parent / "run.log"))
    if not runs:
        pytest.fail(f"no ngspice run of bench {BENCH} in {folder}; run make extract, then the "
                    "test again")
    return runs


def signoff_runs(config, folder):
    view = ROOT / VIEWS[config]
    if not view.is_file():
        pytest.fail(f"{view.relative_to(ROOT)} is missing; run make extract")

    # Run one short bench and ignore its rows, which this test does not judge
    command = ["signoff", "sim", config, BENCH, "--corner", "tt", "--samples", "0", "-j", "2",
               "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if not list(Path(folder).glob(f"spec/{BENCH}/*/run.log.cmd")):
        shown = (result.stdout + result.stderr).strip().splitlines()[-5:]
        pytest.fail(f"{' '.join(command)} left no run (exit status {result.returncode}); "
                    f"run make extract. It printed: {' / '.join(shown)}")
    return ngspice_runs(folder)


@pytest.mark.parametrize("config", sorted(VIEWS))
def test_signoff_run_has_no_wire_loads(config, tmp_path, progress):
    for deck, log in signoff_runs(config, tmp_path / "run"):
        found = spice.require_empty(deck, WIRING)
        ignored = spice.ignored_definitions(log, WIRING)
        progress(f"{config} {deck.parent.name}: {WIRING} first defined empty in "
                 f"{found[0].source.name} line {found[0].line}, {len(found)} definitions, "
                 f"{ignored} ignored by ngspice")

        # Read the deck as ngspice did, which ignored every definition after the first
        assert ignored == len(found) - 1, (
            f"{log} reports {ignored} ignored definitions of {WIRING}, but {deck} holds "
            f"{len(found)}")


def test_view_ahead_of_the_loads_passes(progress):
    found = spice.require_empty(CASES / "wiring_view_first.sp", WIRING)
    progress(f"view first: {len(found)} definitions, the first in {found[0].source.name} "
             f"line {found[0].line}")
    assert [(definition.source.name, definition.line, len(definition.elements))
            for definition in found] == [("wiring.lib", 4, 0), ("wiring.lib", 9, 5)]
    assert found[0].ports == ["p1", "p2", "sec", "gate", "vss"]


def test_loads_ahead_of_the_view_fail(progress):
    with pytest.raises(spice.NetlistError) as error:
        spice.require_empty(CASES / "wiring_loads_first.sp", WIRING)
    progress(f"loads first: {error.value}")
    assert "wiring.lib line 9 and holds 5 elements (xwire_p1," in str(error.value)


def test_missing_definition_fails(progress):
    with pytest.raises(spice.NetlistError) as error:
        spice.require_empty(CASES / "wiring_missing.sp", WIRING)
    progress(f"no definition: {error.value}")
    assert f"no definition of subcircuit {WIRING}" in str(error.value)


def test_section_and_title_are_not_read(tmp_path, progress):
    # A title that looks like a card, and a section that is not asked for, hold no definition
    deck = tmp_path / "deck.sp"
    deck.write_text(f".subckt {WIRING} a\n.lib {CASES / 'wiring.lib'} view\n.end\n"
                    f".subckt {WIRING} b\nr1 b 0 1\n.ends\n")
    found = spice.definitions(spice.deck_lines(deck), WIRING)
    progress(f"title and one section: {len(found)} definition")
    assert len(found) == 1 and found[0].source.name == "wiring.lib" and not found[0].elements


@pytest.mark.parametrize("text, message", [
    (".include none.spice\n", "none.spice is missing"),
    (".lib {cases}/wiring.lib typical\n", "has no section typical"),
    (".include deck.sp\n", "includes itself"),
])
def test_unreadable_deck_fails(text, message, tmp_path, progress):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n" + text.format(cases=CASES))
    with pytest.raises(spice.NetlistError) as error:
        spice.require_empty(deck, WIRING)
    progress(f"unreadable deck: {error.value}")
    assert message in str(error.value)


def test_missing_view_or_run_fails(tmp_path, monkeypatch, progress):
    monkeypatch.setitem(VIEWS, "signoff/homing_band.toml", "build/views/none.spice")
    with pytest.raises(pytest.fail.Exception) as error:
        signoff_runs("signoff/homing_band.toml", tmp_path)
    progress(f"missing view: {error.value}")
    assert "run make extract" in str(error.value)

    with pytest.raises(pytest.fail.Exception) as error:
        ngspice_runs(tmp_path)
    progress(f"missing run: {error.value}")
    assert "run make extract" in str(error.value)


def test_missing_log_fails(tmp_path, progress):
    with pytest.raises(spice.NetlistError) as error:
        spice.ignored_definitions(tmp_path / "run.log", WIRING)
    progress(f"missing log: {error.value}")
    assert "ngspice log is missing" in str(error.value)
