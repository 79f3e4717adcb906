import argparse
import concurrent.futures
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from sizing.reference import DESIGN, fingers, sizes  # noqa: E402
from studies.ngspice import StudyError, parse, read_table, run, section, write_table  # noqa: E402,F401
PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 85)
MOS_CURRENTS = (2.5e-9, 5e-9, 10e-9, 20e-9, 40e-9, 80e-9, 160e-9)
BODY_CURRENT = 40e-9
BODY_SOURCE = 0.06
PAIR_CURRENTS = (10e-9, 20e-9, 40e-9, 80e-9)
PAIR_RATIO = 8
PNP_CURRENTS = (5e-9, 10e-9, 20e-9, 40e-9, 80e-9, 160e-9)
VIN = 2.4
TOLERANCE = 0.2e-3
FIELDS = ("device", "w", "l", "process", "temp", "hbt", "quantity", "current_a", "volts")

SKY130 = "$PDK_ROOT/sky130A/libs.tech/combined"
SG13G2 = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice"



def size(kit, key):
    """w and l in um of one of the design's devices"""
    return tuple(f"{value:g}" for value in sizes(kit)[key])


# per kit: the devices (model, polarity, w, l in um), the size unit and extra instance parameters
KITS = {
    "sky130": {
        "nmos": ("sky130_fd_pr__nfet_g5v0d10v5", "n", *size("sky130", "unit")),
        "pmos": [("sky130_fd_pr__pfet_g5v0d10v5", "p", *size("sky130", "mirror")),
                 ("sky130_fd_pr__pfet_g5v0d10v5", "p", *size("sky130", "bias"))],
        "pnp": [("sky130_fd_pr__pnp_05v5_W3p40L3p40", ""), ("sky130_fd_pr__pnp_05v5_W0p68L0p68", "")],
        "unit": "",
        "parameters": "",
        "hbt": {process: "" for process in PROCESSES},
        "init": ["set ngbehavior=hsa"],
        "osdi": [],
        "sizes": "w and l in um",
    },
    "sg13g2": {
        "nmos": ("sg13_hv_nmos", "n", *size("sg13g2", "unit")),
        "pmos": [("sg13_hv_pmos", "p", *size("sg13g2", "mirror")), ("sg13_hv_pmos", "p", *size("sg13g2", "bias"))],
        "pnp": [("pnpMPA", " a=2p p=6u")],
        "unit": "u",
        "parameters": " ng={fingers}",
        "hbt": {"tt": "typ", "ss": "wcs", "ff": "bcs"},
        "init": [],
        "osdi": [f"{SG13G2}/osdi/{name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")],
        "sizes": "w and l in um, pnpMPA with a=2p p=6u",
    },
}

def kit_table(kit):
    try:
        return KITS[kit]
    except KeyError:
        raise StudyError(f"kit = {kit!r} has no device table (known: {', '.join(KITS)})") from None


def corners(kit):
    """(process, temp, hbt, with_mos) of every run, the MOS benches only at the hbt corner paired with the process"""
    table = kit_table(kit)
    found = []
    for process in PROCESSES:
        for temp in TEMPERATURES:
            paired = table["hbt"][process]
            hbts = [paired] + [hbt for hbt in ("typ", "wcs", "bcs") if hbt != paired] if paired else [""]
            found += [(process, temp, hbt, hbt == paired) for hbt in hbts]
    return found


def models(kit, process, hbt):
    """the model lines of the sign-off tool for this corner"""
    if kit == "sky130":
        passive = {"tt": "typ", "ss": "high", "ff": "low"}[process]
        text = "\n".join(section(f"{SKY130}/sky130.lib.spice", process))
        if passive != "typ":
            # the kit pairs its passive corners with typical transistors only, so they are swapped in here
            if "res_nom" not in text:
                raise StudyError(f"section {process} of sky130.lib.spice names no passive corner to replace")
            text = text.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
            text = text.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
        return text.split("\n")
    passive = kit_table(kit)["hbt"][process]
    folder = os.path.expandvars(f"{SG13G2}/models")
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{passive}", "CAP": f"cap_{passive}",
                "HBT": f"hbt_{hbt}", "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    return [f".lib {folder}/corner{name}.lib {part}" for name, part in sections.items()] + [
        f".include {folder}/sg13g2_bondpad.lib"]


