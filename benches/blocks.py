# ------------------------------------------------------------------------------------------
# blocks: block decks for the loop model's parameters
# ------------------------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import spicekit

ROOT = spicekit.ROOT
MODEL = ROOT / "build/model/fracn_model"
TEMPERATURES = {"m40": -40, "27": 27, "125": 125}
# Guard a hung ngspice, not a limit of the bench: each deck's length is its own count of sweep
# points and transient steps, and signoff's time-out of the bench holds it besides
MINUTES = 45


class MissingKey(KeyError):
    """A key of the parameter file that no deck printed."""


# ------------------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------------------

def runs():
    """Every deck run of the bench: (run name, deck file, text substitutions, temperature).
    Longest first, so that the pool starts them first."""
    table = [("edge_3g2", "blocks_edge.sp", {".param fast=1": ".param fast=1"}, None),
             ("edge_2g0", "blocks_edge.sp", {".param fast=1": ".param fast=0"}, None),
             ("pfd_fb", "blocks_pfd_fb.sp", {}, None),
             ("pfd_ps", "blocks_pfd_ps.sp", {}, None),
             ("ring", "blocks_ring.sp", {}, None)]
    for tag, celsius in TEMPERATURES.items():
        table.append((f"tune_{tag}", "blocks_tune.sp",
                      {"set tag = 27": f"set tag = {tag}", "\"27_c0\"": f"\"{tag}_c0\"",
                       "\"27_c\"": f"\"{tag}_c\""}, celsius))
    for name in ("cp", "vwin", "ldo", "noise_dac", "noise_v2i", "noise_cp", "noise_edge", "lpf"):
        table.append((name, f"blocks_{name}.sp", {}, None))
    return table


def hand_runs():
    """Decks of --decks alone, outside the bench: the regulator's own bench, and the ripple deck,
    whose keys no command reads since the pulse keys give the reference spur."""
    return [("ldo_tb", "ldo_tb.sp", {}, None), ("ripple", "blocks_ripple.sp", {}, None)]


# The keys each run prints, as patterns; the pump's pulse deck prints those of pump_keys
DECK_KEYS = {
    "edge_3g2":  r"edge_delay_3g2_\d\d|edge_slew",
    "edge_2g0":  r"edge_delay_2g0_\d\d",
    "pfd_fb":    r"pe_window_fb",
    "pfd_ps":    r"pfd_reset|pe_window_ps",
    "ring":      r"ring_(isf|noise_flicker|noise_vbp|noise_itune|point_white|point_flicker)_\d\d"
                 r"|ring_(qmax|noise_white|nodes|vbp_sens|itune_sens|supply_sens)",
    "cp":        r"cp_(vgrid|up|dn|icp|bleed)_\d\d",
    "vwin":      r"vwin_lo|vwin_hi",
    "ldo":       r"vmid|ldo_psrr_1m|noise_(freq|vreg)_\d\d",
    "noise_dac": r"noise_dac_\d\d",
    "noise_v2i": r"noise_v2i_\d\d",
    "noise_cp":  r"noise_cp_\d\d",
    "noise_edge": r"noise_edge_\d\d",
    "lpf":       r"lpf_r1|lpf_c1|lpf_c2|f_ref",
    "cp_pulse":  r"cp_pulse_(vgrid_\d\d|(up|dn)_[iq]_\d\d_\d\d|idle_\d\d)",
}
for _tag in TEMPERATURES:
    DECK_KEYS[f"tune_{_tag}"] = (rf"(ring_fit_(a0|a1|a2|ilow|ihigh)|dac_fine_lsb|v2i_(gm|vlow|vhigh))_{_tag}"
                                 rf"|dac_itune_{_tag}_c\d\d")


# ------------------------------------------------------------------------------------------
# pump pulses (T4, T14)
# ------------------------------------------------------------------------------------------

PULSE_T0 = 100e-9                               # the pulse deck's first idle slot
PULSE_SLOT = 8e-9                               # one reference period
PULSE_SETTLE = 6                                # idle slots after each step of vctrl
PULSE_WIDTHS = (0.6e-9, 1.8e-9)                 # widths a and b at the sources
PULSE_EDGE = 40e-12                             # the sources' edges
PULSE_LEVELS = [0.3, 0.9, 1.4, 1.9, 2.5, 3.0]  # the parameter file's vctrl grid, rail to rail
PULSE_CODES = list(range(14))                   # every code of the pump table (rtl/fracn_pump.sv)
# A mismatch sample runs the codes of the bands that serve 2.0 to 3.2 GHz at tt (the table's
# codes 2 to 8, 1.868 to 3.396 GHz) inside the Vctrl window: 4.9 to 5.9 CPU minutes (tt, slow).
SAMPLE_CODES = list(range(2, 9))
SAMPLE_LEVELS = [1, 2, 3]                       # 0.9, 1.4 and 1.9 V
WIDTH_SCHEDULE = ["--width-codes", "5,13", "--short", "8", "--long", "3"]   # blocks_cp_widths.sp
PULSE_FIGURES = ["cp_pulse_up_wa", "cp_pulse_up_wb", "cp_pulse_dn_wa", "cp_pulse_dn_wb",
                 "cp_pulse_mismatch_pct", "cp_width_line_err_pct_05", "cp_width_long_err_pct_05",
                 "cp_width_line_err_pct_13", "cp_width_long_err_pct_13"]


