import importlib.util
import pathlib

import klayout.db as db
import pytest

import kagen
from kagen import KagenError
from kagen.primitives import guard_ring, mos, via_stack
from kagen.shapes import new_layout

ROOT = pathlib.Path(__file__).resolve().parents[1]
KITS = ("sky130", "sg13g2")

spec = importlib.util.spec_from_file_location("testcells", ROOT / "designs" / "primitives" / "testcells.py")
testcells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(testcells)


def labels(layout):
    top = layout.top_cell()
    return sorted(shape.text_string for index in layout.layer_indexes()
                  for shape in top.shapes(index).each(db.Shapes.STexts))


def design(kit_name):
    """a kit-neutral design: a thick-oxide pair in a guard ring with its drain stacked to the top metal"""
    kit = kagen.kit(kit_name)
    layout = new_layout()
    left = mos(kit, layout, "thick_n", 2.0, 1.0, fingers=2, name="left")
    right = mos(kit, layout, "thick_n", 2.0, 1.0, fingers=2, name="right")
    stack = via_stack(kit, layout, "m1", "top", 3.0)
    box = left.cell.bbox()
    ring = guard_ring(kit, layout, (box.left / 1000, box.bottom / 1000, 2 * box.right / 1000 + 5.0, box.top / 1000))
    return kit, [left, right, stack, ring]


# the test cells that signoff runs on both kits come from one call with the same arguments

@pytest.mark.parametrize("size", ["min", "typ", "large"])
def test_via_and_ring_cells_are_one_call_on_both_kits(size):
    drawn = {}
    for kit_name in KITS:
        kit = kagen.kit(kit_name)
        drawn[kit_name] = (labels(testcells.via_cell(kit, f"via_{size}", testcells.VIAS[size])),
                           labels(testcells.ring_cell(kit, f"ring_{size}", testcells.RINGS[size])))
    assert drawn["sky130"] == drawn["sg13g2"]


@pytest.mark.parametrize("kit_name", KITS)
def test_shared_cells_are_signed_off(kit_name):
    config = (ROOT / "signoff" / f"primitives_{kit_name}.toml").read_text()
    for kind in ("via", "ring"):
        for size in ("min", "typ", "large"):
            assert f'"{kind}_{size}"' in config


def test_one_design_draws_on_both_kits():
    ports = {}
    for kit_name in KITS:
        kit, blocks = design(kit_name)
        ports[kit_name] = [sorted(port.name for port in block.ports) for block in blocks]
        assert blocks[0].info["device"] == kit.device("thick_n")
        assert blocks[2].stack == (kit.conductor("m1"), kit.metals[-1])
        assert {port.layer for block in (blocks[0], blocks[3]) for port in block.ports} == {kit.route}
    assert ports["sky130"] == ports["sg13g2"]


@pytest.mark.parametrize("kit_name, role, device", [
    ("sky130", "thin_n", "nfet_01v8"), ("sky130", "thin_p", "pfet_01v8"),
    ("sky130", "thick_n", "nfet_g5v0d10v5"), ("sky130", "thick_p", "pfet_g5v0d10v5"),
    ("sky130", "native_n", "nfet_05v0_nvt"),
    ("sg13g2", "thin_n", "sg13_lv_nmos"), ("sg13g2", "thin_p", "sg13_lv_pmos"),
    ("sg13g2", "thick_n", "sg13_hv_nmos"), ("sg13g2", "thick_p", "sg13_hv_pmos"),
])
def test_roles_name_the_devices(kit_name, role, device):
    assert kagen.kit(kit_name).device(role).name == device


@pytest.mark.parametrize("kit_name, top", [("sky130", "met5"), ("sg13g2", "TopMetal2")])
def test_top_names_the_last_metal(kit_name, top):
    kit = kagen.kit(kit_name)
    assert kit.conductor("top") == top == kit.metals[-1]
    assert kit.conductor("m1") == kit.route


def test_role_that_a_kit_lacks_is_refused():
    with pytest.raises(KagenError, match=r"device = 'native_n' is not a device of kit sg13g2"):
        mos(kagen.kit("sg13g2"), new_layout(), "native_n", 1.0, 1.0)


def test_nokit_is_refused():
    with pytest.raises(KagenError, match=r"kit = 'nokit' is not a kit of kagen"):
        kagen.kit("nokit")
