"""Writes the reference schematic of one kit from its device table, for xschem."""
import argparse
import pathlib
import sys
import tomllib

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
from sizing.reference import fingers  # noqa: E402

PORTS = ("vin", "vss", "vref", "iref", "nbias", "ncas")
RESISTORS = ("r1", "rc", "rs", "r4", "r5", "hold")

# the topology, the same on both kits: name, kind, size key in the table, pins
PARTS = [
    ("MPA", "pmos", "mirror", {"d": "a1", "g": "pg", "s": "pa", "b": "vin"}),
    ("RSA", "resistor", "rs", {"p": "vin", "m": "pa", "b": "vss"}),
    ("MPAC", "pmos", "mirror_cascode", {"d": "ncas", "g": "pc", "s": "a1", "b": "vin"}),
    ("MPB", "pmos", "mirror", {"d": "b1", "g": "pg", "s": "pb", "b": "vin"}),
    ("RSB", "resistor", "rs", {"p": "vin", "m": "pb", "b": "vss"}),
    ("MPBC", "pmos", "mirror_cascode", {"d": "pg", "g": "pc", "s": "b1", "b": "vin"}),
    ("MPI", "pmos", "mirror", {"d": "i1", "g": "pg", "s": "pi", "b": "vin"}),
    ("RSI", "resistor", "rs", {"p": "vin", "m": "pi", "b": "vss"}),
    ("MPIC", "pmos", "mirror_cascode", {"d": "iref", "g": "pc", "s": "i1", "b": "vin"}),
    ("MPBIAS", "pmos", "bias", {"d": "pc", "g": "pc", "s": "pbias", "b": "vin"}),
    ("RSBIAS", "resistor", "rs", {"p": "vin", "m": "pbias", "b": "vss"}),
    ("MNBIAS", "nmos", "unit", {"d": "pc", "g": "nbias", "s": "vss", "b": "vss"}),
    ("MNA", "nmos", "unit", {"d": "nbias", "g": "nbias", "s": "vss", "b": "vss"}),
    ("RC", "resistor", "rc", {"p": "ncas", "m": "nbias", "b": "vss"}),
    ("R4", "resistor", "r4", {"p": "vref", "m": "vss", "b": "vss"}),
    ("R5", "resistor", "r5", {"p": "vref", "m": "e", "b": "vss"}),
    ("Q1", "pnp", "pnp", {"c": "vss", "b": "vss", "e": "e"}),
    ("MSENSE", "pmos", "sense", {"d": "su", "g": "pg", "s": "vin", "b": "vin"}),
    ("MINJC", "pmos", "inject_cascode", {"d": "ncas", "g": "su", "s": "vin", "b": "vin"}),
    ("MINJB", "pmos", "inject_bias", {"d": "nbias", "g": "su", "s": "vin", "b": "vin"}),
]


def repeated_parts(ratio, outputs, segments, strips):
    """the Q units of the pair with their cascodes, the output mirrors, R1's parallel strips and the hold resistor's
    segments, each drawn since nothing here takes m="""
    parts = [(f"R1_{index + 1}", "resistor", "r1", {"p": "nr", "m": "vss", "b": "vss"}) for index in range(strips)]
    nets = ["su"] + [f"h{index}" for index in range(1, segments)] + ["vss"]
    for index in range(segments):
        parts.append((f"RHOLD{index + 1}", "resistor", "hold", {"p": nets[index], "m": nets[index + 1], "b": "vss"}))
    for index in range(1, outputs + 1):
        parts.append((f"MPO{index}", "pmos", "mirror", {"d": f"o{index}", "g": "pg", "s": f"po{index}", "b": "vin"}))
        parts.append((f"RSO{index}", "resistor", "rs", {"p": "vin", "m": f"po{index}", "b": "vss"}))
        parts.append((f"MPOC{index}", "pmos", "mirror_cascode", {"d": "vref", "g": "pc", "s": f"o{index}", "b": "vin"}))
    for index in range(1, ratio + 1):
        parts.append((f"MNB{index}", "nmos", "unit", {"d": "nb", "g": "nbias", "s": "nr", "b": "vss"}))
        parts.append((f"MNC{index}", "nmos", "cascode", {"d": "pg", "g": "ncas", "s": "nb", "b": "vss"}))
    return parts


