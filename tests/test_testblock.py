"""The central test block's netlist and row plan."""

import subprocess
from collections import Counter
from pathlib import Path

import pytest

from plhv import rows, testblock
from plhv.rows import RowError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
LEF = [ROOT / "lef" / "plhv_site.lef"] + sorted((ROOT / "lef").glob("pl_*.lef"))


@pytest.fixture(scope="module")
def widths():
    return rows.read_widths(LEF)


@pytest.fixture()
def generated(widths):
    netlist = testblock.build()
    plan = testblock.plan_rows(netlist, widths)
    return netlist, plan


@pytest.mark.parametrize("scope", ["all", "central"])
def test_every_row_cell_of_the_scope_is_used(widths, scope):
    cells = set(testblock.library_cells(ROOT / "signoff" / f"plhv.{scope}.toml"))
    netlist = testblock.build(cells)
    plan = testblock.plan_rows(netlist, widths)
    placed = {master for cells_of_row in plan.rows for _, master, _ in cells_of_row}
    assert netlist.masters() | {"pl_tap"} == cells
    assert placed | {"pl_tap"} == cells


def test_every_net_has_one_driver_and_a_load(generated):
    netlist, _ = generated
    outputs = {"Y", "Y_N", "Q", "Q_N"}
    drivers, loads = Counter(), Counter()
    for _, _, pins in netlist.instances:
        for pin, net in pins.items():
            (drivers if pin in outputs else loads)[net] += 1
    for net in netlist.wires:
        assert drivers[net] == 1 and loads[net] >= 1, net
    for port in netlist.outputs:
        assert drivers[port] == 1, port
    for port in netlist.inputs:
        assert drivers[port] == 0 and loads[port] >= 1, port


def test_plan_closes_every_row(generated, widths):
    netlist, plan = generated
    placed = rows.place(plan, widths)
    names = {cell.name for cells in placed for cell in cells if cell.master != "pl_tap"}
    assert names == {name for name, _, _ in netlist.instances}
    assert plan.sites == 77


@pytest.mark.parametrize("space, filled", [(0, (0, 0)), (2, (0, 1)), (3, (1, 0)), (4, (0, 2)), (73, (23, 2))])
def test_fill_of_free_sites(space, filled, widths):
    assert testblock.fill(space, widths) == filled


def test_one_free_site_cannot_be_filled(widths):
    with pytest.raises(RowError, match="1 free sites cannot be filled"):
        testblock.fill(1, widths)


def test_cell_without_a_stage_stops_the_build(tmp_path, capsys):
    status = testblock.main(["--cells", str(CASES / "testblock_cells.toml"), "--lef", *map(str, LEF),
                             "--verilog", str(tmp_path / "testblock.v"), "--plan", str(tmp_path / "rows.txt")])
    assert status == 1
    assert "no stage for pl_nand9_1; add one in plhv/testblock.py" in capsys.readouterr().err
    assert not (tmp_path / "testblock.v").exists()


def test_missing_lef_stops_the_build(tmp_path, capsys):
    status = testblock.main(["--cells", str(ROOT / "signoff" / "plhv.all.toml"), "--lef", str(LEF[0]),
                             "--verilog", str(tmp_path / "testblock.v"), "--plan", str(tmp_path / "rows.txt")])
    assert status == 1
    assert "no LEF macro for the tap cell pl_tap" in capsys.readouterr().err


def test_netlist_computes_parity_and_mux(generated, tmp_path):
    netlist, _ = generated
    (tmp_path / "testblock.v").write_text(netlist.verilog())
    inverts = sum(1 for name, _, _ in netlist.instances if name.startswith("trim")) % 2
    models = sorted(str(path) for path in (ROOT / "verilog").glob("pl_*.v"))
    build = subprocess.run(["iverilog", "-g2012", f"-DTRIM_INVERTS=1'b{inverts}", "-o", str(tmp_path / "sim"),
                            str(CASES / "testblock_tb.v"), str(tmp_path / "testblock.v"), *models],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True)
    assert "CHECKED 2048 words, 0 mismatches" in run.stdout, run.stdout + run.stderr
    assert "CLOCKED 4 words, 0 mismatches" in run.stdout, run.stdout + run.stderr
    assert "READ 64 words, 0 mismatches" in run.stdout, run.stdout + run.stderr


def test_an_input_never_takes_a_wire_name():
    from plhv.rows import RowError
    from plhv.testblock import Netlist

    netlist = Netlist("case")
    assert netlist.wire("r") == "r0"
    with pytest.raises(RowError, match="net r0 is declared twice"):
        netlist.bus("r", 2)
    assert netlist.bus("q", 1) == ["q0"]
    assert netlist.wire("q") == "q1"
