import argparse
import concurrent.futures
import dataclasses
import os
import pathlib
import re
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from studies.ngspice import StudyError, parse, read_table, run, section, write_table  # noqa: E402,F401
SKY130 = "$PDK_ROOT/sky130A/libs.tech/combined"
SG13G2 = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice"

# each bench with its inputs
BENCHES = {
    "ref": ("benches/reference.sp", (1.5, 2.4, 3.3)),
    "ref_startup": ("benches/reference_startup.sp", (1.5, 3.3)),
}
TEMPERATURES = {-40: "cold", 27: "", 85: "hot"}
FIELDS = ("crossing", "kind", "bench", "process", "temp", "res", "cap", "hbt", "vdd")

# per kit: the passive corners (low and high resistance), the hbt corners, the locked name of the kit,
# the start-up lines of ngspice
KITS = {
    "sky130": {
        "passives": ("low", "high"),
        "hbts": (),
        "lock": "sky130",
        "init": ["set ngbehavior=hsa"],
    },
    "sg13g2": {
        "passives": ("bcs", "wcs"),
        "hbts": ("wcs", "bcs"),
        "lock": "ihp-sg13g2",
        "init": [f"osdi {SG13G2}/osdi/{name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")],
    },
}

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    kind: str
    process: str
    temp: int
    res: str
    cap: str
    hbt: str


def kit_table(kit):
    try:
        return KITS[kit]
    except KeyError:
        raise StudyError(f"kit = {kit!r} has no crossing table (known: {', '.join(KITS)})") from None


def crossing(kit, process, temp, res="typ", hbt="typ"):
    """one crossing, the capacitors at the resistors' corner, named by what differs from typical"""
    if not kit_table(kit)["hbts"]:
        hbt = ""
    parts = (process, TEMPERATURES[temp], f"res_{res}" * (res != "typ"), f"hbt_{hbt}" * (hbt not in ("typ", "")))
    return Corner("_".join(part for part in parts if part), "crossing", process, temp, res, res, hbt)


def locked(kit):
    """the five corners of the locked limits file"""
    table = kit_table(kit)
    limits = tomllib.loads((ROOT / "signoff" / f"ldo_{kit}.limits.toml").read_text())
    if limits.get("kit") != table["lock"]:
        raise StudyError(f"signoff/ldo_{kit}.limits.toml is for kit {limits.get('kit')!r}")
    default = "typ" if table["hbts"] else ""
    return [Corner(entry["name"], "locked", entry["process"], int(entry["temp"]), entry.get("res", "typ"),
                   entry.get("cap", "typ"), entry.get("hbt", default)) for entry in limits["corner"]]


def corners(kit):
    table = kit_table(kit)
    low, high = table["passives"]
    found = []

    # passives against transistors
    for temp in (-40, 85):
        found += [crossing(kit, "ss", temp, low), crossing(kit, "ff", temp, high)]

    # fast and hot, slow and cold
    found += [crossing(kit, "ff", 85, low), crossing(kit, "ss", -40, high)]
    found += [crossing(kit, "tt", 27, high), crossing(kit, "tt", 27, low)]

    # hbt against the MOS corner, resistors typical and at the other extreme
    for process, opposite in (("ss", low), ("ff", high)):
        for temp in (-40, 85):
            for hbt in table["hbts"]:
                found += [crossing(kit, process, temp, res, hbt) for res in ("typ", opposite)]
    found += [crossing(kit, "tt", 27, "typ", hbt) for hbt in table["hbts"]]

    found += locked(kit)
    names = [corner.name for corner in found]
    if len(set(names)) != len(names):
        raise StudyError(f"crossing names repeat: {sorted({name for name in names if names.count(name) > 1})}")
    return found


def runs(kit):
    """(corner, bench, vdd) of every run"""
    return [(corner, bench, vdd) for corner in corners(kit) for bench, (_, vdds) in BENCHES.items() for vdd in vdds]


