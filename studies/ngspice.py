import csv
import math
import os
import pathlib
import re
import shutil
import subprocess


class StudyError(RuntimeError):
    pass


# the lines of ngspice output that make a run worthless, after the sign-off tool's list. An operating point that
# ngspice finds only by its transient fallback is refused too, because a floating node still gets a value there.
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
                   r"^Too (few|many) parameters for subcircuit|no convergence|iteration limit reached|"
                   r"singular matrix|could not find a valid modelname|unknown subckt|no such vector|"
                   r"source stepping failed|Transient op started", re.M | re.I)
VALUE = re.compile(r"^(\w+) = (\S+)$")


def section(path, name):
    """the cards of a library section with whole paths, its nested sections written out"""
    path = pathlib.Path(os.path.expandvars(str(path)))
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise StudyError(f"{path} has no section {name}")
    lines = []
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            lines += section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            lines.append(f".include {path.parent / words[1]}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def parse(text, names, forgiven=None):
    """the value of every name from an ngspice log, or StudyError on any error, gap or doubt; forgiven matches the
    lines of an error that a study knows ngspice to recover from"""
    said = [line.strip() for line in text.splitlines()
            if ERROR.search(line) and not (forgiven and forgiven.search(line.strip()))]
    if said:
        raise StudyError(f"ngspice reported: {said[0]}")
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if not match or match[1] not in names:
            continue
        if match[1] in values:
            raise StudyError(f"{match[1]} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise StudyError(f"{match[1]} = {match[2]} is not a number") from None
        if not math.isfinite(value):
            raise StudyError(f"{match[1]} = {match[2]} is not finite")
        values[match[1]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise StudyError(f"no value for {', '.join(missing[:5])}" + (" and more" if len(missing) > 5 else ""))
    return values


def run(folder, deck, init, names, where, read=None):
    """the named values of one ngspice run of deck in folder, with the sign-off tool's start-up file, read by parse
    or by the study's own reader"""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)

    # one thread a run
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", *init]
    (folder / ".spiceinit").write_text(os.path.expandvars("\n".join(lines)) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    if not shutil.which("ngspice", path=environment.get("PATH")):
        raise StudyError("ngspice is not on PATH")

    # without stdbuf a message on stderr can land in the middle of a printed number
    result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(result.stdout)
    where = f"{where} ({folder / 'run.log'})"
    try:
        values = (read or parse)(result.stdout, names)
    except StudyError as error:
        raise StudyError(f"{where}: {error}") from None
    if result.returncode:
        raise StudyError(f"{where}: ngspice exit code {result.returncode}")
    return values


def read_table(path):
    """the rows of a study's table, past its comment lines"""
    with open(path) as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def write_table(rows, path, comment, fields):
    """a study's table, written whole or not at all"""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        writer.writerows(rows)
    partial.replace(path)
