import importlib.util
import pathlib
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "decks"

spec = importlib.util.spec_from_file_location("make_decks", ROOT / "benches" / "primitives" / "make_decks.py")
make_decks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_decks)


@pytest.fixture
def copy(tmp_path, monkeypatch):
    """the kit's schematics and decks under tmp_path, which make_decks takes as its root"""
    for folder in ("tests/cases/primitives/sky130", "benches/primitives"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    monkeypatch.setattr(make_decks, "ROOT", tmp_path)
    return tmp_path


# committed decks

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_committed_decks_are_current(kit):
    assert make_decks.main([kit, "--check"]) == 0


def test_stale_deck_is_found(copy):
    deck = copy / "benches" / "primitives" / "mos_sky130.sp"
    deck.write_text(deck.read_text().replace("w=0.42", "w=0.5", 1))
    assert make_decks.main(["sky130", "--check"]) == 1


# bad schematics

@pytest.mark.parametrize("case, message", [
    ("no_subckt", r"needs exactly one \.subckt"),
    ("two_subckt", r"needs exactly one \.subckt"),
    ("no_polarity", r"cannot tell the polarity of 'XM1 d g s b sky130_fd_pr__fet_01v8"),
    ("unbiased_port", r"port sub has no bias"),
    ("misnamed", r"subcircuit mos_nfet_01v8_min is not named after its file"),
])
def test_bad_schematic_is_refused(case, message):
    with pytest.raises(make_decks.DeckError, match=message):
        make_decks.read_schematic(CASES / f"{case}.spice")


def test_bad_schematic_stops_the_decks(copy):
    shutil.copy(CASES / "misnamed.spice", copy / "tests" / "cases" / "primitives" / "sky130" / "mos_misnamed.spice")
    with pytest.raises(make_decks.DeckError, match=r"mos_misnamed\.spice: subcircuit mos_nfet_01v8_min"):
        make_decks.main(["sky130", "--check"])


# folders

def test_empty_folder_is_refused(tmp_path, monkeypatch):
    (tmp_path / "tests" / "cases" / "primitives" / "sky130").mkdir(parents=True)
    monkeypatch.setattr(make_decks, "ROOT", tmp_path)
    with pytest.raises(make_decks.DeckError, match=r"no mos schematics in"):
        make_decks.main(["sky130", "--check"])


def test_missing_folder_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(make_decks, "ROOT", tmp_path)
    with pytest.raises(make_decks.DeckError, match=r"no schematics for kit sky130"):
        make_decks.main(["sky130", "--check"])