# per kit: symbol, pin offsets from the symbol origin, attributes
MOS_PINS = {"nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
            "pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}}
TWO_PINS = {"p": (0, -30), "m": (0, 30), "b": (-20, 0)}
PNP_PINS = {"c": (20, 30), "b": (-20, 0), "e": (20, -30)}


def sky130_attributes(name, kind, entry):
    if kind in ("nmos", "pmos"):
        return (f"name={name}\nL={entry['l']}\nW={entry['w']}\nnf=1\nmult=1\n"
                "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
                "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
                "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\n"
                f"model={entry['device']}\nspiceprefix=X")
    if kind == "resistor":
        return f"name={name}\nL={entry['l']}\nmodel=res_xhigh_po_0p35\nspiceprefix=X\nmult=1"
    if kind == "pnp":
        return f"name={name}\nmodel={entry['device']}\nm=1\nspiceprefix=X"
    raise KeyError(kind)


def sg13g2_attributes(name, kind, entry):
    if kind in ("nmos", "pmos"):
        return (f"name={name}\nl={entry['l']}u\nw={entry['w']}u\nng={fingers('sg13g2', entry['w'])}\nm=1\n"
                f"model={entry['device']}\nspiceprefix=X")
    if kind == "resistor":
        return (f"name={name}\nw={entry['w']}e-6\nl={entry['l']}e-6\nmodel=rhigh\nbody=vss\n"
                "spiceprefix=X\nb=0\nm=1")
    if kind == "pnp":
        return f"name={name}\nmodel={entry['device']}\nspiceprefix=X\nw=1.0e-6\nl=2.0e-6\nm=1"
    raise KeyError(kind)


KITS = {
    "sky130": {
        "symbols": {"nmos": "sky130_fd_pr/{device}.sym", "pmos": "sky130_fd_pr/{device}.sym",
                    "resistor": "sky130_fd_pr/res_xhigh_po_0p35.sym", "pnp": "sky130_fd_pr/pnp_05v5.sym"},
        "attributes": sky130_attributes,
        "body_pin": True,
    },
    "sg13g2": {
        "symbols": {"nmos": "sg13g2_pr/{device}.sym", "pmos": "sg13g2_pr/{device}.sym",
                    "resistor": "sg13g2_pr/rhigh.sym", "pnp": "sg13g2_pr/pnpMPA.sym"},
        "attributes": sg13g2_attributes,
        "body_pin": False,
    },
}


def pins_of(kind):
    if kind in MOS_PINS:
        return MOS_PINS[kind]
    return {"resistor": TWO_PINS, "pnp": PNP_PINS}[kind]


def schematic(kit, table):
    style = KITS[kit]
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{generated by designs/reference/schematic.py from designs/reference/{kit}.toml}} 0 -140 0 0 0.3 0.3 {{}}"]
    labels = 0
    for index, port in enumerate(PORTS):
        lines.append(f"C {{devices/iopin.sym}} {-200} {index * 40} 0 0 {{name=p{index} lab={port}}}")
    parts = PARTS + repeated_parts(table["ratio"], table["outputs"], table["hold"]["segments"], table["r1"]["strips"])
    for index, (name, kind, key, pins) in enumerate(parts):
        x, y = 200 + (index % 8) * 200, (index // 8) * 200
        entry = table[key]
        symbol = style["symbols"][kind].format(device=entry.get("device", ""))
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{style['attributes'](name, kind, entry)}}}")
        for pin, net in pins.items():
            if pin == "b" and kind == "resistor" and not style["body_pin"]:
                continue
            dx, dy = pins_of(kind)[pin]
            labels += 1
            lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{labels} lab={net}}}")
    return "\n".join(lines) + "\n"


def area(table):
    """the gate area of the transistors and the body area of the resistors, in um2, by part of the table"""
    found = {}
    for name, kind, key, _ in PARTS + repeated_parts(table["ratio"], table["outputs"], table["hold"]["segments"],
                                                     table["r1"]["strips"]):
        if kind == "pnp":
            continue
        w, l = table[key]["w"], table[key]["l"]
        if not (w > 0 and l > 0):
            raise ValueError(f"{name}: w = {w} um and l = {l} um must both be above 0")
        found[key] = found.get(key, 0.0) + w * l
    return found


def main():
    parser = argparse.ArgumentParser(description="write the reference schematic of a kit")
    parser.add_argument("kit", choices=sorted(KITS))
    parser.add_argument("output", nargs="?", help="the schematic to write")
    parser.add_argument("--area", action="store_true", help="print the device and resistor areas")
    arguments = parser.parse_args()
    table = tomllib.loads((HERE / f"{arguments.kit}.toml").read_text())
    if arguments.area:
        parts = area(table)
        mos = sum(value for key, value in parts.items() if key not in RESISTORS)
        for key, value in sorted(parts.items(), key=lambda item: -item[1]):
            print(f"{key:16} {value:10.1f} um2")
        print(f"{'gates':16} {mos:10.1f} um2")
        print(f"{'resistor bodies':16} {sum(parts.values()) - mos:10.1f} um2")
    if arguments.output:
        pathlib.Path(arguments.output).write_text(schematic(arguments.kit, table))


if __name__ == "__main__":
    main()
