
import klayout.db as db
import pytest

import kagen
from kagen import KagenError
from kagen.primitives import guard_ring, mos, resistance, via_stack
from kagen.primitives.ring import tap_width
from kagen.shapes import new_layout

from geometry import cut_space, drawn

DEVICES = ["sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"]

# device: least w, least l, rule of l
LIMITS = {
    "sg13_lv_nmos": (0.30, 0.13, "Gat.a1"),
    "sg13_lv_pmos": (0.30, 0.13, "Gat.a2"),
    "sg13_hv_nmos": (0.30, 0.45, "Gat.a3"),
    "sg13_hv_pmos": (0.30, 0.40, "Gat.a4"),
}

# device: layers over the diffusion, the poly and the contacts
MARKERS = {
    "sg13_lv_nmos": {"pSD"},
    "sg13_lv_pmos": {"nwell", "pSD"},
    "sg13_hv_nmos": {"pSD", "ThickGateOx"},
    "sg13_hv_pmos": {"nwell", "pSD", "ThickGateOx"},
}


@pytest.fixture
def kit():
    return kagen.kit("sg13g2")


@pytest.fixture
def layout():
    return new_layout()



def device_diffusion(block):
    """the diffusion of the device itself, without its tap ring"""
    return db.Region([polygon for polygon in drawn(block, "diff").each() if polygon.holes() == 0])



# limits of w and l

@pytest.mark.parametrize("device", DEVICES)
def test_least_size_draws(kit, layout, device):
    w, l, _ = LIMITS[device]
    block = mos(kit, layout, device, w, l)
    assert (block.info["w"], block.info["l"]) == (w, l)


@pytest.mark.parametrize("device", DEVICES)
def test_w_under_least_is_refused(kit, layout, device):
    w, l, _ = LIMITS[device]
    with pytest.raises(KagenError, match=rf"w = 0\.295 um is under the minimum 0\.3 um of {device} "
                                         rf"\(rule Cnt\.a and Cnt\.c, one Cont across the finger\)"):
        mos(kit, layout, device, 0.295, l)


@pytest.mark.parametrize("device", DEVICES)
def test_l_under_least_is_refused(kit, layout, device):
    w, l, rule = LIMITS[device]
    short = round(l - 0.005, 3)
    with pytest.raises(KagenError, match=rf"l = {short} um is under the minimum {l} um of {device} \(rule {rule}\)"):
        mos(kit, layout, device, w, short)


@pytest.mark.parametrize("device", DEVICES)
def test_largest_size_draws(kit, layout, device):
    recipe = kit.device(device)
    block = mos(kit, layout, device, recipe.w_model[1], recipe.l_model[1])
    assert (block.info["w"], block.info["l"]) == (recipe.w_model[1], recipe.l_model[1])


@pytest.mark.parametrize("device", DEVICES)
def test_past_largest_is_refused(kit, layout, device):
    w, l, _ = LIMITS[device]
    valid_w = 0.15 if "lv" in device else 0.3
    with pytest.raises(KagenError, match=rf"w = 10\.005 um is over the largest 10\.0 um of {device} "
                                         rf"\(model {device} covers w from {valid_w} to 10\.0 um\)"):
        mos(kit, layout, device, 10.005, l)
    with pytest.raises(KagenError, match=rf"l = 10\.005 um is over the largest 10\.0 um of {device} "
                                         rf"\(model {device} covers l from {l} to 10\.0 um\)"):
        mos(kit, layout, device, w, 10.005)


def test_off_grid_is_refused(kit, layout):
    with pytest.raises(KagenError, match=r"w = 0\.3025 um is off the 0\.005 um grid and would round \(rule 3\.1 Offgrid\)"):
        mos(kit, layout, "sg13_lv_nmos", 0.3025, 0.13)


@pytest.mark.parametrize("fingers", [0, -1, 1.5])
def test_bad_fingers_are_refused(kit, layout, fingers):
    with pytest.raises(KagenError, match=rf"fingers = {fingers} must be a whole number of at least 1 \(rule: a MOS has a gate\)"):
        mos(kit, layout, "sg13_lv_nmos", 0.3, 0.13, fingers=fingers)


def test_unknown_device_is_refused(kit, layout):
    with pytest.raises(KagenError, match=r"device = 'nfet_01v8' is not a device of kit sg13g2 \(rule: the kit table lists its devices; known: .*sg13_hv_nmos"):
        mos(kit, layout, "nfet_01v8", 0.42, 0.15)


# drawing

@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("fingers", [1, 3])
def test_gates_are_w_by_l(kit, layout, device, fingers):
    w, l = 1.5, LIMITS[device][1] + 0.1
    block = mos(kit, layout, device, w, l, fingers=fingers, gate="both")
    gates = list((drawn(block, "diff") & drawn(block, "poly")).each())
    assert len(gates) == fingers
    for gate in gates:
        assert (gate.bbox().width(), gate.bbox().height()) == (round(l * 1000), round(w * 1000))


