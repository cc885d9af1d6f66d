#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# coupling.py  twin-net coupling table of the extracted sc_amp
# ------------------------------------------------------------------------------------------
"""Print every twin pair's coupling to every aggressor and the difference.

    coupling.py [NETLIST] [--limit FF]

NETLIST is the C-only extraction that `signoff run signoff/sc_amp.toml` writes, by default
build/signoff/sc_amp/netlists/sc_amp.spice. Rows are sorted by the size of the difference,
largest first. With --limit the exit status is 1 when any difference reaches FF.
A netlist that is missing, cut off or not understood stops with exit 2.
"""

import argparse
import re
import sys
from pathlib import Path

DEFAULT_NETLIST = "build/signoff/sc_amp/netlists/sc_amp.spice"
COLUMNS = range(4)

# active-side net first: Cf_p joins SP to OUTN, and the OTA drives OUTN through AON
TWINS = [("SP", "SN"), ("AON", "AOP"), ("OUTN", "OUTP")] + \
        [(f"TP{c}", f"TN{c}") for c in COLUMNS]

AGGRESSORS = ["PHIR", "PHIRB", "PHI2", "PHI2B"] + \
             [f"CS{c}" for c in COLUMNS] + [f"CSB{c}" for c in COLUMNS] + \
             ["VDDA", "VSS", "VBP", "VBPC", "VBN", "VBNC", "VBCM", "VCM", "CMC"]

SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)f?$", re.I)


class NetlistError(ValueError):
    """A netlist that is missing or can't be read."""


# ==========================================================================================
# Netlist
# ==========================================================================================

def farads(text):
    match = _VALUE.match(text.strip())
    if not match:
        raise NetlistError(f"capacitance '{text}' not understood")
    return float(match.group(1)) * SI[match.group(2).lower()]


def read_netlist(path):
    """Ports, nets and {frozenset(a, b): farads} of the subcircuit sc_amp."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: missing")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    ports = None
    nets = set()
    couplings = {}
    ended = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2 or words[1].lower() != "sc_amp":
                raise NetlistError(f"{path}:{number}: not the subcircuit sc_amp")
            ports = [word.upper() for word in words[2:]]
            nets.update(ports)
        elif head == ".ends":
            ended = True
            break
        elif ports is None:
            continue
        elif head.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"{path}:{number}: capacitor line cut short")
            a, b = words[1].upper(), words[2].upper()
            try:
                value = farads(words[3])
            except NetlistError as error:
                raise NetlistError(f"{path}:{number}: {error}") from None
            nets.update((a, b))
            if a != b:
                key = frozenset((a, b))
                couplings[key] = couplings.get(key, 0.0) + value
        elif head.startswith("x") or head.startswith("m"):
            nets.update(word.upper() for word in words[1:] if "=" not in word)

    if ports is None:
        raise NetlistError(f"{path}: no subcircuit sc_amp")
    if not ended:
        raise NetlistError(f"{path}: cut off (no .ends)")
    if not couplings:
        raise NetlistError(f"{path}: no coupling capacitor, not a C extraction")
    return ports, nets, couplings


# ==========================================================================================
# Table
# ==========================================================================================

def mirror_aggressors(ports):
    """(active-side aggressor, dark-side aggressor) pairs.

    A column line and its dark line are each other's mirror: the active twin's coupling to
    COL[c] is set against the dark twin's coupling to COLD[c], and COLD[c] against COL[c].
    The first drawing has one dark line COLD, which then stands as the mirror of every COL[c]
    and has no mirror of its own. Every other aggressor serves both sides alike.
    """
    pairs = [(name, name) for name in AGGRESSORS]
    if "COLD" in ports and "COLD0" not in ports:
        return pairs + [(f"COL{c}", "COLD") for c in COLUMNS]
    pairs += [(f"COL{c}", f"COLD{c}") for c in COLUMNS]
    return pairs + [(f"COLD{c}", f"COL{c}") for c in COLUMNS]


def table(ports, nets, couplings):
    """Rows (pair, aggressor, active fF, dark fF, active less dark fF), largest first."""
    for name in [net for pair in TWINS for net in pair]:
        if name not in nets:
            raise NetlistError(f"twin net {name} not in the netlist")
    pairs = mirror_aggressors(ports)
    for name in {net for pair in pairs for net in pair}:
        if name not in ports:
            raise NetlistError(f"aggressor {name} is not a port")

    rows = []
    for active, dark in TWINS:
        for left, right in pairs:
            c_active = couplings.get(frozenset((active, left)), 0.0) * 1e15
            c_dark = couplings.get(frozenset((dark, right)), 0.0) * 1e15
            aggressor = left if left == right else f"{left}/{right}"
            rows.append((f"{active}/{dark}", aggressor, c_active, c_dark, c_active - c_dark))
    rows.sort(key=lambda row: (-abs(row[4]), row[0], row[1]))
    return rows


def render(rows):
    lines = [f"{'pair':<10} {'aggressor':<12} {'active_fF':>10} {'dark_fF':>10} {'diff_fF':>9}"]
    for pair, aggressor, c_active, c_dark, diff in rows:
        lines.append(f"{pair:<10} {aggressor:<12} {c_active:>10.3f} {c_dark:>10.3f} {diff:>+9.3f}")
    return "\n".join(lines)


# ==========================================================================================
# Command
# ==========================================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="twin-net coupling of the extracted sc_amp")
    parser.add_argument("netlist", nargs="?", default=DEFAULT_NETLIST)
    parser.add_argument("--limit", type=float, help="exit 1 when a difference reaches this, fF")
    args = parser.parse_args(argv)

    try:
        rows = table(*read_netlist(args.netlist))
    except NetlistError as error:
        print(f"coupling.py: {error}", file=sys.stderr)
        return 2

    print(render(rows))
    worst = rows[0]
    print(f"largest difference {abs(worst[4]):.3f} fF: {worst[0]} against {worst[1]}")
    if args.limit is not None and abs(worst[4]) >= args.limit:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