def pulse_schedule(codes, level_keys):
    """The pulse deck's sources for these codes and levels (indices of PULSE_LEVELS, rising), as
    fracn_measure pump-pulses reads them: per level, vs steps in 4 ns at the start of
    PULSE_SETTLE idle slots, then per code a block of four slots (idle after the code's step, a
    settling pair of pulses of width b, the pair of width a, the pair of width b), UP from 0.5 ns
    into a slot and DN from 4.5 ns, the codes in the order given at even levels and reversed at
    odd ones. Returns the deck's substitutions: the sources and the run's length."""
    levels = [PULSE_LEVELS[key] for key in level_keys]
    width_a, width_b = PULSE_WIDTHS
    vs = [(0.0, levels[0])]
    up, dn = [(20e-9, width_b)], [(24e-9, width_b)]       # set the latches, as the logic's first pulses
    bits = [[(0.0, (codes[0] >> bit) & 1)] for bit in range(4)]
    now, code_now = PULSE_T0, codes[0]
    for place, level in enumerate(levels):
        if abs(vs[-1][1] - level) > 1e-9:
            vs += [(now, vs[-1][1]), (now + 4e-9, level)]
        now += PULSE_SETTLE * PULSE_SLOT
        for code in (codes if place % 2 == 0 else codes[::-1]):
            for bit in range(4):
                old, new = (code_now >> bit) & 1, (code >> bit) & 1
                if old != new:
                    bits[bit] += [(now, old), (now + PULSE_EDGE, new)]
            code_now = code
            for slot, width in ((1, width_b), (2, width_a), (3, width_b)):
                up.append((now + slot * PULSE_SLOT + 0.5e-9, width))
                dn.append((now + slot * PULSE_SLOT + 4.5e-9, width))
            now += 4 * PULSE_SLOT
    stop = now + 2e-9

    def pulses(name, node, starts):
        points = [(0.0, 0)]
        for start, width in starts:
            points += [(start - PULSE_EDGE / 2, 0), (start + PULSE_EDGE / 2, 1),
                       (start + width - PULSE_EDGE / 2, 1), (start + width + PULSE_EDGE / 2, 0)]
        text = " ".join(f"{t * 1e9:.3f}n {'{vddd}' if v else '0'}" for t, v in points)
        return f"{name} {node} 0 pwl({text})"

    lines = [f"vs vsn 0 pwl({' '.join(f'{t * 1e9:.3f}n {v:.3f}' for t, v in vs)})",
             pulses("vup", "sup1", up), pulses("vdn", "sdn1", dn)]
    for bit in range(4):
        text = " ".join(f"{t * 1e9:.3f}n {'{vddd}' if v else '0'}" for t, v in bits[bit])
        lines.append(f"vic{bit} sic{bit} 0 pwl({text})")
    body = "\n".join("\n+ ".join(wrap(line)) for line in lines)
    return {"* schedule sources": "* schedule sources (benches/blocks.py)\n" + body,
            "tran 10p tstop 0 100p": f"tran 10p {stop * 1e9:.3f}n 0 100p"}


def wrap(line):
    """A long deck line in pieces of under 95 characters, split at spaces."""
    pieces, piece = [], ""
    for word in line.split(" "):
        if piece and len(piece) + len(word) > 92:
            pieces.append(piece)
            piece = ""
        piece += (" " if piece else "") + word
    return pieces + [piece]


def pump_runs(codes=PULSE_CODES, level_keys=range(len(PULSE_LEVELS)), widths=True):
    """The pump's pulse decks: charge against vctrl and code, and against width."""
    table = [("cp_pulse", "blocks_cp_pulse.sp", pulse_schedule(list(codes), list(level_keys)), None)]
    if widths:
        table.append(("cp_widths", "blocks_cp_widths.sp", {}, None))
    return table


