"""Second opinion on a setup constraint of pl_dfrbp_1: a plain sweep of the D-to-CLK offset."""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from plhv import spice
from plhv.char.corners import corners
from plhv.char.libparse import read
from plhv.char.sim import cores

ROOT = Path(__file__).resolve().parents[2]
TYPICAL = ROOT / "lib" / "plhv_typ_3p30V_25C.lib"
NETLIST = ROOT / "build" / "extracted" / "pl_dfrbp_1.spice"

# Grid point (clock slew index, data slew index) and the load of every constraint run
ROW, COLUMN = 2, 2
LOAD = 5e-15
STEP = 2e-12
SPAN = 60


def sweep_deck(corner, clock_slew, data_slew, offsets, rising):
    """Reset, then D moves at each offset before the clock's 50% point; a long setup comes first."""
    vdd = corner.vdd
    clock_ramp, data_ramp = clock_slew / 0.6, data_slew / 0.6
    edge = 6e-9
    start, end = (0.0, vdd) if rising else (vdd, 0.0)
    lines = [
        "* setup sweep of pl_dfrbp_1",
        f".lib {spice.models()} {corner.section}",
        f".temp {corner.temp:g}",
        f".include {NETLIST}",
        "xdut d clk reset_b q q_n vdd vss pl_dfrbp_1",
        f"vvdd vdd 0 {vdd:g}",
        "vvss vss 0 0",
        # A stored one comes from a clock pulse at 1 ns with D high, a stored zero from the reset alone
        f"vr reset_b 0 pwl(0 0 0.2n 0 0.3n {vdd:g})",
        "vd d 0 pwl(0 0 1 0)",
        "vc clk 0 pwl(0 0 1 0)",
        f"cq q 0 {LOAD:g}",
        f"cqn q_n 0 {LOAD:g}",
        ".options method=gear reltol=1e-4 chgtol=1e-16 trtol=0.5",
        ".control",
    ]
    first = vdd if not rising else 0.0
    pulse = f"1n 0 1.05n {vdd:g} 2n {vdd:g} 2.05n 0" if not rising else "1n 0 1.05n 0"
    for index, offset in enumerate([3e-9] + list(offsets)):
        move = edge - offset
        lines += [
            f"alter @vd[pwl] = [ 0 {first:g} 2.5n {first:g} {move - data_ramp / 2:.6g} {start:g} {move + data_ramp / 2:.6g} {end:g} ]",
            f"alter @vc[pwl] = [ 0 0 {pulse.replace('n', 'e-9')} {edge - clock_ramp / 2:.6g} 0 {edge + clock_ramp / 2:.6g} {vdd:g} ]",
            "tran 5p 9n",
            f"meas tran d{index} trig v(clk) val={vdd / 2:g} rise=1 td=5n targ v(q) val={vdd / 2:g} {'rise' if rising else 'fall'}=1 td=5n",
            f"meas tran f{index} find v(q) at=8.9n",
            f'echo "SWEEP {index} $&d{index} $&f{index}"',
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def smallest_passing(output, offsets, vdd, rising):
    results = {}
    for line in output.splitlines():
        match = re.match(r"^SWEEP (\d+) (\S*) (\S*)$", line.strip())
        if match:
            index = int(match.group(1))
            try:
                results[index] = (float(match.group(2)), float(match.group(3)))
            except ValueError:
                results[index] = None
    if results.get(0) is None:
        raise AssertionError("the long-setup run failed")
    reference = results[0][0]
    passing = []
    for index, offset in enumerate(offsets, start=1):
        found = results.get(index)
        ok = found is not None and found[0] <= 1.10 * reference and abs(found[1] - (vdd if rising else 0.0)) < 0.1 * vdd
        passing.append(ok)
    # The least offset from which every larger offset passes
    for position in range(len(offsets)):
        if all(passing[position:]):
            return offsets[position], passing
    return None, passing


TABLES = [("rise_constraint", True), ("fall_constraint", False)]


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    """Each table's Liberty value, offsets and sweep output; the two decks run side by side."""
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make first")
    corner = corners(ROOT / "signoff" / "plhv.limits.toml")["typ_3p30V_25C"]
    library = read(TYPICAL)
    cell = library.one("cell", "pl_dfrbp_1")
    setup = [group for group in cell.one("pin", "D").all("timing") if group.attributes["timing_type"] == "setup_rising"]
    assert len(setup) == 1
    template = library.one("lu_table_template", "constraint_7x7")
    slews = [float(value) * 1e-9 for value in template.complex["index_1"][0][0].split(",")]
    folder = tmp_path_factory.mktemp("setup")

    def sweep(case):
        table, rising = case
        liberty = setup[0].one(table).values()[ROW][COLUMN] * 1e-9
        offsets = [liberty + (step - SPAN // 2) * STEP for step in range(SPAN + 1)]
        status, output, _ = spice.run(sweep_deck(corner, slews[ROW], slews[COLUMN], offsets, rising), folder / table)
        return liberty, offsets, status, output

    with ThreadPoolExecutor(max_workers=max(1, min(len(TABLES), cores()))) as pool:
        return corner, dict(zip(TABLES, pool.map(sweep, TABLES)))


@pytest.mark.parametrize("table, rising", TABLES)
def test_setup_against_a_plain_sweep(sweeps, table, rising):
    corner, found_by_table = sweeps
    liberty, offsets, status, output = found_by_table[(table, rising)]
    assert status == 0, output[-2000:]
    found, passing = smallest_passing(output, offsets, corner.vdd, rising)
    assert found is not None and not all(passing), (liberty, passing)

    # The characteriser's bisection stops within 2 ps or 1 %, and the sweep steps by 2 ps
    assert abs(found - liberty) <= 2 * STEP + 0.01 * abs(liberty), (found * 1e12, liberty * 1e12)
