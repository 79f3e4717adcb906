import klayout.db as db
import pytest

from kagen import KagenError
from kagen.primitives import guard_ring

BOX = (0, 0, 3.0, 2.0)


def drawn(block, layer):
    index = block.layout.layer(*block.kit.layer(layer))
    return db.Region(block.cell.begin_shapes_rec(index)).merged()


def assert_ring_around(region, box):
    rings = list(region.each())
    assert len(rings) == 1
    assert rings[0].holes() == 1
    hole = db.Region(db.Polygon(list(rings[0].each_point_hole(0))))
    inside = db.Box(*(round(value * 1000) for value in box))
    assert (db.Region(inside) - hole).is_empty()


@pytest.fixture(params=[True, False], ids=["thick", "thin"])
def ring(request, kit, layout):
    return guard_ring(kit, layout, BOX, thick=request.param)


# rings

def test_inner_ring_is_closed(ring):
    assert_ring_around(drawn(ring, "tap") & drawn(ring, "psdm"), BOX)


def test_outer_ring_is_closed(ring):
    assert_ring_around(drawn(ring, "nwell"), BOX)


def test_ports(ring):
    assert {port.name for port in ring.ports} == {"vss", "vdd"}
    assert {port.layer for port in ring.ports} == {"met1"}


# widths

def test_least_inner_width_draws(kit, layout):
    block = guard_ring(kit, layout, BOX, inner_width=0.29)
    assert_ring_around(drawn(block, "tap") & drawn(block, "psdm"), BOX)


def test_narrow_inner_width_is_refused(kit, layout):
    with pytest.raises(KagenError, match=r"inner_width = 0\.285 um is under 0\.29 um \(rule licon\.5c\)"):
        guard_ring(kit, layout, BOX, inner_width=0.285)


def test_least_outer_width_draws(kit, layout):
    block = guard_ring(kit, layout, BOX, outer_width=0.95)
    assert_ring_around(drawn(block, "nwell"), BOX)


def test_narrow_outer_width_is_refused(kit, layout):
    # 0.29 tap with 0.33 well enclosure each side, over the 0.84 well width
    with pytest.raises(KagenError, match=r"outer_width = 0\.945 um is under 0\.95 um \(rule hvdifftap\.19\)"):
        guard_ring(kit, layout, BOX, outer_width=0.945)


def test_least_thin_outer_width_draws(kit, layout):
    block = guard_ring(kit, layout, BOX, outer_width=0.84, thick=False)
    assert_ring_around(drawn(block, "nwell"), BOX)


def test_narrow_thin_outer_width_is_refused(kit, layout):
    with pytest.raises(KagenError, match=r"outer_width = 0\.835 um is under 0\.84 um \(rule nwell\.1\)"):
        guard_ring(kit, layout, BOX, outer_width=0.835, thick=False)


def test_width_off_grid_is_refused(kit, layout):
    with pytest.raises(KagenError, match=r"inner_width = 0\.2925 um is off the 0\.005 um grid .*\(rule x\.1b\)"):
        guard_ring(kit, layout, BOX, inner_width=0.2925)


# box

def test_empty_box_is_refused(kit, layout):
    with pytest.raises(KagenError, match=r"box = \(2, 2, 0, 0\) is empty"):
        guard_ring(kit, layout, (2, 2, 0, 0))


def test_short_box_is_refused(kit, layout):
    with pytest.raises(KagenError, match=r"box = \(0, 0, 2\) must be left, bottom, right, top"):
        guard_ring(kit, layout, (0, 0, 2))


def test_wide_ring_keeps_the_wide_metal_space(kit, layout):
    # met1 wider than 3 um keeps 0.28 um from other met1 (m1.3ab)
    ring = guard_ring(kit, layout, (0, 0, 12, 12), inner_width=3.5, thick=False)
    metal = drawn(ring, "met1")
    assert metal.space_check(kit.nm("met1.wide_space")).is_empty()
