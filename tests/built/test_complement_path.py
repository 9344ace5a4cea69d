"""A path through the complement rail of pl_xor2_cpl_1: OpenSTA reports it, and its delay against ngspice, behind two pl_inv_1 and from two ramps."""

from pathlib import Path

import pytest

from plhv import sta
from plhv.char.characterise import LOADS, SLEWS
from plhv.char.corners import corners

ROOT = Path(__file__).resolve().parents[2]
TYPICAL = ROOT / "lib" / "plhv_typ_3p30V_25C.lib"
SLEW, LOAD = SLEWS[sta.SLEW_INDEX] * 1e-9, LOADS[sta.LOAD_INDEX] * 1e-12


def test_sta_reports_the_path_through_the_complement_rail(tmp_path):
    found = sta.sta_paths(TYPICAL, tmp_path, SLEW, LOAD)
    text = (tmp_path / "session.log").read_text()
    print(text)
    assert set(found) == {"rise", "fall"} and all(delay > 0 for delay in found.values())
    assert text.count("u_xor/A_N (pl_xor2_cpl_1)") == 2


@pytest.mark.xfail(strict=True, reason="pl_inv_1 is too weak for a pass input: the rail it drives crosses 50 % "
                   "early and then lingers while the pass network discharges into it, so STA's path is 6 to 12 % "
                   "long at every corner. The drive rule for pass inputs is set by the path bench of its own issue.")
def test_complement_path_against_ngspice(tmp_path):
    ours, ngspice, judged = sta.complement_path("typ_3p30V_25C", tmp_path)
    for edge, (error, _) in judged.items():
        print(f"a rise to y {edge} through u_xor/A_N: STA {ours[edge] * 1e12:.1f} ps, "
              f"ngspice {ngspice[edge] * 1e12:.1f} ps, {100 * error:+.1f} %")
    assert all(good for _, good in judged.values())


def test_ngspice_path_is_the_sum_of_two_stages_within_reason(tmp_path):
    # A factor of 2 or a swapped edge would take the path far from one inverter and one XOR
    # delay of the typical tables (82 plus 159 ps rising, 70 plus 116 ps falling).
    ngspice = sta.spice_paths(corners()["typ_3p30V_25C"], tmp_path, SLEW, LOAD)
    assert 0.7 < ngspice["rise"] / 241e-12 < 1.3
    assert 0.7 < ngspice["fall"] / 186e-12 < 1.3


