import argparse
import concurrent.futures
import csv
import os
import pathlib
import re
import subprocess
import sys
import tempfile

GRID_NM = 5
PROCESSES = ("tt", "ss", "ff")

# per kit: the model library, its section per process, the file that holds the bins, the devices
KITS = {
    "sky130": {
        "library": "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice",
        "bins": "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice",
        "header": [".option scale=1e-6"],
        "devices": {
            "nfet_01v8": ("sky130_fd_pr__nfet_01v8", "n"),
            "pfet_01v8": ("sky130_fd_pr__pfet_01v8", "p"),
            "nfet_g5v0d10v5": ("sky130_fd_pr__nfet_g5v0d10v5", "n"),
            "pfet_g5v0d10v5": ("sky130_fd_pr__pfet_g5v0d10v5", "p"),
            "nfet_05v0_nvt": ("sky130_fd_pr__nfet_05v0_nvt", "n"),
        },
    },
}


class StudyError(RuntimeError):
    pass


def kit_table(kit):
    try:
        return KITS[kit]
    except KeyError:
        raise StudyError(f"kit = {kit!r} has no model range table (known: {', '.join(KITS)})") from None


def bins(path, model):
    """the (lmin, lmax, wmin, wmax) of every bin of a model, in nm"""
    text = pathlib.Path(os.path.expandvars(path)).read_text()
    found = re.search(rf"^\.subckt\s+{re.escape(model)}\s.*?^\.ends", text, re.S | re.M | re.I)
    if not found:
        raise StudyError(f"{path} has no subcircuit {model}")
    result = []
    for card in re.split(r"^\.model\s", found[0], flags=re.M | re.I)[1:]:
        values = {}
        for key in ("lmin", "lmax", "wmin", "wmax"):
            match = re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", card)
            if not match:
                raise StudyError(f"a bin of {model} has no {key}")
            values[key] = round(float(match[1]) * 1e9)
        result.append((values["lmin"], values["lmax"], values["wmin"], values["wmax"]))
    if not result:
        raise StudyError(f"{model} has no model bins")
    return result


def holes(boxes):
    """cells of the bins' edge grid that no bin covers"""
    ls = sorted({b[0] for b in boxes} | {b[1] for b in boxes})
    ws = sorted({b[2] for b in boxes} | {b[3] for b in boxes})
    found = []
    for low_l, high_l in zip(ls, ls[1:]):
        for low_w, high_w in zip(ws, ws[1:]):
            l, w = (low_l + high_l) / 2, (low_w + high_w) / 2
            if not any(b[0] <= l <= b[1] and b[2] <= w <= b[3] for b in boxes):
                found.append((low_l, high_l, low_w, high_w))
    return found


def deck(kit, model, polarity, process, sizes, temperature=27):
    table = kit_table(kit)
    drive = "1" if polarity == "n" else "-1"
    lines = [f"* model range probe of {model}",
             f".lib {os.path.expandvars(table['library'])} {process}", *table["header"], f".temp {temperature}",
             f"vd d 0 {drive}", f"vg g 0 {drive}"]
    for index, (w, l) in enumerate(sizes):
        lines.append(f"xm{index} d g 0 0 {model} w={w / 1000:.3f} l={l / 1000:.3f}")
    lines += [".control", "op", "print i(vd)", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(kit, model, polarity, process, sizes, temperature=27):
    """(True, '') when every size simulates, else (False, what ngspice said)"""
    with tempfile.TemporaryDirectory(prefix="model_range.") as folder:
        pathlib.Path(folder, "probe.sp").write_text(deck(kit, model, polarity, process, sizes, temperature))
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            run = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, env=environment, timeout=600,
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except FileNotFoundError:
            raise StudyError("ngspice is not on PATH") from None
    lines = run.stdout.splitlines()
    if any(re.match(r"\s*i\(vd\)\s*=\s*[-+0-9.eE]+\s*$", line) for line in lines):
        return True, ""
    said = [line.strip() for line in lines if re.search(r"Fatal:|could not find a valid modelname", line)]
    if not said:
        raise StudyError(f"ngspice neither simulated nor refused {model} at {process}:\n{run.stdout[-2000:]}")
    return False, said[0]


def corners_of(boxes, least_w, least_l):
    """each bin's corners, exact and one grid step inside"""
    points = set()
    for lmin, lmax, wmin, wmax in boxes:
        for w in (max(wmin, least_w), wmin + GRID_NM, wmax - GRID_NM, wmax):
            for l in (max(lmin, least_l), lmin + GRID_NM, lmax - GRID_NM, lmax):
                points.add((w, l))
    return sorted(points)


def study(kit, device, least_w, least_l, pool=None):
    table = kit_table(kit)
    model, polarity = table["devices"][device]
    boxes = bins(table["bins"], model)
    if holes(boxes):
        raise StudyError(f"the bins of {model} leave holes: {holes(boxes)}")
    w_max = max(b[3] for b in boxes)
    l_bins = max(b[1] for b in boxes)

    # every bin at its corners, one deck a bin and process
    tasks = [(process, box) for process in PROCESSES for box in boxes]
    failing = []
    runs = (pool.map if pool else map)(lambda task: simulate(kit, model, polarity, task[0],
                                                             corners_of([task[1]], least_w, least_l)), tasks)
    for (process, box), (passed, said) in zip(tasks, runs):
        if not passed:
            failing.append((process, box, said))

    # bisect the length of each failing bin at its narrow and wide ends
    l_max, limit = l_bins, ("", "", "every bin simulates at every process")
    for process, (lmin, lmax, wmin, wmax), said in sorted(failing, key=lambda entry: entry[1]):
        short = max(lmin + GRID_NM, least_l)
        for w in (max(wmin, least_w), wmax):
            top = min(lmax, l_max)
            if top < short or simulate(kit, model, polarity, process, [(w, top)])[0]:
                continue
            if not simulate(kit, model, polarity, process, [(w, short)])[0]:
                raise StudyError(f"{model} fails at the short end of a bin, w = {w} nm, l = {short} nm, {process}")
            good, bad = short, top
            while bad - good > GRID_NM:
                middle = (good + bad) // 2 // GRID_NM * GRID_NM
                if middle <= good:
                    middle = good + GRID_NM
                if simulate(kit, model, polarity, process, [(w, middle)])[0]:
                    good = middle
                else:
                    bad = middle
            if good < l_max:
                l_max = good
                limit = (w, process, simulate(kit, model, polarity, process, [(w, bad)])[1])
    return {"device": device, "model": model, "w_least": min(b[2] for b in boxes), "w_largest": w_max,
            "l_least": min(b[0] for b in boxes), "l_bins": l_bins, "l_largest": l_max,
            "limit_w": limit[0], "limit_process": limit[1], "limit": limit[2]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="largest finger sizes that a kit's MOS models simulate")
    parser.add_argument("kit")
    parser.add_argument("out")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
    import kagen

    kit = kagen.kit(args.kit)
    devices = list(kit_table(args.kit)["devices"])

    # the bisections run in the device threads, the bin runs in the shared pool
    def one(device):
        recipe = kit.device(device)
        row = study(args.kit, device, round(recipe.w_min.value * 1000), round(recipe.l_min.value * 1000), pool)
        print(row, flush=True)
        return row

    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        with concurrent.futures.ThreadPoolExecutor(len(devices)) as outer:
            rows = list(outer.map(one, devices))
    with open(args.out, "w", newline="") as handle:
        handle.write(f"# generated by studies/model_range/model_range.py {args.kit}; sizes in nm\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


if __name__ == "__main__":
    main()