def models(kit, corner, mismatch=False):
    """the model lines of a corner, with the kit's mismatch sections where asked"""
    if kit == "sky130":
        if (corner.res == "typ") != (corner.cap == "typ"):
            raise StudyError(f"{corner.name}: sky130 has no file for typical resistors with other capacitors")
        lines = section(f"{SKY130}/sky130.lib.spice", corner.process + "_mm" * mismatch)
        if corner.res != "typ":
            # the kit's process sections carry nominal passives only, so the passive corner is swapped in
            text = "\n".join(lines)
            if "res_nom" not in text or "res_typical__cap_typical" not in text:
                raise StudyError(f"section {corner.process} of sky130.lib.spice names no passive corner to replace")
            text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
            lines = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}").split("\n")
        for line in lines:
            if line.startswith(".include ") and not os.path.isfile(line.split()[1]):
                raise StudyError(f"{corner.name}: the kit has no {line.split()[1]}")
        return lines

    kit_table(kit)
    folder = pathlib.Path(os.path.expandvars(f"{SG13G2}/models"))
    end = "_mismatch" * mismatch
    sections = {"MOSlv": f"mos_{corner.process}{end}", "MOShv": f"mos_{corner.process}{end}",
                "RES": f"res_{corner.res}{end}", "CAP": f"cap_{corner.cap}{end}", "HBT": f"hbt_{corner.hbt}{end}",
                "DIO": f"dio_{corner.process if corner.process in ('ss', 'ff') else 'tt'}"}
    lines = []
    for name, part in sections.items():
        path = folder / f"corner{name}.lib"
        if not re.search(rf"^\.lib\s+{part}\s*$", path.read_text(), re.M | re.I):
            raise StudyError(f"{corner.name}: {path} has no section {part}")
        lines.append(f".lib {path} {part}")
    return lines + [f".include {folder}/sg13g2_bondpad.lib"]


def body(path):
    """a bench deck less its title, comments and .end"""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise StudyError(f"{path} has no title line")
    kept = [line for line in lines[1:] if line.strip() and not line.lstrip().startswith("*")]
    if not kept or kept[-1].strip().lower() != ".end":
        raise StudyError(f"{path} does not end in .end")
    kept = kept[:-1]
    for line in kept:
        if re.match(r"\s*\.(lib|inc\w*|end)\b", line, re.I):
            raise StudyError(f"{path}: '{line.strip()}' is for the study to write")
    if not any(re.match(r"\s*x\S*\s.*\sreference\s*$", line, re.I) for line in kept):
        raise StudyError(f"{path} has no instance of the reference")
    return kept


def figures(lines):
    """the names that a bench prints, in order"""
    found = [name for line in lines if re.match(r"\s*print\s", line) for name in line.split()[1:]]
    if not found:
        raise StudyError("the bench prints nothing")
    return found


def deck(kit, corner, bench, vdd, netlist, lines):
    title = [f"{corner.process}", f"{corner.temp} C", f"res {corner.res}", f"cap {corner.cap}"]
    title += [f"hbt {corner.hbt}"] * bool(corner.hbt) + [f"{vdd} V"]
    return "\n".join([f"* {bench} at {corner.name}: {', '.join(title)}", *models(kit, corner), f".temp {corner.temp}",
                      f".param vdd={vdd}", f".include {netlist}", *lines, ".end", ""])


def simulate(kit, corner, bench, vdd, folder, netlist, lines):
    text = deck(kit, corner, bench, vdd, netlist, lines)
    values = run(folder, text, kit_table(kit)["init"], figures(lines), f"{kit} {corner.name} {bench} at {vdd} V")
    row = {"crossing": corner.name, "kind": corner.kind, "bench": bench, "process": corner.process,
           "temp": corner.temp, "res": corner.res, "cap": corner.cap, "hbt": corner.hbt, "vdd": vdd}
    return row | {name: repr(value) for name, value in values.items()}