@pytest.mark.parametrize("ratio, good", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_tolerance_limits(ratio, good):
    judged = sta.compare({"rise": ratio * 200e-12, "fall": 200e-12}, {"rise": 200e-12, "fall": 200e-12})
    assert judged["rise"][1] is good and judged["fall"][1]


def test_swapped_edges_are_caught():
    ours = {"rise": 247e-12, "fall": 217e-12}
    judged = sta.compare(ours, {"rise": ours["fall"], "fall": ours["rise"]})
    assert not any(good for _, good in judged.values())


def test_edges_must_match():
    with pytest.raises(sta.StaError, match="edges differ"):
        sta.compare({"rise": 1e-10}, {"fall": 1e-10})


REPORT = """PATH rise
   0.09851    0.09851 v u_complement/Y (pl_inv_1)
   0.00000    0.09851 v u_xor/A_N (pl_xor2_cpl_1)
   0.14848    0.24699 ^ u_xor/Y (pl_xor2_cpl_1)
              0.24699   data arrival time
             -0.24699   data arrival time
PATH fall
   0.09851    0.09851 v u_complement/Y (pl_inv_1)
   0.00000    0.09851 v u_xor/A_N (pl_xor2_cpl_1)
   0.11860    0.21711 v u_xor/Y (pl_xor2_cpl_1)
              0.21711   data arrival time
"""


def test_report_is_read():
    assert sta.paths_of(REPORT) == pytest.approx({"rise": 0.24699e-9, "fall": 0.21711e-9})


@pytest.mark.parametrize("text, message", [
    (REPORT.replace("u_xor/A_N", "u_xor/A"), "no path from a through u_xor/A_N"),
    (REPORT.replace("   0.21711   data arrival time", ""), "no data arrival time"),
    (REPORT.split("PATH fall")[0], "1 of 2 paths"),
    ("Warning: no paths found.\n" + REPORT, "complained"),
    ("", "0 of 2 paths"),
])
def test_garbled_report_fails(text, message):
    with pytest.raises(sta.StaError, match=message):
        sta.paths_of(text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(sta.StaError, match="no extracted netlist"):
        sta.spice_paths(corners()["typ_3p30V_25C"], tmp_path, SLEW, LOAD, extracted=tmp_path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(sta.StaError, match="no such Liberty file"):
        sta.sta_paths(tmp_path / "plhv_nokit.lib", tmp_path, SLEW, LOAD)


def test_inverter_stage_is_read():
    assert sta.stages_of(REPORT) == pytest.approx({"rise": 0.09851e-9, "fall": 0.09851e-9})


# The pair driven straight from two ramps, as the characteriser drives it: STA's path from the
# complement rail against ngspice, with the rails together and with A_N LAG late (issue 15's
# example, where the Liberty of the time was 12 to 14 % short at typical)
CORNERS = ["typ_3p30V_25C", "slow_3p00V_125C", "fast_3p60V_m40C"]


@pytest.mark.parametrize("corner", CORNERS)
def test_complement_rail_with_the_rails_together(tmp_path, corner):
    ours, ngspice, judged = sta.lagging_rail(corner, tmp_path, lag=0.0)
    for edge, (error, _) in judged.items():
        print(f"{corner}: a_n fall to y {edge} through u_xor/A_N: STA {ours[edge] * 1e12:.1f} ps, "
              f"ngspice {ngspice[edge] * 1e12:.1f} ps, {100 * error:+.2f} %")
    assert all(good for _, good in judged.values())


@pytest.mark.parametrize("corner", CORNERS)
def test_lagging_complement_rail(tmp_path, corner):
    # y rises through the falling X_N, so it follows the later rail: STA times it from A_N within
    # 5 %. y falls once X_N rises, which the earlier rail A starts, so STA's latest arrival, taken
    # from A_N, may only be later than ngspice, which is safe for setup.
    ours, ngspice, judged = sta.lagging_rail(corner, tmp_path)
    for edge, (error, _) in judged.items():
        print(f"{corner}: a_n fall {sta.LAG * 1e12:g} ps late to y {edge}: STA {ours[edge] * 1e12:.1f} ps, "
              f"ngspice {ngspice[edge] * 1e12:.1f} ps, {100 * error:+.2f} %")
    assert judged["rise"][1]
    assert ours["fall"] >= ngspice["fall"]


def test_lagging_path_in_ngspice_is_one_xor_delay(tmp_path):
    # The XOR's typical tables at this point: 159 ps to y rising, 116 ps to y falling; a lag
    # counted twice or a swapped edge takes the figure far from them
    ngspice = sta.spice_lagging(corners()["typ_3p30V_25C"], tmp_path, SLEW, LOAD, lag=0.0)
    assert 0.8 < ngspice["rise"] / 159e-12 < 1.2
    assert 0.8 < ngspice["fall"] / 116e-12 < 1.2


LAGGING_REPORT = """PATH rise
   0.02500    0.02500 v a_n (in)
   0.00000    0.02500 v u_xor/A_N (pl_xor2_cpl_1)
   0.15914    0.18414 ^ u_xor/Y (pl_xor2_cpl_1)
              0.18414   data arrival time
PATH fall
   0.02500    0.02500 v a_n (in)
   0.00000    0.02500 v u_xor/A_N (pl_xor2_cpl_1)
   0.11547    0.14047 v u_xor/Y (pl_xor2_cpl_1)
              0.14047   data arrival time
"""


def test_lagging_report_is_read_less_the_lag():
    assert sta.lagging_of(LAGGING_REPORT, 25e-12) == pytest.approx({"rise": 0.15914e-9, "fall": 0.11547e-9})


@pytest.mark.parametrize("text, message", [
    (LAGGING_REPORT.replace("u_xor/A_N", "u_xor/A"), "no path from a_n through u_xor/A_N"),
    (LAGGING_REPORT.replace("a_n (in)", "a (in)"), "no path from a_n through u_xor/A_N"),
    (LAGGING_REPORT.replace("   0.14047   data arrival time", ""), "no data arrival time"),
    (LAGGING_REPORT.split("PATH fall")[0], "1 of 2 paths"),
    ("Warning: no paths found.\n" + LAGGING_REPORT, "complained"),
    ("", "0 of 2 paths"),
])
def test_garbled_lagging_report_fails(text, message):
    with pytest.raises(sta.StaError, match=message):
        sta.lagging_of(text, 25e-12)


def test_lagging_without_netlist_fails(tmp_path):
    with pytest.raises(sta.StaError, match="no extracted netlist"):
        sta.spice_lagging(corners()["typ_3p30V_25C"], tmp_path, SLEW, LOAD, extracted=tmp_path)


def test_lagging_without_liberty_fails(tmp_path):
    with pytest.raises(sta.StaError, match="no such Liberty file"):
        sta.sta_lagging(tmp_path / "plhv_nokit.lib", tmp_path, SLEW, LOAD)
