# ------------------------------------------------------------------------------------------
# block_runs.py  block decks on the sign-off netlist, and their figures
# ------------------------------------------------------------------------------------------
"""Runs the model's block decks in ngspice and reads what they print.

A deck is flattened with its includes, and every subcircuit that the sign-off netlist
already holds is dropped from it, so the extracted sc_amp and the leaf schematics of the
corner under test are the ones simulated.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import measure                                 # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)", re.IGNORECASE)

OSDI_MODELS = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]


class BlockRunError(RuntimeError):
    """A block run that failed, or printed less than the model needs."""


# ---- reading figures -----------------------------------------------------------------------
def read_figures(text, names):
    """The named figures of a log, each printed once as 'name = number'."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            if name in found:
                raise BlockRunError(f"{name} is printed twice")
            found[name] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockRunError("not printed: " + ", ".join(missing))
    for name, value in found.items():
        if not math.isfinite(value):
            raise BlockRunError(f"{name} is not a number: {value}")
    return found


def read_steps(text, reads=7):
    """Supply deck lines 'step N delta_d delta_p', in volts, one for each placement."""
    try:
        rows = measure.records(text, "step", 3)
    except measure.MeasureError as error:
        raise BlockRunError(f"supply steps: {error}") from None
    steps = {}
    for row in rows:
        number = int(row[0])
        if number in steps:
            raise BlockRunError(f"step {number} is printed twice")
        steps[number] = (row[1], row[2])
    if sorted(steps) != list(range(reads)):
        raise BlockRunError(f"supply steps: expected placements 0 to {reads - 1}, found "
                            f"{sorted(steps)}")
    return steps


# ---- decks ---------------------------------------------------------------------------------
def subckt_names(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    names = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    return names


def flatten(path, drop, top=True):
    """Lines of a deck with its includes inlined, less its title, .end and dropped cells."""
    path = Path(path)
    if not path.is_file():
        raise BlockRunError(f"no such deck or include: {path}")
    lines = path.read_text().splitlines()
    if top:
        lines = lines[1:]
    out = []
    skipping = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if skipping:
            if keyword == ".ends":
                skipping = False
            continue
        if keyword == ".subckt" and len(words) >= 2 and words[1].lower() in drop:
            skipping = True
            continue
        if keyword == ".include" and len(words) >= 2:
            target = words[1].strip("'\"")
            out.extend(flatten(path.parent / target, drop, top=False))
            continue
        if keyword == ".end":
            continue
        out.append(line)
    if skipping:
        raise BlockRunError(f"{path}: a dropped .subckt has no .ends")
    return out


def write_spiceinit(folder, pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI_MODELS]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(name, deck, folder, header, netlist, names, pdk_root=None):
    """Runs one deck in folder/name on the given netlist and returns its named figures."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    netlist_text = Path(netlist).read_text()
    body = flatten(deck, subckt_names(netlist_text))
    title = Path(deck).read_text().splitlines()[0]

    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    write_spiceinit(work, pdk_root)
    text = [title, f".include {header}", f".include {netlist}"] + body + [".end"]
    (work / "run.sp").write_text("\n".join(text) + "\n")

    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (work / "run.log").write_text(log)
    if result.returncode != 0:
        raise BlockRunError(f"{name}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        if ERROR_LINE.match(line):
            raise BlockRunError(f"{name}: {line.strip()}")
    try:
        measure.operating_point(log)
    except measure.MeasureError as error:
        raise BlockRunError(f"{name}: {error}") from None
    return log, read_figures(log, names)


# ---- extracted capacitors ------------------------------------------------------------------
def _scaled(value):
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(rf"({NUMBER})([fpnum]?)", value.lower())
    if not match:
        raise BlockRunError(f"unreadable value {value}")
    return float(match.group(1)) * suffixes.get(match.group(2), 1.0)


def subckt_lines(text, name):
    """The element lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) >= 2 and words[1].lower() == name:
            inside = True
            continue
        if inside and keyword == ".ends":
            return lines
        if inside and words:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif not line.startswith("*"):
                lines.append(line)
    raise BlockRunError(f"subcircuit {name} not found")


def capacitance_between(lines, first, second, unit_f, unit_size):
    """Capacitance between two sets of nets: MIM units of one size and wiring capacitors."""
    first = {net.lower() for net in first}
    second = {net.lower() for net in second}
    total, units = 0.0, 0
    for line in lines:
        words = line.split()
        if len(words) < 3:
            continue
        ends = {words[1].lower(), words[2].lower()}
        joins = (words[1].lower() in first and words[2].lower() in second) or \
                (words[2].lower() in first and words[1].lower() in second)
        if not joins or len(ends) < 2:
            continue
        if words[0][0] in "Cc":
            total += _scaled(words[3])
        elif len(words) >= 4 and words[3].lower() == "cap_cmim":
            size = {key: _scaled(value) for key, value in
                    (word.split("=", 1) for word in words[4:] if "=" in word)}
            if not all(abs(size.get(key, 0.0) - unit_size) < 1e-9 for key in ("w", "l")):
                raise BlockRunError(f"a MIM capacitor that is not the unit: {line.strip()}")
            units += 1
            total += unit_f
    return total, units