def pump_parameters(where, jobs, sample=False):
    """The pump's pulse decks at the corner and mismatch sample of this run (SIGNOFF_SEED), in
    where, at most jobs at once: the parameter lines that the model reads, as 'key = value'
    text, the decks' own figures, and each deck's minutes. A sample runs SAMPLE_CODES at
    SAMPLE_LEVELS alone, without the widths deck, and gives only their keys: its caller lays them
    over the corner's parameter file."""
    where = Path(where)
    where.mkdir(parents=True, exist_ok=True)
    codes, keys = (SAMPLE_CODES, SAMPLE_LEVELS) if sample else (PULSE_CODES, list(range(len(PULSE_LEVELS))))
    results = run_all(where, pump_runs(codes, keys, widths=not sample), jobs)
    lines, figures = pump_measure(where, codes, keys, widths=not sample)
    return lines, figures, {name: minutes for name, (_, minutes) in results.items()}


def overlay_params(base, lines, out):
    """A parameter file at out: base (a corner's params.txt) with the given 'key = value' lines
    in place of its own. A line whose key base does not hold fails."""
    base_lines = Path(base).read_text().split("\n")
    given = {line.split("=", 1)[0].strip(): line for line in lines}
    held = {line.split("=", 1)[0].strip() for line in base_lines if "=" in line}
    strange = sorted(set(given) - held)
    if strange:
        raise MissingKey(f"{base} holds no {', '.join(strange[:8])}")
    text = "\n".join(given.get(line.split("=", 1)[0].strip(), line) if "=" in line else line for line in base_lines)
    Path(out).write_text(text)
    return Path(out)


