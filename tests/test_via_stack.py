import pytest

from kagen import KagenError
from kagen.primitives import resistance, via_stack


def ohms(kit, cut, below):
    return next(level for level in kit.cuts if level.layer == cut).ohms[below]


# resistance against a hand count

def test_met1_to_met5_resistance(kit, layout):
    block = via_stack(kit, layout, "met1", "met5", 2.0)
    # via: 0.15 cut, 0.17 space, 0.085 enclosure: (2.0 - 0.17 + 0.17) // 0.32 = 6 a side, 36
    # via2: 0.20 cut, 0.20 space, 0.085 enclosure: (2.0 - 0.17 + 0.20) // 0.40 = 5 a side, 25
    # via3: 0.20 cut, 0.20 space, 0.09 enclosure: (2.0 - 0.18 + 0.20) // 0.40 = 5 a side, 25
    # via4: 0.80 cut, 0.80 space, 0.31 enclosure: (2.0 - 0.62 + 0.80) // 1.60 = 1 a side, 1
    expected = (ohms(kit, "via", "met1") / 36 + ohms(kit, "via2", "met2") / 25
                + ohms(kit, "via3", "met3") / 25 + ohms(kit, "via4", "met4") / 1)
    assert resistance(kit, block) == pytest.approx(expected, rel=0.01)
    # 4.5 / 36 + 3.41 / 25 + 3.41 / 25 + 0.38 / 1 ohm
    assert resistance(kit, block) == pytest.approx(0.778, rel=0.01)


def test_poly_to_met1_resistance(kit, layout):
    block = via_stack(kit, layout, "poly", "met1", 1.0)
    # licon: 0.17 cut, 0.17 space, 0.08 enclosure: (1.0 - 0.16 + 0.17) // 0.34 = 2 a side, 4
    # mcon: 0.17 cut, 0.19 space, 0.06 enclosure: (1.0 - 0.12 + 0.19) // 0.36 = 2 a side, 4
    expected = ohms(kit, "licon", "poly") / 4 + ohms(kit, "mcon", "li") / 4
    assert resistance(kit, block) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("implant", ["ndiff", "pdiff"])
def test_diff_to_met1_resistance(kit, layout, implant):
    block = via_stack(kit, layout, "diff", "met1", 1.0)
    # licon: 0.17 cut, 0.17 space, 0.08 enclosure: (1.0 - 0.16 + 0.17) // 0.34 = 2 a side, 4
    # mcon: 0.17 cut, 0.19 space, 0.06 enclosure: (1.0 - 0.12 + 0.19) // 0.36 = 2 a side, 4
    expected = ohms(kit, "licon", implant) / 4 + ohms(kit, "mcon", "li") / 4
    assert resistance(kit, block, implant) == pytest.approx(expected, rel=0.01)


def test_diff_resistance_needs_implant(kit, layout):
    block = via_stack(kit, layout, "diff", "met1", 1.0)
    with pytest.raises(KagenError, match=r"diffusion = None must name the implant \(ndiff, pdiff\)"):
        resistance(kit, block)


def test_diff_resistance_refuses_poly(kit, layout):
    block = via_stack(kit, layout, "diff", "met1", 1.0)
    with pytest.raises(KagenError, match=r"diffusion = 'poly' must name the implant \(ndiff, pdiff\)"):
        resistance(kit, block, "poly")


# size

def test_one_cut_draws(kit, layout):
    # 0.15 cut + 2 * 0.085 enclosure
    assert via_stack(kit, layout, "met1", "met2", 0.32).counts == {"via": 1}


def test_no_room_for_a_cut_is_refused(kit, layout):
    with pytest.raises(KagenError, match=r"width = 0\.315 um, height = 0\.315 um holds no via cut .*\(rule via\.1a\)"):
        via_stack(kit, layout, "met1", "met2", 0.315)


def test_under_metal_width_is_refused(kit, layout):
    with pytest.raises(KagenError, match=r"width = 1\.595 um, height = 4\.0 um is under the met5 width 1\.6 um \(rule m5\.1\)"):
        via_stack(kit, layout, "met4", "met5", 1.595, 4.0)


def test_under_metal_area_is_refused(kit, layout):
    with pytest.raises(KagenError, match=r"area of 3\.9800 um2, under the met5 area 4\.0 um2 \(rule m5\.4\)"):
        via_stack(kit, layout, "met4", "met5", 1.995)


def test_least_metal_area_draws(kit, layout):
    assert via_stack(kit, layout, "met4", "met5", 2.0).counts == {"via4": 1}


def test_width_off_grid_is_refused(kit, layout):
    with pytest.raises(KagenError, match=r"width = 2\.0025 um is off the 0\.005 um grid .*\(rule x\.1b\)"):
        via_stack(kit, layout, "met1", "met2", 2.0025)


def test_width_not_finite_is_refused(kit, layout):
    with pytest.raises(KagenError, match=r"width = nan is not a finite number"):
        via_stack(kit, layout, "met1", "met2", float("nan"))


# conductors

def test_top_below_bottom_is_refused(kit, layout):
    with pytest.raises(KagenError, match=r"top = 'met1' lies below bottom = 'met5'"):
        via_stack(kit, layout, "met5", "met1", 2.0)


def test_unknown_conductor_is_refused(kit, layout):
    with pytest.raises(KagenError, match=r"top = 'met6' is not a conductor of kit sky130"):
        via_stack(kit, layout, "met1", "met6", 2.0)


def test_top_on_base_layer_is_refused(kit, layout):
    with pytest.raises(KagenError, match=r"top = 'poly' is not a metal"):
        via_stack(kit, layout, "diff", "poly", 2.0)
