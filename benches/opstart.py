# ------------------------------------------------------------------------------------------------
# opstart: running decks started on the IP's own bias
# ------------------------------------------------------------------------------------------------
import re
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicekit  # noqa: E402

# the operating-point deck's ramp
# Newton, gmin and source stepping first, then ngspice's transient operating point for 400 us
# with every supply ramped over 20 us (Design review, U6)
RAMP = "optran 1 1 1 10n 400u 20u"

# the running deck's start
# Turn the transient operating point off by its step size of 0: a held point that then fails
# stops the run with "The operating point could not be simulated" and "tran simulation(s)
# aborted", which spicekit.run raises (proved by running this file). A step size over the final
# time, as in optran 1 1 1 10n 0 0, is refused as a command error and leaves a transient
# operating point of no length, which returns the all-zero start as solved.
HELD = "optran 1 1 1 0 0 0"

LIMIT_V = 1e-4                                 # a slow filter's offset at the start
LATCH_V = 0.5                                  # the pump latch's least gon - goff when off


class Unsettled(spicekit.SimError):
    """An operating point or a running deck's start that the figures may not rest on."""


# ------------------------------------------------------------------------------------------------
# operating-point deck

def print_all(text, prefix=""):
    """{node: volts} from the 'print all' lines of an operating point, branch currents left out."""
    nodes = {}
    for line in text.split("\n"):
        match = re.match(rf"^([\w.]+) = ({spicekit.NUMBER})$", line.strip())
        if match and "#" not in match[1] and match[1].startswith(prefix):
            nodes[match[1]] = float(match[2])
    return nodes


def filters(prefix="", v2i_input="ib_v2i"):
    """The band DAC's and the V-to-I's reference filters as (output, input) node pairs."""
    return {"band DAC pg - pd": (prefix + "xdac.pg", prefix + "xdac.pd"),
            "V-to-I vtf - ib":  (prefix + "xv2i.vtf", prefix + v2i_input)}


def offsets(nodes, pairs):
    """Each filter's output minus its input, in volts; a missing node raises."""
    missing = [node for pair in pairs.values() for node in pair if node not in nodes]
    if missing:
        raise Unsettled(f"the operating point printed no {', '.join(missing)}")
    return {name: nodes[output] - nodes[source] for name, (output, source) in pairs.items()}


def refuse(found, name):
    """Raise when a filter sits more than LIMIT_V off its input, naming every offset."""
    text = ", ".join(f"{key} {value * 1e3:+.4f} mV" for key, value in found.items())
    if any(abs(value) > LIMIT_V for value in found.values()):
        raise Unsettled(f"{name}: a slow filter sits over {LIMIT_V * 1e3:.1f} mV off its input ({text})")
    return text


def _control(body):
    """The commands of a deck's .control section, comments and blank lines left out."""
    section = re.search(r"(?ims)^\.control\s*$(.*?)^\.endc\s*$", body)
    if not section:
        return []
    return [line.strip() for line in section[1].split("\n") if line.strip() and not line.strip().startswith("*")]


def solve(body, folder, name, pairs, timeout_min=30):
    """Run an operating-point deck body; return its nodes and ngspice's CPU seconds.
    The deck's .control ends in RAMP, op, print all, and it holds no XSPICE device."""
    if _control(body)[-3:] != [RAMP, "op", "print all"]:
        raise Unsettled(f"{name}: the deck's .control does not end in '{RAMP}', 'op', 'print all'")
    devices = re.findall(r"(?im)^a\S*", body)
    if devices:
        raise Unsettled(f"{name}: the operating-point deck holds an XSPICE device ({devices[0]})")

    usage = {}
    text = spicekit.run(body, folder, name, timeout_min=timeout_min, usage=usage)
    nodes = print_all(text)
    if not nodes:
        raise Unsettled(f"{name}: the operating point printed no node")
    refuse(offsets(nodes, pairs), name)
    return nodes, usage["cpu_seconds"]


# ------------------------------------------------------------------------------------------------
# running deck

def ic_lines(nodes, prefixes):
    """.ic lines of a running deck from the operating point's nodes. prefixes maps an op-deck
    prefix onto the running deck's, the longest match winning; None leaves those nodes out."""
    lines = []
    order = sorted(prefixes, key=len, reverse=True)
    for node, volts in nodes.items():
        match = next((key for key in order if node.startswith(key)), None)
        if match is None or prefixes[match] is None:
            continue
        lines.append(f".ic v({prefixes[match]}{node[len(match):]})={volts:.10g}\n")
    return "".join(lines)


def start_print(pairs, pump=None):
    """.control lines printing the slow filters' offsets and the pump latch at t = 0."""
    lines = []
    for number, (output, source) in enumerate(pairs.values()):
        lines += [f"let start_offset_{number} = v({output})[0] - v({source})[0]",
                  f"echo \"start_offset_{number} = $&start_offset_{number}\""]
    if pump:
        lines += [f"let start_gon = v({pump}gon)[0]", "echo \"start_gon = $&start_gon\"",
                  f"let start_goff = v({pump}goff)[0]", "echo \"start_goff = $&start_goff\""]
    return "\n".join(lines) + "\n"


def check_start(text, pairs, name, pump=None):
    """Read start_print's lines from a running deck's log; raise on a filter over LIMIT_V off,
    a latch left on, or a line not printed."""
    found = spicekit.values(text)
    keys = [f"start_offset_{number}" for number in range(len(pairs))] + (["start_gon", "start_goff"] if pump else [])
    missing = [key for key in keys if key not in found]
    if missing:
        raise Unsettled(f"{name}: the running deck printed no {', '.join(missing)} at t = 0")
    text = refuse({key: found[f"start_offset_{number}"] for number, key in enumerate(pairs)}, name)
    if pump and found["start_gon"] - found["start_goff"] < LATCH_V:
        raise Unsettled(f"{name}: the pump's latch is on at t = 0 (gon {found['start_gon']:.4f} V, "
                        f"goff {found['start_goff']:.4f} V)")
    return text


# ------------------------------------------------------------------------------------------------
# proof of the held start

PROOF = """
v1 a 0 5
r1 a b 1k
d1 b 0 diode
c1 b 0 1p
{tail}
.model diode d is=1e-16
.ic v(b)=0.7
.control
{optran}
tran 1n 10n
let held = v(b)[0]
echo "held = $&held"
.endc
"""
# an unheld node fed by a current into a capacitor only: no DC point
NO_POINT = "i1 0 n 1u\nc2 n 0 1p"


def prove():
    """Run the three tiny decks that show what HELD does; return the number that failed."""
    cases = [("held point solves",                     "",       HELD,      True),
             ("held point fails, HELD",                NO_POINT, HELD,      False),
             ("held point fails, no optran line: runs", NO_POINT, "echo -", True)]
    failed = 0
    with tempfile.TemporaryDirectory() as folder:
        for number, (title, tail, optran, solves) in enumerate(cases):
            body = PROOF.format(tail=tail, optran=optran)
            try:
                held = spicekit.values(spicekit.run(body, folder, f"proof{number}", header_text="")).get("held", float("nan"))
                ok = solves and (tail or abs(held - 0.7) < 1e-9)
            except spicekit.SimError:
                ok = not solves
            print(f"opstart: {title}: {'as expected' if ok else 'NOT as expected'}")
            failed += not ok
    return failed


if __name__ == "__main__":
    count = prove()
    print(f"opstart: {3 - count} passed, {count} failed")
    sys.exit(1 if count else 0)
