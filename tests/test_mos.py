import klayout.db as db
import pytest

from kagen import KagenError
from kagen.primitives import mos
from kagen.primitives.mos import farthest

DEVICES = ["nfet_01v8", "pfet_01v8", "nfet_g5v0d10v5", "pfet_g5v0d10v5", "nfet_05v0_nvt"]

# device: least w, least l, rule of l
LIMITS = {
    "nfet_01v8": (0.42, 0.15, "poly.1a"),
    "pfet_01v8": (0.42, 0.15, "poly.1a"),
    "nfet_g5v0d10v5": (0.42, 0.50, "hvpoly.13"),
    "pfet_g5v0d10v5": (0.42, 0.50, "hvpoly.13"),
    "nfet_05v0_nvt": (0.42, 0.90, "model bin of nfet_05v0_nvt"),
}

# device: largest w and l that the model simulates, the model
LARGEST = {
    "nfet_01v8": (1010.0, 18.8, "sky130_fd_pr__nfet_01v8"),
    "pfet_01v8": (1010.0, 6.19, "sky130_fd_pr__pfet_01v8"),
    "nfet_g5v0d10v5": (1010.0, 20.2, "sky130_fd_pr__nfet_g5v0d10v5"),
    "pfet_g5v0d10v5": (1010.0, 20.2, "sky130_fd_pr__pfet_g5v0d10v5"),
    "nfet_05v0_nvt": (101.0, 24.985, "sky130_fd_pr__nfet_05v0_nvt"),
}

# device: marker layers it carries
MARKERS = {
    "nfet_01v8": set(),
    "pfet_01v8": {"nwell"},
    "nfet_g5v0d10v5": {"hvi", "hvntm"},
    "pfet_g5v0d10v5": {"nwell", "hvi"},
    "nfet_05v0_nvt": {"hvi", "hvntm", "lvtn"},
}


def drawn(block, layer):
    index = block.layout.layer(*block.kit.layer(layer))
    return db.Region(block.cell.begin_shapes_rec(index)).merged()


def everything_but(block, skipped):
    return sum((drawn(block, layer) for layer in block.kit.layers if layer not in skipped), db.Region()).merged()


# limits of w and l

@pytest.mark.parametrize("device", DEVICES)
def test_least_size_draws(kit, layout, device):
    w, l, _ = LIMITS[device]
    assert mos(kit, layout, device, w, l).info["w"] == w


@pytest.mark.parametrize("device", DEVICES)
def test_w_under_least_is_refused(kit, layout, device):
    w, l, _ = LIMITS[device]
    with pytest.raises(KagenError, match=rf"w = 0\.415 um is under the minimum 0\.42 um of {device} \(rule difftap\.2\)"):
        mos(kit, layout, device, w - 0.005, l)


@pytest.mark.parametrize("device", DEVICES)
def test_l_under_least_is_refused(kit, layout, device):
    w, l, rule = LIMITS[device]
    short = round(l - 0.005, 3)
    with pytest.raises(KagenError, match=rf"l = {short} um is under the minimum {l} um of {device} \(rule {rule}\)"):
        mos(kit, layout, device, w, short)


@pytest.mark.parametrize("device", DEVICES)
def test_largest_w_draws(kit, layout, device):
    w = LARGEST[device][0]
    assert mos(kit, layout, device, w, LIMITS[device][1]).info["w"] == w


@pytest.mark.parametrize("device", DEVICES)
def test_largest_l_draws(kit, layout, device):
    l = LARGEST[device][1]
    assert mos(kit, layout, device, LIMITS[device][0], l).info["l"] == l


@pytest.mark.parametrize("device", DEVICES)
def test_w_over_largest_is_refused(kit, layout, device):
    w, l, model = LARGEST[device]
    wide = round(w + 0.005, 3)
    with pytest.raises(KagenError, match=rf"w = {wide} um is over the largest {w} um of {device} "
                                         rf"\(model {model} covers w from 0\.42 to {w} um\)"):
        mos(kit, layout, device, wide, LIMITS[device][1])


@pytest.mark.parametrize("device", DEVICES)
def test_l_over_largest_is_refused(kit, layout, device):
    w, l, model = LARGEST[device]
    long = round(l + 0.005, 3)
    with pytest.raises(KagenError, match=rf"l = {long} um is over the largest {l} um of {device} "
                                         rf"\(model {model} covers l from {LIMITS[device][1]} to {l} um\)"):
        mos(kit, layout, device, LIMITS[device][0], long)


def test_metre_finger_is_refused(kit, layout):
    with pytest.raises(KagenError, match=r"w = 1000000\.0 um is over the largest"):
        mos(kit, layout, "nfet_01v8", 1e6, 0.15)


def test_zero_w_is_refused(kit, layout):
    with pytest.raises(KagenError, match=r"w = 0 um is under the minimum 0\.42 um .*\(rule difftap\.2\)"):
        mos(kit, layout, "nfet_01v8", 0, 0.15)


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_w_not_finite_is_refused(kit, layout, value):
    with pytest.raises(KagenError, match=rf"mos: w = {value} is not a finite number"):
        mos(kit, layout, "nfet_01v8", value, 0.15)


# grid

def test_size_on_grid_draws(kit, layout):
    assert mos(kit, layout, "nfet_01v8", 0.425, 0.155).info["l"] == 0.155