@pytest.mark.parametrize("device", DEVICES)
def test_markers_present(kit, layout, device):
    block = mos(kit, layout, device, *LIMITS[device][:2])
    carried = {layer for layer in ("nwell", "pSD", "ThickGateOx") if not drawn(block, layer).is_empty()}
    assert carried == MARKERS[device]


@pytest.mark.parametrize("device", ["sg13_lv_pmos", "sg13_hv_pmos"])
def test_psd_covers_p_diffusion(kit, layout, device):
    block = mos(kit, layout, device, 1.0, LIMITS[device][1])
    margin = kit.nm("implant.diff_enclosure")
    assert device_diffusion(block).count() == 1
    assert (device_diffusion(block).sized(margin) - drawn(block, "pSD")).is_empty()


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_hv_nmos"])
def test_psd_stays_off_n_diffusion(kit, layout, device):
    block = mos(kit, layout, device, 1.0, LIMITS[device][1], fingers=2)
    space = kit.nm("implant.other_diff_space")
    assert device_diffusion(block).count() == 1
    assert (device_diffusion(block).sized(space - 1) & drawn(block, "pSD")).is_empty()


@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_thick_oxide_covers_device(kit, layout, device):
    block = mos(kit, layout, device, *LIMITS[device][:2])
    everything = drawn(block, "diff") + drawn(block, "poly") + drawn(block, "Metal1")
    margin = kit.nm("thick.diff_enclosure")
    assert (everything.sized(margin) - drawn(block, "ThickGateOx")).is_empty()


def test_ports_are_on_metal1(kit, layout):
    block = mos(kit, layout, "sg13_lv_nmos", 1.0, 0.13, fingers=2)
    assert {port.name for port in block.ports} == {"d", "g", "s", "b"}
    assert {port.layer for port in block.ports} == {"Metal1"}


def test_gate_bar_has_no_metal_strap(kit, layout):
    # the drain and source columns cross the bar on Metal1, so only the pad carries a Cont
    block = mos(kit, layout, "sg13_lv_nmos", 1.0, 0.13, fingers=4)
    poly_conts = drawn(block, "Cont") & drawn(block, "poly")
    assert poly_conts.count() == 1
    pad = block.find("g")[0].box
    assert (poly_conts - db.Region(pad)).is_empty()


# the first two put a corner Cont 0.14 and 0.15 um from the next one when the sides are
# contacted without regard to each other
@pytest.mark.parametrize("device, w, l, fingers", [("sg13_lv_nmos", 1.0, 0.5, 2), ("sg13_lv_nmos", 3.0, 0.13, 8),
                                                   ("sg13_hv_pmos", 5.0, 0.4, 3)])
def test_ring_cuts_keep_their_space(kit, layout, device, w, l, fingers):
    block = mos(kit, layout, device, w, l, fingers=fingers, gate="both")
    assert cut_space(block, "Cont") >= kit.nm("Cont.space")


# via stack

def test_stack_to_topmetal2(kit, layout):
    block = via_stack(kit, layout, "Activ", "TopMetal2", 3.0)
    assert block.stack == ("diff", "TopMetal2")
    assert set(block.counts) == {"Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"}


def test_stack_from_gatpoly(kit, layout):
    block = via_stack(kit, layout, "GatPoly", "Metal2", 1.0)
    assert block.stack == ("poly", "Metal2")


def test_poly_stack_resistance(kit, layout):
    block = via_stack(kit, layout, "GatPoly", "Metal1", 0.5)
    # Cont: 0.16 cut, 0.18 space, 0.07 enclosure: (0.5 - 0.14 + 0.18) // 0.34 = 1 a side
    assert block.counts == {"Cont": 1}
    assert resistance(kit, block) == pytest.approx(15.0)


def test_least_metal1_stack(kit, layout):
    # Via1 0.19 with 0.05 end enclosure on both metals: 0.29; Metal2 area 0.144 um2 needs 0.38
    assert via_stack(kit, layout, "Metal1", "Metal2", 0.38).counts == {"Via1": 1}
    with pytest.raises(KagenError, match=r"width = 0\.375 um, height = 0\.375 um give an area of 0\.1406 um2, "
                                         r"under the Metal2 area 0\.144 um2 \(rule M2\.d\)"):
        via_stack(kit, layout, "Metal1", "Metal2", 0.375)


def test_stack_past_the_top_is_refused(kit, layout):
    with pytest.raises(KagenError, match=r"top = 'TopMetal3' is not a conductor of kit sg13g2"):
        via_stack(kit, layout, "Metal1", "TopMetal3", 3.0)


def test_small_array_keeps_the_least_space(kit, layout):
    # four cuts a side fit with the 0.18 um space and stay under the large-array rule
    side = 4 * 0.16 + 3 * 0.18 + 2 * 0.07
    block = via_stack(kit, layout, "Activ", "Metal1", round(side, 3))
    assert block.counts == {"Cont": 16}
    assert cut_space(block, "Cont") == kit.nm("Cont.space")


