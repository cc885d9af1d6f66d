# ------------------------------------------------------------------------------------------
# test_coupling.py  tests of the twin-net coupling table
# ------------------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import coupling  # noqa: E402

SMALL = CASES / "coupling_small.spice"


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "coupling.py"), *map(str, args)],
                          capture_output=True, text=True)


def rows_of(path):
    return coupling.table(*coupling.read_netlist(path))


def row(rows, pair, aggressor):
    return next(r for r in rows if r[0] == pair and r[1] == aggressor)


def swapped(tmp_path, pairs):
    """Copy of the small case with the nets of each pair exchanged."""
    text = SMALL.read_text()
    for a, b in pairs:
        text = text.replace(f" {a} ", " @@ ").replace(f" {b} ", f" {a} ").replace(" @@ ", f" {b} ")
    path = tmp_path / "swapped.spice"
    path.write_text(text)
    return path


# ---- known answer ----------------------------------------------------------------------------
def test_known_answer():
    rows = rows_of(SMALL)
    # 2.5 fF to OUTP against 1.0 + 1.0 fF to OUTN, summed over both capacitors
    assert rows[0][:2] == ("OUTN/OUTP", "PHIRB")
    assert rows[0][2:] == pytest.approx((2.0, 2.5, -0.5))
    assert row(rows, "SP/SN", "PHIR")[2:] == pytest.approx((0.8, 0.5, 0.3))
    assert row(rows, "SP/SN", "VSS")[4] == pytest.approx(0.02)


def test_mirror_aggressors_compared_as_pairs():
    rows = rows_of(SMALL)
    # TP0 against COL0 is set beside TN0 against COLD0, on a continued line as well
    assert row(rows, "TP0/TN0", "COL0/COLD0")[2:] == pytest.approx((1.75, 1.80, -0.05))
    assert row(rows, "TP0/TN0", "COLD0/COL0")[2:] == pytest.approx((0.2, 0.1, 0.1))
    assert not any(r[1] == "COL0" for r in rows)


def test_twin_to_twin_coupling_left_out():
    assert not any("SN" in r[1] or "SP" in r[1] for r in rows_of(SMALL))


def test_sorted_by_size_of_difference():
    sizes = [abs(r[4]) for r in rows_of(SMALL)]
    assert sizes == sorted(sizes, reverse=True)
    assert sizes[:4] == pytest.approx([0.5, 0.3, 0.1, 0.05])


# ---- both orders -----------------------------------------------------------------------------
def test_worst_either_way_round(tmp_path):
    rows = rows_of(swapped(tmp_path, [("OUTP", "OUTN"), ("sp", "sn")]))
    assert rows[0][:2] == ("OUTN/OUTP", "PHIRB")
    assert rows[0][4] == pytest.approx(0.5)
    assert row(rows, "SP/SN", "PHIR")[4] == pytest.approx(-0.3)


def test_limit_in_both_orders(tmp_path):
    for path in (SMALL, swapped(tmp_path, [("OUTP", "OUTN")])):
        assert run(path, "--limit", "0.5").returncode == 1
        assert run(path, "--limit", "0.51").returncode == 0


def test_command_prints_worst():
    result = run(SMALL)
    assert result.returncode == 0
    assert "largest difference 0.500 fF: OUTN/OUTP against PHIRB" in result.stdout


# ---- first drawing's single dark line --------------------------------------------------------
def test_single_dark_line(tmp_path):
    text = SMALL.read_text().replace("COLD0 COLD1 COLD2 COLD3", "COLD")
    for c in range(4):
        text = text.replace(f"COLD{c}", "COLD")
    path = tmp_path / "first.spice"
    path.write_text(text)
    rows = rows_of(path)
    assert row(rows, "TP0/TN0", "COL0/COLD")[2:] == pytest.approx((1.75, 1.80, -0.05))
    assert not any(r[1].startswith("COLD") for r in rows)


# ---- missing or garbled input ----------------------------------------------------------------
def test_missing_file(tmp_path):
    result = run(tmp_path / "none.spice")
    assert result.returncode == 2
    assert "missing" in result.stderr


@pytest.mark.parametrize("change, message", [
    (("Cw2 sp VSS 10.0f", "Cw2 sp VSS ten"), "not understood"),
    ((".ends sc_amp", ""), "cut off"),
    ((".subckt sc_amp", ".subckt ota"), "not the subcircuit"),
    ((" sn ", " sx "), "twin net SN"),
    (("Cw11 sp sn 3.0f", "Cw11 sp"), "cut short"),
    ((" VBCM VDDA", " VDDA"), "aggressor VBCM"),
])
def test_garbled(tmp_path, change, message):
    text = SMALL.read_text()
    assert change[0] in text
    path = tmp_path / "garbled.spice"
    path.write_text(text.replace(change[0], change[1]))
    result = run(path)
    assert result.returncode == 2
    assert message in result.stderr
    assert result.stdout == ""


def test_no_coupling_capacitor(tmp_path):
    path = tmp_path / "devices.spice"
    path.write_text("\n".join(line for line in SMALL.read_text().splitlines()
                              if not line.startswith(("Cw", "+ 0.1f"))))
    result = run(path)
    assert result.returncode == 2
    assert "not a C extraction" in result.stderr
