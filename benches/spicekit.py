# ------------------------------------------------------------------------------------------------
# spicekit: ngspice runs and figure lines of the benches
# ------------------------------------------------------------------------------------------------
import os
import re
import subprocess
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
STDCELL = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimError(RuntimeError):
    """An ngspice run that gives no trustworthy figure: an error line, a crash or a time-out."""


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def corner_value(key):
    """A corner setting (vdd, temp, vddd, ...) of the corner this run is at, as signoff gives it."""
    env = os.environ.get("SIGNOFF_" + key.upper())
    if env in (None, ""):
        raise SimError(f"no $SIGNOFF_{key.upper()}: run the bench under signoff (signoff sim)")
    return float(env) if re.fullmatch(NUMBER, env) else env


def header(temp=None):
    """The corner's model lines, from $SIGNOFF_HEADER; a temperature other than the corner's if asked."""
    if not os.environ.get("SIGNOFF_HEADER"):
        raise SimError("no $SIGNOFF_HEADER: run the bench under signoff (signoff sim)")
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if temp is not None:
        text = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", text)
    return text


def _used(text, names):
    """The block names that a netlist text instantiates (an x line naming the subcircuit)."""
    found = set()
    for line in re.findall(r"(?im)^x.*(?:\n\+.*)*", text):
        words = {word.lower() for word in re.split(r"[\s=]+", line)}
        found |= words & names
    return found


def netlist(body):
    """The blocks' subcircuits from $SIGNOFF_NETLIST; a deck that uses no block needs none."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    names = {path.stem.lower() for path in (ROOT / "blocks").glob("*.sp")} | {"fracn_top"}
    if _used(body, names) or re.search(r"(?im)^\.include\s+\"?top/", body):
        raise SimError("no $SIGNOFF_NETLIST: run the bench under signoff (signoff sim)")
    return ""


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


def _ngspice(command, folder, env, timeout_min):
    """ngspice's output, exit code and CPU seconds (its own rusage, reaped by wait4), or None
    for the output when it ran past the time-out."""
    process = subprocess.Popen(command, cwd=folder, env=env, text=True, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT)
    lock = threading.Lock()
    state = {"done": False, "killed": False}

    def expire():
        with lock:
            if not state["done"]:
                state["killed"] = True
                process.kill()

    # Mark the run done before wait4 reaps it, so that the timer never signals a reaped pid
    timer = threading.Timer(timeout_min * 60, expire)
    timer.start()
    text = process.stdout.read()
    with lock:
        state["done"] = True
    timer.cancel()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    process.stdout.close()
    return None if state["killed"] else text, process.returncode, usage.ru_utime + usage.ru_stime


def run(body, folder, name="bench", temp=None, timeout_min=60, may_fail=(), header_text=None, usage=None):
    """Run a deck body (no title, models or cells) in folder; return the log's text.
    Any error line, a failed measure not in may_fail, a crash or a time-out raises SimError.
    A dict given as usage receives the run's CPU seconds as usage["cpu_seconds"]."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    if header_text is not None and temp is not None:
        header_text = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", header_text)
    (folder / "header.inc").write_text(header(temp) if header_text is None else header_text)
    (folder / "cells.inc").write_text(netlist(body))
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name} at {corner_name() if header_text is None else 'tt'}\n.include header.inc\n.include cells.inc\n{body}\n.end\n")
    env = dict(os.environ, PDK="ihp-sg13g2", OPENBLAS_NUM_THREADS="1")
    text, code, seconds = _ngspice(["stdbuf", "-oL", "ngspice", "-b", deck.name], folder, env, timeout_min)
    if usage is not None:
        usage["cpu_seconds"] = seconds
    if text is None:
        raise SimError(f"{name}: ngspice ran past {timeout_min} min")
    (folder / f"{name}.log").write_text(text)
    errors = [line.strip() for line in text.split("\n") if ERROR.search(line) and not FAILED.match(line)
              and not FAILED_PARAM.match(line)]
    failed = [m for m in failed_measures(text) if m.lower() not in {x.lower() for x in may_fail}]
    if errors or code != 0:
        raise SimError(f"{name}: ngspice failed ({(errors or ['exit code %d' % code])[0][:160]}); see {folder}/{name}.log")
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
