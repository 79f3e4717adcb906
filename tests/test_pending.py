import pathlib
import re
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
KITS = ("sky130", "sg13g2")
KINDS = ("pair", "mirror", "quad", "resistor_string", "mim_array", "pnp")


def pending_keys(path):
    keys = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.match(r"(\S+)\s+\S", line)
        if not match:
            raise ValueError(f"{path}:{number}: a row needs a key and a reason")
        keys.add(match[1])
    return keys


def built_kinds(config):
    if not config.exists():
        return set()
    cells = tomllib.loads(config.read_text()).get("library", {}).get("cells", [])
    return {kind for kind in KINDS if any(cell.startswith(f"{kind}_") for cell in cells)}


def unlisted(root):
    """primitive kinds that are neither in their kit's configuration nor on the open list, or are on both"""
    keys = pending_keys(root / "signoff" / "pending")
    faults = []
    for kit in KITS:
        built = built_kinds(root / "signoff" / f"primitives_{kit}.toml")
        for kind in KINDS:
            listed = f"primitive:{kit}:{kind}" in keys
            if listed == (kind in built):
                faults.append(f"primitive:{kit}:{kind} is {'built and listed' if listed else 'neither built nor listed'}")
    return faults


def test_every_primitive_is_built_or_listed():
    assert unlisted(ROOT) == []


@pytest.fixture
def copy(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text((ROOT / "signoff" / "pending").read_text())
    for kit in KITS:
        config = f"primitives_{kit}.toml"
        (tmp_path / "signoff" / config).write_text((ROOT / "signoff" / config).read_text())
    return tmp_path


def test_dropped_row_is_found(copy):
    pending = copy / "signoff" / "pending"
    pending.write_text("".join(line + "\n" for line in pending.read_text().splitlines()
                               if not line.startswith("primitive:sg13g2:quad ")))
    assert unlisted(copy) == ["primitive:sg13g2:quad is neither built nor listed"]


def test_row_left_after_the_cells_is_found(copy):
    config = copy / "signoff" / "primitives_sky130.toml"
    config.write_text(config.read_text().replace("cells = [", 'cells = ["pair_min", "pair_typ",', 1))
    assert unlisted(copy) == ["primitive:sky130:pair is built and listed"]


def test_row_without_reason_is_refused(copy):
    with open(copy / "signoff" / "pending", "a") as handle:
        handle.write("primitive:sky130:pnp\n")
    with pytest.raises(ValueError, match="a row needs a key and a reason"):
        unlisted(copy)


def test_missing_pending_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        unlisted(tmp_path)
