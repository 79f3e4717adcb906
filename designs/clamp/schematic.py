"""Writes the input clamp's schematic and symbol of one kit from its device table, for xschem. The regulator places
the clamp through the symbol."""
import argparse
import importlib.util
import pathlib
import sys
import tomllib

HERE = pathlib.Path(__file__).resolve().parent
_spec = importlib.util.spec_from_file_location("ldo_schematic", HERE.parent / "ldo" / "schematic.py")
ldo = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ldo)

PORTS = tuple(ldo.CLAMP_PINS)

# the topology: name, kind, key in the table, pins
PARTS = [
    ("RT", "resistor", "top", {"p": "vin", "m": "tap", "b": "vss"}),
    ("RB", "resistor", "bottom", {"p": "tap", "m": "vss", "b": "vss"}),
    ("MB", "nmos", "bias", {"d": "pbias", "g": "nbias", "s": "vss", "b": "vss"}),
    ("MD", "pmos", "diode", {"d": "pbias", "g": "pbias", "s": "vin", "b": "vin"}),
    ("MT", "pmos", "tail", {"d": "common", "g": "pbias", "s": "vin", "b": "vin"}),
    ("MA", "pmos", "pair", {"d": "mirror", "g": "tap", "s": "common", "b": "vin"}),
    ("MR", "pmos", "pair", {"d": "gate", "g": "vref", "s": "common", "b": "vin"}),
    ("NA", "nmos", "load", {"d": "mirror", "g": "mirror", "s": "vss", "b": "vss"}),
    ("NB", "nmos", "load", {"d": "gate", "g": "mirror", "s": "vss", "b": "vss"}),
    ("MS", "nmos", "shunt", {"d": "vin", "g": "gate", "s": "vss", "b": "vss"}),
    ("CM", "capacitor", "miller", {"p": "gate", "m": "vin"}),
    ("RG", "resistor", "release", {"p": "gate", "m": "vss", "b": "vss"}),
]


def schematic(kit, table):
    if kit not in ldo.SYMBOLS:
        raise ValueError(f"kit = {kit!r} has no clamp schematic (known: {', '.join(ldo.SYMBOLS)})")
    missing = sorted({key for _, _, key, _ in PARTS} - set(table))
    if missing:
        raise ValueError(f"the device table has no {', '.join(missing)}")
    lines = ldo.header(f"designs/clamp/schematic.py from designs/clamp/{kit}.toml") + ldo.ports(PORTS)
    lines += ldo.place(kit, PARTS, table)[0]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="write the input clamp's schematic and symbol of a kit")
    parser.add_argument("kit", choices=sorted(ldo.SYMBOLS))
    parser.add_argument("output", help="the schematic to write; the symbol goes beside it")
    parser.add_argument("--table", help="the device table (designs/clamp/KIT.toml)")
    arguments = parser.parse_args()
    path = pathlib.Path(arguments.table or HERE / f"{arguments.kit}.toml")
    try:
        table = tomllib.loads(path.read_text())
        text = schematic(arguments.kit, table)
    except (OSError, tomllib.TOMLDecodeError, ValueError) as error:
        sys.exit(f"{path}: unreadable device table ({error})")
    output = pathlib.Path(arguments.output)
    output.write_text(text)
    output.with_suffix(".sym").write_text(ldo.symbol(PORTS))


if __name__ == "__main__":
    main()
