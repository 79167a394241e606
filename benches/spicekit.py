"""Shared ngspice plumbing of the project's benches: the corner's model header, the blocks'
netlist, one ngspice run in its own folder, and the reading of 'name = number' lines.

Under `signoff` the header and the netlist are the files named by $SIGNOFF_HEADER and
$SIGNOFF_NETLIST; run by hand (make tables, block design, benches/sim) they are built here from
the corners of signoff/fracn.limits.toml and the files in blocks/.
"""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
STDCELL = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimError(RuntimeError):
    """An ngspice run that gives no trustworthy figure: an error line, a crash or a time-out."""


def corners():
    """The corners of the locked limits, by name."""
    table = tomllib.loads((ROOT / "signoff/fracn.limits.toml").read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def corner_value(key, default=None):
    """A corner setting (vdd, temp, vddd, ...) of the corner this run is at."""
    env = os.environ.get("SIGNOFF_" + key.upper())
    if env not in (None, ""):
        return float(env) if re.fullmatch(NUMBER, env) else env
    entry = corners()[corner_name()]
    if key in entry:
        return entry[key]
    return entry.get("params", {}).get(key, default)


def header(corner="tt", seed=None, temp=None):
    """Model lines for a corner, the same sections that signoff loads, plus the kit's standard cells."""
    if os.environ.get("SIGNOFF_HEADER"):
        text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        if temp is not None:
            text = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", text)
        return text
    entry = corners()[corner]
    end = "_mismatch" if seed else ""
    process = entry.get("process", "tt")
    sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}",
                "RES": f"res_{entry.get('res', 'typ')}{end}", "CAP": f"cap_{entry.get('cap', 'typ')}{end}",
                "HBT": f"hbt_{entry.get('hbt', 'typ')}{end}", "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {MODELS}/corner{file}.lib {section}" for file, section in sections.items()]
    lines += [f".include {MODELS}/sg13g2_bondpad.lib", f".include {STDCELL}"]
    lines += [f".option seed={seed or 1}", f".temp {entry['temp'] if temp is None else temp}", f".param vdd={entry['vdd']}"]
    lines += [f".param {name}={value}" for name, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def _used(text, names):
    """The block names that a netlist text instantiates (an x line naming the subcircuit)."""
    found = set()
    for line in re.findall(r"(?im)^x.*(?:\n\+.*)*", text):
        words = {word.lower() for word in re.split(r"[\s=]+", line)}
        found |= words & names
    return found


def netlist(body=None, folder=None):
    """The blocks' subcircuits: signoff's netlist of the listed cells, or the files in blocks/ that
    the deck body needs (with the blocks those instantiate, and top/fracn_top.sp where used)."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    files = {path.stem.lower(): path for path in sorted((ROOT / "blocks").glob("*.sp"))}
    if body is None:
        return "\n".join(path.read_text() for path in files.values())
    for name in re.findall(r"(?im)^\.include\s+\"?([^\s\"]+)", body):  # files the deck includes
        for place in (ROOT / name, Path(folder or ROOT) / name):
            if place.is_file():
                body += "\n" + place.read_text()
                break
    need, todo = set(), _used(body, set(files))
    while todo:
        name = todo.pop()
        need.add(name)
        todo |= _used(files[name].read_text(), set(files)) - need
    return "\n".join(files[name].read_text() for name in sorted(need))


def spiceinit(folder):
    """ngspice's start-up file: one thread, the kit's OSDI models. signoff gives its own."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    osdi = sorted((PDK / "libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    lines += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit|could not find a valid modelname")
FAILED = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
FAILED_PARAM = re.compile(r"(?m)^\s*(\w+)\s*=\s*failed\b", re.I)  # a .meas param whose expression failed


def failed_measures(text):
    return [a or b for a, b in FAILED.findall(text)] + FAILED_PARAM.findall(text)


def run(body, folder, name="bench", corner=None, seed=None, temp=None, timeout_min=60, may_fail=()):
    """Run a deck body (no title, models or cells) in folder; return the log's text.
    Any error line, a failed measure not in may_fail, a crash or a time-out raises SimError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = corner or corner_name()
    spiceinit(folder)
    (folder / "header.inc").write_text(header(corner, seed, temp))
    (folder / "cells.inc").write_text(netlist(body, folder))
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name} at {corner}\n.include header.inc\n.include cells.inc\n{body}\n.end\n")
    env = dict(os.environ, PDK="ihp-sg13g2", OPENBLAS_NUM_THREADS="1")
    try:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, env=env, text=True,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=timeout_min * 60)
    except subprocess.TimeoutExpired:
        raise SimError(f"{name}: ngspice ran past {timeout_min} min") from None
    text = done.stdout
    (folder / f"{name}.log").write_text(text)
    errors = [line.strip() for line in text.split("\n") if ERROR.search(line) and not FAILED.match(line)
              and not FAILED_PARAM.match(line)]
    failed = [m for m in failed_measures(text) if m.lower() not in {x.lower() for x in may_fail}]
    if errors or done.returncode != 0:
        raise SimError(f"{name}: ngspice failed ({(errors or ['exit code %d' % done.returncode])[0][:160]}); see {folder}/{name}.log")
    if failed:
        raise SimError(f"{name}: measure {failed[0]} failed; see {folder}/{name}.log")
    return text


VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")


def values(text):
    """Every 'name = number' line of a log, the last one of each name winning; failed measures are absent."""
    found = {}
    failed = {m.lower() for m in failed_measures(text)}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if match and match[1].lower() not in failed:
            found[match[1].lower()] = float(match[2])
    return found


def read_wrdata(path):
    """Columns of a wrdata file (time and value pairs, each vector with its own time column) as lists."""
    import numpy
    data = numpy.loadtxt(path)
    if data.ndim == 1:
        data = data[None, :]
    return data


def main(argv):
    """benches/sim DECK [--corner C] [--out DIR] [--temp T]: run one bench deck by hand and print its figures."""
    import argparse
    parser = argparse.ArgumentParser(prog="benches/sim", description=main.__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--out")
    parser.add_argument("--may-fail", default="")
    args = parser.parse_args(argv)
    deck = Path(args.deck)
    body = deck.read_text()
    body = "\n".join(body.split("\n")[1:]) if body.startswith("*") else body  # the title line
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    out = Path(args.out or ROOT / "build/sim" / f"{deck.stem}_{args.corner}")
    try:
        text = run(body, out, deck.stem, args.corner, temp=args.temp, may_fail=args.may_fail.split(","))
    except SimError as error:
        print(error, file=sys.stderr)
        return 1
    for key, value in values(text).items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
