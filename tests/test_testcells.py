import importlib.util
import os
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from kagen import KagenError

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "designs" / "primitives" / "testcells.py"

spec = importlib.util.spec_from_file_location("testcells", SCRIPT)
testcells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(testcells)

CELLS = [f"mos_{device}_{size}" for device in
         ("nfet_01v8", "pfet_01v8", "nfet_g5v0d10v5", "pfet_g5v0d10v5", "nfet_05v0_nvt")
         for size in ("min", "typ", "large")]
CELLS += [f"{kind}_{size}" for kind in ("via", "ring") for size in ("min", "typ", "large")]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("sky130")
    testcells.main(["sky130", str(out)])
    return out


def texts(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return {shape.text_string for index in layout.layer_indexes()
            for shape in top.shapes(index).each(db.Shapes.STexts)}


def test_list_prints_every_cell(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    run = subprocess.run([sys.executable, str(SCRIPT), "sky130", str(tmp_path), "--list"],
                         capture_output=True, text=True, check=True, env=environment)
    assert sorted(run.stdout.split()) == sorted(CELLS)
    assert not any(tmp_path.iterdir())


def test_every_cell_is_written(drawn):
    assert sorted(path.stem for path in drawn.glob("*.gds")) == sorted(CELLS)


@pytest.mark.parametrize("cell", CELLS)
def test_cell_labels(drawn, cell):
    expected = {"d", "g", "s"} | ({"vss", "vdd"} if cell.startswith("ring") else {"b"})
    assert expected <= texts(drawn / f"{cell}.gds")


def test_unknown_kit_is_refused(tmp_path):
    with pytest.raises(KagenError, match=r"kit = 'nokit' is not a kit of kagen"):
        testcells.main(["nokit", str(tmp_path)])
