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

SIZES = ("min", "typ", "large")
DEVICES = {
    "sky130": ("nfet_01v8", "pfet_01v8", "nfet_g5v0d10v5", "pfet_g5v0d10v5", "nfet_05v0_nvt"),
    "sg13g2": ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"),
}
PNP = {"sky130": ("pnp_0p68", "pnp_3p40", "pnp_0p68_row"), "sg13g2": ("pnp_min", "pnp_typ", "pnp_large")}
CELLS = {kit: [f"mos_{device}_{size}" for device in devices for size in SIZES] +
         [f"{kind}_{size}" for kind in ("via", "ring") for size in SIZES] for kit, devices in DEVICES.items()}
DRAWN = [(kit, cell) for kit, cells in CELLS.items() for cell in cells]
WRITTEN = {kit: cells + list(PNP[kit]) for kit, cells in CELLS.items()}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folders = {}
    for kit in CELLS:
        folders[kit] = tmp_path_factory.mktemp(kit)
        testcells.main([kit, str(folders[kit])])
    return folders


def texts(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return {shape.text_string for index in layout.layer_indexes()
            for shape in top.shapes(index).each(db.Shapes.STexts)}


@pytest.mark.parametrize("kit", CELLS)
def test_list_prints_every_cell(tmp_path, kit):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    run = subprocess.run([sys.executable, str(SCRIPT), kit, str(tmp_path), "--list"],
                         capture_output=True, text=True, check=True, env=environment)
    assert sorted(run.stdout.split()) == sorted(WRITTEN[kit])
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("kit", CELLS)
def test_every_cell_is_written(drawn, kit):
    assert sorted(path.stem for path in drawn[kit].glob("*.gds")) == sorted(WRITTEN[kit])


@pytest.mark.parametrize("kit, cell", DRAWN)
def test_cell_labels(drawn, kit, cell):
    expected = {"d", "g", "s"} | ({"vss", "vdd"} if cell.startswith("ring") else {"b"})
    assert expected <= texts(drawn[kit] / f"{cell}.gds")


@pytest.mark.parametrize("kit, cell", DRAWN)
def test_every_cell_has_a_schematic_and_a_row(kit, cell):
    assert (ROOT / "tests" / "cases" / "primitives" / kit / f"{cell}.spice").is_file()
    config = (ROOT / "signoff" / f"primitives_{kit}.toml").read_text()
    assert f'"{cell}"' in config


def test_unknown_kit_is_refused(tmp_path):
    with pytest.raises(KagenError, match=r"kit = 'nokit' is not a kit of kagen"):
        testcells.main(["nokit", str(tmp_path)])
