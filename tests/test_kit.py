import math

import pytest

import kagen
from kagen import KagenError


def test_known_kit_loads():
    assert kagen.kit("sky130").name == "sky130"


def test_unknown_kit_is_refused():
    with pytest.raises(KagenError, match=r"kit = 'nokit' is not a kit of kagen \(rule: kagen\.kits"):
        kagen.kit("nokit")


def test_kit_name_must_be_a_name():
    with pytest.raises(KagenError, match=r"kit = '\.\./sky130' is not a kit name"):
        kagen.kit("../sky130")


def test_unknown_device_is_refused(kit):
    with pytest.raises(KagenError, match=r"device = 'nfet_1v8' is not a device of kit sky130 \(rule: the kit table lists its devices; known: .*nfet_01v8"):
        kit.device("nfet_1v8")


def test_value_on_grid_passes(kit):
    assert kit.on_grid("w", 0.425) == 425


def test_value_off_grid_is_refused(kit):
    with pytest.raises(KagenError, match=r"w = 0\.4225 um is off the 0\.005 um grid .*\(rule x\.1b\)"):
        kit.on_grid("w", 0.4225)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_value_not_finite_is_refused(kit, value):
    with pytest.raises(KagenError, match=rf"w = {value} is not a finite number"):
        kit.on_grid("w", value)