def netlist_of(kit, path, build):
    """a copy of the reference's netlist in build, once it is known to come from this tree's schematic"""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing; make reference writes it")
    text = path.read_text()
    source = re.search(r"^\*\* sch_path: (.*\S)\s*$", text, re.M)
    schematic = ROOT / "designs" / "reference" / kit / "reference.sch"
    if not source or pathlib.Path(source[1]).resolve() != schematic.resolve():
        raise StudyError(f"{path} was netlisted from {source[1] if source else 'no schematic'}, not from {schematic}")
    if not re.search(r"^\.subckt reference vin vss vref iref nbias ncas\s*$", text, re.M | re.I):
        raise StudyError(f"{path} has no subcircuit reference vin vss vref iref nbias ncas")

    # the runs include a copy, so that a netlist written again during the study can't mix two designs
    copy = build / kit / "reference.spice"
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(text)
    return copy


def study(kit, jobs, build, netlist):
    build = pathlib.Path(build).resolve()
    netlist = netlist_of(kit, netlist, build)
    bodies = {bench: body(ROOT / path) for bench, (path, _) in BENCHES.items()}
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = [pool.submit(simulate, kit, corner, bench, vdd, build / kit / corner.name / f"{bench}_{vdd}", netlist,
                               bodies[bench]) for corner, bench, vdd in runs(kit)]
        return [future.result() for future in futures]


def fields():
    names = list(FIELDS)
    for path, _ in BENCHES.values():
        names += [name for name in figures(body(ROOT / path)) if name not in names]
    return names


def read(path):
    return read_table(path)


def write(rows, path, kit):
    write_table(rows, path, f"generated by studies/reference/crossings.py {kit} from designs/reference/{kit}/reference.sch", fields())


def targets(kit):
    """(row, bench, figure, min, max, inputs) of the reference's rows in the sign-off configuration that the study runs"""
    config = tomllib.loads((ROOT / "signoff" / f"ldo_{kit}.toml").read_text())
    found = []
    for spec in config.get("spec", []):
        bench, figure = spec["figure"].split(".")
        # the study runs its own benches without mismatch
        if spec.get("cell") == "reference" and bench in BENCHES and "samples" not in spec:
            found.append((spec["name"], bench, figure, spec.get("min"), spec.get("max"), spec.get("at", {}).get("vdd")))
    return found


def summary(rows, kit):
    """the extremes of each row of the configuration over every run, and the runs that miss it"""
    lines = []
    for name, bench, figure, low, high, vdds in targets(kit):
        chosen = [row for row in rows if row["bench"] == bench and (vdds is None or float(row["vdd"]) in vdds)]
        if vdds is None:
            # the bench sets its own inputs for these figures, so each crossing counts once
            first = {}
            for row in chosen:
                first.setdefault(row["crossing"], row)
            chosen = list(first.values())
        if not chosen:
            raise StudyError(f"row {name}: no run of bench {bench}")
        ordered = sorted(chosen, key=lambda row: float(row[figure]))
        where = (lambda row: row["crossing"]) if vdds is None else (lambda row: f"{row['crossing']}, {row['vdd']} V")
        for label, row in (("lowest", ordered[0]), ("highest", ordered[-1])):
            lines.append(f"{name}: {label} {figure} = {float(row[figure]):.6g} at {where(row)}")
        for row in chosen:
            value = float(row[figure])
            if (low is not None and value < low) or (high is not None and value > high):
                lines.append(f"{name}: missed, {figure} = {value:.6g} at {where(row)} (limits {low} to {high})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="the reference at the crossings outside CI and the locked corners")
    parser.add_argument("kit")
    parser.add_argument("out", help="the table to write")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--build", default=str(ROOT / "build" / "studies" / "reference"), help="folder of the runs")
    parser.add_argument("--netlist", help="the reference's netlist (build/reference/KIT/reference.spice)")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        kit_table(args.kit)
        netlist = args.netlist or ROOT / "build" / "reference" / args.kit / "reference.spice"
        rows = study(args.kit, args.jobs, pathlib.Path(args.build), netlist)
        write(rows, args.out, args.kit)
        print("\n".join(summary(rows, args.kit)))
    except (StudyError, OSError) as error:
        sys.exit(f"crossings: {error}")
    print(f"{len(rows)} runs of {args.kit} into {args.out} in {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    main()
