"""The committed rail-skew figures on the extracted netlist, and one point of the bench from a deck of its own."""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from plhv import railskew, spice
from plhv.char.corners import corners
from plhv.char.sim import cores

ROOT = Path(__file__).resolve().parents[2]
CELL = "pl_xor2_cpl_1"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
STEP = 5


def figures(cell=CELL):
    return railskew.read_figures(ROOT / railskew.FIGURES)[cell]


CASES = [(cell, corner) for cell in sorted(railskew.read_figures(ROOT / railskew.FIGURES)) for corner in sorted(figures(cell))]


def skews_of(cell, corner):
    lagging, leading = figures(cell)[corner]
    return sorted({0, int(lagging), -int(leading), int(lagging) + STEP, -int(leading) - STEP})


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    """Every case's bench, one ngspice process each, as many at once as there are cores."""
    folder = tmp_path_factory.mktemp("railskew")

    def bench(case):
        cell, corner = case
        try:
            return railskew.measure(cell, corner, skews=skews_of(cell, corner), folder=folder / cell / corner)
        except railskew.SkewError as error:
            return error

    with ThreadPoolExecutor(max_workers=max(1, min(len(CASES), cores()))) as pool:
        return dict(zip(CASES, pool.map(bench, CASES)))


@pytest.mark.parametrize("cell, corner", CASES)
def test_figure_holds_and_the_next_step_fails(benches, cell, corner):
    lagging, leading = figures(cell)[corner]
    judged = benches[(cell, corner)]
    if isinstance(judged, Exception):
        raise judged
    found = {side: railskew.figure(judged, side) for side in (+1, -1)}
    for side, figure in ((+1, lagging), (-1, leading)):
        passed, failed = found[side]
        if figure < max(railskew.SKEWS):
            assert passed == pytest.approx(figure * 1e-12), f"{corner}: {side:+d} holds to {passed}, committed {figure}"
            assert failed == pytest.approx((figure + STEP) * 1e-12)
        else:
            assert passed >= figure * 1e-12 - 1e-15, f"{corner}: {side:+d} holds to {passed}, committed {figure}"


# One point from a deck of its own: A falls with B high while A_N rises 50 ps ahead of it, at the typical
# corner. Y_N then follows A_N, the earlier rail, and ends up ahead of STA's earliest arrival.
SKEW = -50e-12


def own_point(folder, corner):
    text = re.sub(r"\n\+", " ", EXTRACTED.read_text()) if EXTRACTED.is_file() else pytest.fail(f"{EXTRACTED} missing")
    ports = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", text, re.M | re.I).group(1).split()
    nodes = {"A": "a", "A_N": "an", "B": "vdd", "B_N": "0", "Y": "y", "Y_N": "yn", "VDD": "vdd", "VSS": "0"}
    vdd, ramp = corner.vdd, 0.12e-9 / 0.6
    true_start, complement_start = 1e-9, 1e-9 + SKEW
    deck = [
        "* one rail-skew point",
        f".lib {spice.models()} {corner.section}",
        f".temp {corner.temp:g}",
        f".include {EXTRACTED}",
        f"x1 {' '.join(nodes[port.upper()] for port in ports)} {CELL}",
        f"vdd vdd 0 {vdd:g}",
        f"va a 0 pwl(0 {vdd:g} {true_start:g} {vdd:g} {true_start + ramp:g} 0)",
        f"van an 0 pwl(0 0 {complement_start:g} 0 {complement_start + ramp:g} {vdd:g})",
        "cy y 0 5f",
        "cyn yn 0 5f",
        ".control",
        "tran 0.1p 3n 0 1p",
        f"meas tran tan when v(an)={vdd / 2:g} rise=1",
        f"meas tran tyn when v(yn)={vdd / 2:g} fall=1",
        'echo "OWN $&tan $&tyn"',
        ".endc",
        ".end",
        "",
    ]
    status, output, _ = spice.run("\n".join(deck), folder)
    match = re.search(r"^OWN (\S+) (\S+)$", output, re.M)
    if status != 0 or not match:
        pytest.fail(f"ngspice failed (exit {status}): {output[-600:]}")
    return float(match.group(2)) - float(match.group(1))


def typical_fall_table(output):
    """cell_fall at slew index 2 and load index 2 of the A_N arc to the output, read with regular expressions."""
    text = (ROOT / "lib" / "plhv_typ_3p30V_25C.lib").read_text()
    cell = text[text.index(f"cell ({CELL})"):]
    pin = cell[cell.index(f"pin ({output})"):]
    timing = pin[pin.index('related_pin : "A_N"'):]
    rows = re.search(r"cell_fall \(delay_7x7\) \{\s*values \((.*?)\);", timing, re.S).group(1)
    return float(re.findall(r'"([^"]*)"', rows)[2].split(",")[2]) * 1e-9


def test_one_point_against_an_own_deck(tmp_path):
    corner = corners()["typ_3p30V_25C"]
    own = own_point(tmp_path / "own", corner)
    judged = railskew.measure(CELL, "typ_3p30V_25C", skews=(0, int(SKEW * 1e12)), folder=tmp_path / "bench")
    bench = [item for item in judged if item.point.skew == pytest.approx(SKEW) and item.output == "Y_N"
             and item.point.edge.name() == "A fall with B=1"]
    assert len(bench) == 1
    hold = typical_fall_table("Y_N")
    print(f"Y_N after the earlier rail: own deck {own * 1e12:.2f} ps, bench {bench[0].early * 1e12:.2f} ps; "
          f"Liberty {hold * 1e12:.2f} ps, hold error {100 * (1 - own / hold):.2f} % by hand, "
          f"{100 * bench[0].hold_error:.2f} % by the bench")
    assert abs(own - bench[0].early) < 1e-12
    assert bench[0].hold == pytest.approx(hold, abs=1e-16)
    assert 1 - own / hold == pytest.approx(bench[0].hold_error, abs=0.002)