def pump_measure(where, codes=PULSE_CODES, level_keys=None, widths=True):
    """build/model/fracn_measure pump-pulses on the pulse decks' raw files in where: the model's
    parameter lines for these codes and levels, and the decks' figures."""
    level_keys = list(range(len(PULSE_LEVELS))) if level_keys is None else list(level_keys)
    tool = ROOT / "build/model/fracn_measure"
    if not tool.is_file():
        raise spicekit.SimError(f"{tool} is not built (make model)")
    command = [str(tool), "pump-pulses", "--raw", str(deck_folder(where / "cp_pulse") / "blocks_cp_pulse.raw"),
               "--vddd", str(spicekit.corner_value("vddd")), "--t0", repr(PULSE_T0),
               "--settle-slots", str(PULSE_SETTLE),
               "--codes", ",".join(map(str, codes)), "--level-keys", ",".join(map(str, level_keys))]
    if widths:
        command += ["--widths-raw", str(deck_folder(where / "cp_widths") / "blocks_cp_widths.raw"), *WIDTH_SCHEDULE]
    done = subprocess.run(command, text=True, stdout=subprocess.PIPE, stderr=subprocess.PIPE, timeout=MINUTES * 60)
    (where / "pump_pulses.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise spicekit.SimError(f"fracn_measure pump-pulses failed: {done.stderr.strip()[-300:]}")
    pairs = []
    for line in done.stdout.split("\n"):
        if not line.strip():
            continue
        match = spicekit.VALUE.match(line)
        if not match:
            raise spicekit.SimError(f"fracn_measure pump-pulses: unparsed line '{line}'")
        pairs.append((match[1].lower(), match[2]))
    keys = set(pump_keys(codes, level_keys))
    missing = keys - {key for key, _ in pairs}
    if missing:
        raise MissingKey(f"pump-pulses printed no {', '.join(sorted(missing)[:8])}")
    lines = [f"{key} = {text}" for key, text in pairs if key in keys]
    figures = [(key, text) for key, text in pairs if key in PULSE_FIGURES]
    return lines, figures


def pump_keys(codes=PULSE_CODES, level_keys=None):
    """The keys of the parameter file that the pulse deck gives for these codes and levels."""
    level_keys = range(len(PULSE_LEVELS)) if level_keys is None else level_keys
    keys = [f"cp_pulse_vgrid_{level:02d}" for level in level_keys]
    keys += [f"cp_pulse_{kind}_{code:02d}_{level:02d}" for code in codes for level in level_keys
             for kind in ("up_i", "up_q", "dn_i", "dn_q")]
    keys += [f"cp_pulse_idle_{code:02d}" for code in codes]
    return keys


def deck_text(deck, substitutions):
    """A deck without its title line and .end, its substitutions made and its includes of
    benches/ made absolute (ngspice runs in the run's own folder)."""
    lines = (ROOT / "benches" / deck).read_text().split("\n")
    body = re.sub(r"(?im)^\.end\s*$", "", "\n".join(lines[1:]))
    for old, new in substitutions.items():
        if body.count(old) < 1:
            raise spicekit.SimError(f"{deck} has no '{old}' to set")
        body = body.replace(old, new)
    return body.replace(".include benches/", f".include {ROOT}/benches/")


def run_deck(where, run):
    """One deck in its own folder of this bench's run: its 'name = number' lines, in print
    order, and its minutes. No bench reads another bench's decks."""
    name, deck, substitutions, celsius = run
    body = deck_text(deck, substitutions)
    start = time.monotonic()
    text = spicekit.run(body, where / name, name, temp=celsius, timeout_min=MINUTES)
    return lines_of(text), (time.monotonic() - start) / 60


def lines_of(text):
    lines = []
    for line in text.split("\n"):
        match = spicekit.VALUE.match(line)
        if match:
            lines.append((match[1].lower(), match[2]))
    return lines


def deck_folder(place):
    """The folder that holds a deck's own files: its run's folder."""
    return Path(place)


def run_all(where, selected, jobs=8):
    """The selected runs side by side, one ngspice each, at most jobs at once."""
    pool = ThreadPoolExecutor(max_workers=jobs)
    futures = {run[0]: pool.submit(run_deck, where, run) for run in selected}
    results = {}
    try:
        for name, future in futures.items():
            results[name] = future.result()
    finally:
        # a failed deck fails the bench: the decks not yet started are dropped
        pool.shutdown(wait=True, cancel_futures=True)
    return results


# ------------------------------------------------------------------------------------------
# parameter file
# ------------------------------------------------------------------------------------------

def command_keys(command):
    """The keys that fracn_model COMMAND reads (rows, step or spur), as the model gives them: a
    key ending in _## stands for its list _00, _01, ..."""
    if not MODEL.is_file():
        raise spicekit.SimError(f"{MODEL} is not built (make model)")
    done = subprocess.run([str(MODEL), "keys", command], text=True, stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    keys = done.stdout.split()
    if done.returncode != 0 or not keys:
        raise spicekit.SimError(f"fracn_model keys {command} failed: {done.stderr.strip()[-300:]}")
    return keys


def key_pattern(key):
    return re.escape(key[:-3]) + r"_\d\d" if key.endswith("_##") else re.escape(key)


def decks_for(keys, given=()):
    """The runs whose keys make the given key list, those in given (made by the bench itself)
    aside. A key that no run prints fails."""
    names = []
    for key in keys:
        if any(re.fullmatch(key_pattern(key), name) for name in given):
            continue
        probe = key[:-3] + "_00" if key.endswith("_##") else key
        owners = [name for name, pattern in DECK_KEYS.items() if re.fullmatch(pattern, probe)]
        if len(owners) != 1:
            raise MissingKey(f"{key}: printed by {len(owners)} runs of the table ({', '.join(owners) or 'none'})")
        if owners[0] not in names:
            names.append(owners[0])
    return names


def write_params(where, results, keys):
    """params.txt: the lines of the key list copied as the decks printed them (a deck's last line
    of a key wins; its other lines are the decks' own working). A list key takes every line of its
    list. A key from two decks, or from none, fails."""
    patterns = [re.compile(key_pattern(key)) for key in keys]
    found = {}
    for name, (lines, _) in results.items():
        for key, text in lines:
            if not any(pattern.fullmatch(key) for pattern in patterns):
                continue
            if key in found and found[key][0] != name:
                raise MissingKey(f"{key} printed by two decks ({found[key][0]} and {name})")
            found[key] = (name, text)
    missing = [key for key, pattern in zip(keys, patterns) if not any(pattern.fullmatch(name) for name in found)]
    if missing:
        raise MissingKey(f"no deck printed {', '.join(missing[:8])}" + (" ..." if len(missing) > 8 else ""))
    order = [name for pattern in patterns for name in sorted(found) if pattern.fullmatch(name)]
    text = "".join(f"{key} = {found[key][1]}\n" for key in dict.fromkeys(order))
    (where / "params.txt").write_text(text)
    return where / "params.txt"


def model(params, command, *options):
    """build/model/fracn_model COMMAND on the parameter file: its 'name = number' lines."""
    if not MODEL.is_file():
        raise spicekit.SimError(f"{MODEL} is not built")
    # no wall time-out: the model's runs end on counts of reference cycles
    done = subprocess.run([str(MODEL), command, "--params", str(params), *map(str, options)], text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (params.parent / f"model_{command}.log").write_text(done.stdout)
    lines = [line for line in done.stdout.split("\n") if spicekit.VALUE.match(line)]
    if done.returncode != 0:
        # the figures stand in the bench's log before it fails
        for line in lines:
            print(line, flush=True)
        raise spicekit.SimError(f"fracn_model {command} failed (exit {done.returncode}): {done.stdout.strip()[-300:]}")
    if not lines:
        raise spicekit.SimError(f"fracn_model {command} printed no 'name = number' line")
    return lines


def folder():
    if not os.environ.get("SIGNOFF_DIR"):
        raise spicekit.SimError("no $SIGNOFF_DIR: run the bench under signoff (signoff sim)")
    place = Path(os.environ["SIGNOFF_DIR"])
    place.mkdir(parents=True, exist_ok=True)
    return place


def parameters(where, jobs, command="rows", given=()):
    """The decks that make the key list of fracn_model COMMAND at the corner, in where, the
    pump's pulse deck first at the codes of the list, and the parameter file they make with the
    given 'key = value' lines, which no deck then makes (the step's loop_* keys, the spur's edge
    delays from its step runs). The widths deck, a check that gives no key, runs by hand
    (--decks pump): its operating point fails at fast (Design failures, section 7). Returns the
    file and the runs' results."""
    where = Path(where)
    where.mkdir(parents=True, exist_ok=True)
    keys = command_keys(command)
    pairs = [tuple(part.strip() for part in line.split("=", 1)) for line in given]
    names = decks_for(keys, [key for key, _ in pairs])
    # Start the pulse deck at code 0: at code 8 alone its transient operating point fails (tt,
    # time step too small); codes 0 and 8 took 2.0 CPU minutes at tt
    codes = {int(key[-2:]) for key in keys if re.fullmatch(r"cp_pulse_idle_\d\d", key)}
    codes = sorted(codes | {0})
    pulses = "cp_pulse" in names
    selected = (pump_runs(codes=codes, widths=False) if pulses else []) + [run for run in runs() if run[0] in names]
    results = run_all(where, selected, jobs)
    if pulses:
        lines, figures = pump_measure(where, codes=codes, widths=False)
        results["pump"] = ([tuple(part.strip() for part in line.split("=", 1)) for line in lines] + figures, 0.0)
    if pairs:
        results["given"] = (pairs, 0.0)
    return write_params(where, results, keys), results


# ------------------------------------------------------------------------------------------
# benches
# ------------------------------------------------------------------------------------------

def blocks(args):
    """The blocks bench: the decks of the rows' key list at the corner, params.txt, then the
    model's rows."""
    # by hand: some decks alone at any corner, their lines as printed
    if args.decks:
        names = args.decks.split(",")
        # the pump's pulse decks and their parameter lines: pump at a corner, pump_sample as in
        # a mismatch sample
        if names in (["pump"], ["pump_sample"]):
            lines, figures, minutes = pump_parameters(folder() / names[0], args.jobs, sample=names == ["pump_sample"])
            for line in lines:
                print(line, flush=True)
            for key, text in figures:
                print(f"{key} = {text}", flush=True)
            for name, deck_minutes in minutes.items():
                print(f"deck {name}: {deck_minutes:.1f} min", flush=True)
            return
        selected = [run for run in runs() + hand_runs() + pump_runs() if run[0] in names]
        if len(selected) != len(names):
            raise spicekit.SimError(f"no such blocks run among {args.decks}")
        for name, (lines, minutes) in run_all(folder(), selected, args.jobs).items():
            for key, text in lines:
                print(f"{key} = {text}", flush=True)
            print(f"deck {name}: {minutes:.1f} min", flush=True)
        return

    corner = spicekit.corner_name()

    # niced: the loop bench's chain beside it sets the whole run's time
    os.nice(10)
    if corner != "tt":
        raise spicekit.SimError(f"corner {corner}: the model's parameters are taken at tt alone so far; the "
                                "decks' trims and the model at slow and fast are not run yet")
    where = folder()
    start = time.monotonic()
    spent = resource.getrusage(resource.RUSAGE_CHILDREN)
    params, results = parameters(where, args.jobs, "rows")
    for name, (lines, minutes) in results.items():
        if name == "pump":
            for key, text in lines:
                if key in PULSE_FIGURES:
                    print(f"{key} = {text}", flush=True)
            continue
        print(f"deck {name}: {minutes:.1f} min", flush=True)
    for line in model(params, "rows"):
        print(line, flush=True)

    # wall minutes, and CPU minutes of every deck and tool the bench ran
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"blocks_minutes = {(time.monotonic() - start) / 60:.2f}", flush=True)
    cpu = used.ru_utime + used.ru_stime - spent.ru_utime - spent.ru_stime
    print(f"blocks_cpu_minutes = {cpu / 60:.2f}", flush=True)