def test_w_off_grid_is_refused(kit, layout):
    with pytest.raises(KagenError, match=r"w = 0\.4225 um is off the 0\.005 um grid and would round \(rule x\.1b\)"):
        mos(kit, layout, "nfet_01v8", 0.4225, 0.15)


def test_l_off_grid_is_refused(kit, layout):
    with pytest.raises(KagenError, match=r"l = 0\.1525 um is off the 0\.005 um grid and would round \(rule x\.1b\)"):
        mos(kit, layout, "nfet_01v8", 0.42, 0.1525)


# fingers and device

def test_one_finger_draws(kit, layout):
    assert mos(kit, layout, "nfet_01v8", 0.42, 0.15, fingers=1).info["fingers"] == 1


@pytest.mark.parametrize("fingers", [0, -1, 1.5])
def test_bad_fingers_are_refused(kit, layout, fingers):
    with pytest.raises(KagenError, match=rf"fingers = {fingers} must be a whole number of at least 1 \(rule: a MOS has a gate\)"):
        mos(kit, layout, "nfet_01v8", 0.42, 0.15, fingers=fingers)


def test_unknown_device_is_refused(kit, layout):
    with pytest.raises(KagenError, match=r"device = 'nfet_3v3' is not a device of kit sky130"):
        mos(kit, layout, "nfet_3v3", 0.42, 0.15)


# ports

def test_ports_are_on_met1(kit, layout):
    block = mos(kit, layout, "nfet_01v8", 1.0, 0.15, fingers=2)
    assert {port.name for port in block.ports} == {"d", "g", "s", "b"}
    assert {port.layer for port in block.ports} == {"met1"}


@pytest.mark.parametrize("gate, count", [("top", 1), ("bottom", 1), ("both", 2)])
def test_gate_pads(kit, layout, gate, count):
    block = mos(kit, layout, "nfet_01v8", 1.0, 0.15, fingers=2, gate=gate)
    assert len(block.find("g")) == count


# gates

@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("fingers", [1, 3])
def test_gates_are_w_by_l(kit, layout, device, fingers):
    w, l = 1.5, LIMITS[device][1] + 0.1
    block = mos(kit, layout, device, w, l, fingers=fingers, gate="both")
    assert drawn(block, "diff").bbox().height() == round(w * 1000)
    gates = list((drawn(block, "diff") & drawn(block, "poly")).each())
    assert len(gates) == fingers
    for gate in gates:
        assert gate.is_box()
        assert (gate.bbox().width(), gate.bbox().height()) == (round(l * 1000), round(w * 1000))


# markers

@pytest.mark.parametrize("device", DEVICES)
def test_markers_present(kit, layout, device):
    block = mos(kit, layout, device, *LIMITS[device][:2])
    carried = {layer for layer in ("nwell", "hvi", "hvntm", "lvtn") if not drawn(block, layer).is_empty()}
    assert carried == MARKERS[device]


@pytest.mark.parametrize("device", ["pfet_01v8", "pfet_g5v0d10v5"])
def test_nwell_covers_device(kit, layout, device):
    block = mos(kit, layout, device, *LIMITS[device][:2])
    assert (everything_but(block, {"nwell", "hvi"}) - drawn(block, "nwell")).is_empty()


@pytest.mark.parametrize("device", ["nfet_g5v0d10v5", "pfet_g5v0d10v5", "nfet_05v0_nvt"])
def test_hvi_covers_device(kit, layout, device):
    block = mos(kit, layout, device, *LIMITS[device][:2])
    assert (everything_but(block, {"hvi"}) - drawn(block, "hvi")).is_empty()


@pytest.mark.parametrize("device", ["nfet_g5v0d10v5", "nfet_05v0_nvt"])
def test_hvntm_covers_diff(kit, layout, device):
    block = mos(kit, layout, device, *LIMITS[device][:2])
    assert (drawn(block, "diff") - drawn(block, "hvntm")).is_empty()


def test_lvtn_covers_gates(kit, layout):
    block = mos(kit, layout, "nfet_05v0_nvt", 1.0, 0.9, fingers=2)
    gates = drawn(block, "diff") & drawn(block, "poly")
    assert (gates - drawn(block, "lvtn")).is_empty()


# latch-up

def test_sources_just_within_tap_reach_draw(kit, layout):
    mos(kit, layout, "nfet_01v8", 28.15, 0.15, fingers=100)


def test_sources_past_tap_reach_are_refused(kit, layout):
    with pytest.raises(KagenError, match=r"w = 28\.2 um, l = 0\.15 um and fingers = 100 put a source or drain "
                                         r"15\.035 um from the body ring, over 15\.0 um \(rule LU\.2\)"):
        mos(kit, layout, "nfet_01v8", 28.2, 0.15, fingers=100)
    assert not list(layout.each_cell())


def test_long_gate_keeps_sources_at_the_ring(kit, layout):
    # the channel under a long gate is no source or drain, so a wide single finger stays legal
    mos(kit, layout, "nfet_g5v0d10v5", 100.0, 20.0)


@pytest.mark.parametrize("start, end, expected", [(0, 10, 10), (40, 60, 50), (80, 90, 20), (5, 15, 15)])
def test_farthest_point_from_two_sides(start, end, expected):
    assert farthest(0, 100, start, end) == expected