def test_large_array_takes_the_wider_space(kit, layout):
    # five a side at 0.18 um would break Cnt.b1, so one direction opens to 0.20 um and holds four
    side = 5 * 0.16 + 4 * 0.18 + 2 * 0.07
    block = via_stack(kit, layout, "Activ", "Metal1", round(side, 3))
    boxes = [polygon.bbox() for polygon in drawn(block, "Cont").each()]
    columns = sorted({box.left for box in boxes})
    rows = sorted({box.bottom for box in boxes})
    assert (len(columns), len(rows)) == (4, 5)
    assert columns[1] - columns[0] - kit.nm("Cont.size") == kit.nm("Cont.array_space")
    assert rows[1] - rows[0] - kit.nm("Cont.size") == kit.nm("Cont.space")


def test_large_via1_array_takes_the_wider_space(kit, layout):
    block = via_stack(kit, layout, "Metal1", "Metal2", 2.0)
    boxes = [polygon.bbox() for polygon in drawn(block, "Via1").each()]
    columns = sorted({box.left for box in boxes})
    assert columns[1] - columns[0] - kit.nm("Via1.size") == kit.nm("Via1.array_space")


# guard ring

def test_guard_ring_ports_and_layers(kit, layout):
    ring = guard_ring(kit, layout, (0, 0, 4, 3))
    assert {port.name for port in ring.ports} == {"vss", "vdd"}
    assert {port.layer for port in ring.ports} == {"Metal1"}
    for layer in ("pSD", "nwell", "ThickGateOx"):
        assert not drawn(ring, layer).is_empty()


def test_thin_guard_ring_has_no_thick_oxide(kit, layout):
    ring = guard_ring(kit, layout, (0, 0, 4, 3), thick=False)
    assert drawn(ring, "ThickGateOx").is_empty()


@pytest.mark.parametrize("box", [(0, 0, 4, 3), (0, 0, 4.2, 3.1)])
def test_guard_ring_cuts_keep_their_space(kit, layout, box):
    ring = guard_ring(kit, layout, box)
    assert cut_space(ring, "Cont") >= kit.nm("Cont.space")


def test_guard_ring_inner_just_inside_draws(kit, layout):
    assert tap_width(kit) == 300
    guard_ring(kit, layout, (0, 0, 4, 3), inner_width=0.3)


def test_guard_ring_inner_under_least_is_refused(kit, layout):
    with pytest.raises(KagenError, match=r"inner_width = 0\.295 um is under 0\.3 um \(rule Cnt\.c\)"):
        guard_ring(kit, layout, (0, 0, 4, 3), inner_width=0.295)


def test_guard_ring_outer_under_least_is_refused(kit, layout):
    # a thick ring's N tap sits 0.62 um inside its well on both sides (NW.e1)
    guard_ring(kit, layout, (0, 0, 4, 3), outer_width=1.54, name="least")
    with pytest.raises(KagenError, match=r"outer_width = 1\.535 um is under 1\.54 um \(rule NW\.e1\)"):
        guard_ring(kit, layout, (0, 0, 4, 3), outer_width=1.535)


# latch-up

def test_widest_fingers_stay_within_tap_reach(kit, layout):
    # a finger of the largest valid w keeps every source within 20 um of the ring above or below it
    mos(kit, layout, "sg13_lv_pmos", 10.0, 0.13, fingers=150)


# names that both kits share

def test_shared_names_resolve_in_rules_cuts_and_ports(kit, layout):
    assert kit.rule("m2.space") == kit.rule("Metal2.space")
    assert kit.cut_above("m1").layer == "Via1"
    block = via_stack(kit, layout, "m1", "m2", 1.0)
    block.port("extra", "m2", db.Box(0, 0, 1000, 1000))
    block.pin(block.find("extra")[0])
    assert block.find("extra")[0].layer == "Metal2"


def test_unlabelled_layer_is_refused(kit, layout):
    block = via_stack(kit, layout, "GatPoly", "Metal1", 1.0)
    with pytest.raises(KagenError, match=r"port p of .* is on poly, which carries no label"):
        block.port("p", "GatPoly", db.Box(0, 0, 100, 100))


# wide rings

def test_wide_ring_keeps_the_wide_metal_space(kit, layout):
    # a thin ring's inner metal and outer tap metal lie 0.48 um apart until one is wider than 10 um (M1.f)
    narrow = guard_ring(kit, layout, (0, 0, 12, 12), inner_width=10.0, thick=False, name="narrow")
    wide = guard_ring(kit, layout, (0, 0, 12, 12), inner_width=10.5, thick=False, name="wide")
    space = kit.nm("Metal1.wide_space")
    for block, least in ((narrow, kit.nm("Metal1.space")), (wide, space)):
        metal = drawn(block, "Metal1")
        assert metal.space_check(least).is_empty()
    assert not drawn(narrow, "Metal1").space_check(space).is_empty()