def benches(kit, with_mos):
    """(name, row, netlist lines, expression) of every measurement in one run"""
    table = kit_table(kit)
    unit, parameters = table["unit"], table["parameters"]

    def mos(name, model, w, l, d, g, s, b):
        return f"x{name} {d} {g} {s} {b} {model} w={w}{unit} l={l}{unit}{parameters.format(fingers=fingers(kit, float(w)))}"

    found = []
    if with_mos:
        # diodes
        for index, (model, polarity, w, l) in enumerate([table["nmos"], *table["pmos"]]):
            for step, current in enumerate(MOS_CURRENTS):
                name = f"vgs_{index}_{step}"
                if polarity == "n":
                    lines = [f"i{name} 0 g{name} {current}", mos(name, model, w, l, f"g{name}", f"g{name}", "0", "0")]
                    expression = f"v(g{name})"
                else:
                    lines = [f"i{name} g{name} 0 {current}",
                             mos(name, model, w, l, f"g{name}", f"g{name}", "vin", "vin")]
                    expression = f"v(vin) - v(g{name})"
                found.append((name, (model, w, l, "vgs", current), lines, expression))

        # body effect
        model, _, w, l = table["nmos"]
        name = "vgs_body"
        lines = [f"i{name} 0 g{name} {BODY_CURRENT}", f"v{name} s{name} 0 {BODY_SOURCE}",
                 mos(name, model, w, l, f"g{name}", f"g{name}", f"s{name}", "0")]
        found.append((name, (model, w, l, "vgs_vsb60m", BODY_CURRENT), lines, f"v(g{name}) - v(s{name})"))

        # reference pair as built: the eight units' drains sit under cascodes whose gates are the cascode drop above
        # the unit's gate, and the unit's gate node carries the unit's current alone
        cascode_w, cascode_l = size(kit, "cascode")
        for step, current in enumerate(PAIR_CURRENTS):
            name = f"pair_{step}"
            lines = [f"i{name} 0 g{name} {current}", mos(f"{name}_unit", model, w, l, f"g{name}", f"g{name}", "0", "0"),
                     f"e{name} c{name} 0 g{name} 0 1", f"v{name}_drop c{name}x c{name} {DESIGN['cascode_drop']}",
                     f"e{name}_top d{name} 0 c{name}x 0 1", f"v{name}_top t{name} d{name} 0.3",
                     f"i{name}_sink r{name} 0 {current}"]
            for part in range(PAIR_RATIO):
                lines.append(mos(f"{name}_{part}", model, w, l, f"n{name}", f"g{name}", f"r{name}", "0"))
                lines.append(mos(f"{name}_{part}c", model, cascode_w, cascode_l, f"t{name}", f"c{name}x", f"n{name}", "0"))
            found.append((name, (model, w, l, "pair_vr", current), lines, f"v(r{name})"))

    # emitter-base diodes, base and collector at ground
    for index, (model, parameters) in enumerate(table["pnp"]):
        for step, current in enumerate(PNP_CURRENTS):
            name = f"veb_{index}_{step}"
            lines = [f"i{name} 0 e{name} {current}", f"x{name} 0 0 e{name} {model}{parameters}"]
            found.append((name, (model, "", "", "veb", current), lines, f"v(e{name})"))
    return found


def deck(kit, process, temp, hbt, with_mos):
    table = kit_table(kit)
    lines = [f"* device characterisation at {process}, {temp} C" + (f", hbt {hbt}" if hbt else ""),
             *models(kit, process, hbt), f".temp {temp}", f"vvin vin 0 {VIN}"]
    measured = benches(kit, with_mos)
    for _, _, netlist, _ in measured:
        lines += netlist
    lines += [".control", *(f"pre_osdi {os.path.expandvars(path)}" for path in table["osdi"]), "op"]
    for name, _, _, expression in measured:
        lines += [f"let {name} = {expression}", f"print {name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), measured


def simulate(kit, process, temp, hbt, with_mos, folder):
    """the rows of one run, from a deck written into folder"""
    text, measured = deck(kit, process, temp, hbt, with_mos)
    where = f"{kit} {process} {temp} C" + (f" hbt {hbt}" if hbt else "")
    values = run(folder, text, kit_table(kit)["init"], [name for name, _, _, _ in measured], where)
    rows = []
    for name, (device, w, l, quantity, current), _, _ in measured:
        volts = values[name]
        if not 0 < volts < VIN:
            raise StudyError(f"{where}: {name} = {volts} V is outside 0 to {VIN} V")
        rows.append({"device": device, "w": w, "l": l, "process": process, "temp": temp,
                     "hbt": hbt if quantity == "veb" else "",
                     "quantity": quantity, "current_a": f"{current:g}", "volts": f"{volts:.6f}"})
    return rows


def study(kit, jobs, build):
    tasks = corners(kit)
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = [pool.submit(simulate, kit, process, temp, hbt, with_mos,
                               build / kit / "_".join(str(part) for part in (process, temp, hbt) if part != ""))
                   for process, temp, hbt, with_mos in tasks]
        return [row for future in futures for row in future.result()]


def key(row):
    return tuple(str(row[field]) for field in FIELDS[:-1])


def read(path):
    return read_table(path)


def write(rows, path, kit):
    write_table(rows, path, f"generated by studies/devices/characterise.py {kit}, {kit_table(kit)['sizes']}", FIELDS)


def compare(rows, committed):
    """the differences between a new table and the committed one, empty when they agree within TOLERANCE"""
    new, old = {key(row): row for row in rows}, {key(row): row for row in committed}
    found = [f"not in the committed table: {', '.join(item)}" for item in sorted(set(new) - set(old))]
    found += [f"not measured: {', '.join(item)}" for item in sorted(set(old) - set(new))]
    for item in sorted(set(new) & set(old)):
        difference = float(new[item]["volts"]) - float(old[item]["volts"])
        if abs(difference) > TOLERANCE:
            found.append(f"{', '.join(item)}: {new[item]['volts']} V against {old[item]['volts']} V committed")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="gate-source, pair and emitter-base voltages at the corners")
    parser.add_argument("kit")
    parser.add_argument("out", help="the table to write")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--build", default=str(ROOT / "build" / "studies" / "devices"), help="folder of the runs")
    parser.add_argument("--check", metavar="COMMITTED", help="compare with this table within 0.2 mV")
    args = parser.parse_args(argv)
    try:
        kit_table(args.kit)
        rows = study(args.kit, args.jobs, pathlib.Path(args.build))
    except (StudyError, OSError) as error:
        sys.exit(f"characterise: {error}")
    write(rows, args.out, args.kit)
    print(f"{len(rows)} rows into {args.out}")
    if args.check:
        found = compare(rows, read(args.check))
        if found:
            print("\n".join(found[:20]), file=sys.stderr)
            sys.exit(f"characterise: {len(found)} rows differ from {args.check}")
        print(f"every row agrees with {args.check} within {TOLERANCE * 1000:g} mV")


if __name__ == "__main__":
    main()
