# ----------------------------------------------------------------------------
# test_tie_bench.py
# The tie power-up bench on stand-in cells of known level
# ----------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

from irstack.characterise import ngspice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "tie_power_up.sp"
CONFIG = ROOT / "signoff" / "irstack_hv.toml"
VDD = 3.3
FIGURE = re.compile(r"^(hi_pct|lo_pct) = (\S+)$", re.MULTILINE)

# Stand-ins: each tie is a divider that holds its output at a known share of
# VDD, and each unit gate a 3 fF input capacitance.
STAND_INS = """
.subckt hv_tiehi L_HI VDD VSS
rtop VDD L_HI {{{hi_top}}}
rbottom L_HI VSS {{{hi_bottom}}}
.ends
.subckt hv_tielo L_LO VDD VSS
rtop VDD L_LO {{{lo_top}}}
rbottom L_LO VSS {{{lo_bottom}}}
.ends
.subckt hv_inv_1 A Y VDD VSS
cgate A VSS 3f
rout Y VSS 1meg
.ends
"""


def limits():
    rows = {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}
    return rows["tiehi_level"]["min"], rows["tielo_level"]["max"]


def divider(share, total=1e5):
    """Top and bottom resistors that put a node at share of VDD."""
    return total * (1 - share), total * share


def run(tmp_path, hi_share, lo_share, drop=None):
    hi_top, hi_bottom = divider(hi_share)
    lo_top, lo_bottom = divider(lo_share)
    cells = STAND_INS.format(hi_top=hi_top, hi_bottom=hi_bottom, lo_top=lo_top, lo_bottom=lo_bottom)
    if drop:
        cells = re.sub(rf"\.subckt {drop} .*?\.ends\n", "", cells, flags=re.DOTALL)
    title, body = DECK.read_text().split("\n", 1)
    deck = f"{title}\n.param vdd={VDD}\n{cells}\n{body}"
    stdout, _ = ngspice.run(deck, tmp_path, "tie_power_up", ngspice.kit_dir())
    found = dict(FIGURE.findall(stdout))
    if sorted(found) != ["hi_pct", "lo_pct"]:
        raise ValueError(f"the bench printed {sorted(found)}, not hi_pct and lo_pct")
    return {name: float(value) for name, value in found.items()}


@pytest.mark.parametrize("step, inside", [(-0.01, False), (0.01, True)], ids=["just_past", "just_inside"])
def test_figures_on_either_side_of_the_limits(tmp_path, step, inside):
    least_hi, greatest_lo = limits()
    hi_share = least_hi / 100 + step
    lo_share = greatest_lo / 100 - step
    figures = run(tmp_path, hi_share, lo_share)
    assert figures["hi_pct"] == pytest.approx(100 * hi_share, abs=0.05)
    assert figures["lo_pct"] == pytest.approx(100 * lo_share, abs=0.05)
    assert (figures["hi_pct"] >= least_hi) is inside
    assert (figures["lo_pct"] <= greatest_lo) is inside


def test_limits_are_the_stated_ten_percent():
    assert limits() == (90, 10)


@pytest.mark.parametrize("cell", ["hv_tiehi", "hv_tielo", "hv_inv_1"])
def test_missing_cell_fails(tmp_path, cell):
    with pytest.raises(ngspice.RunError):
        run(tmp_path, 0.95, 0.05, drop=cell)


def test_garbled_print_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda *args: ("hi_pct = 95\nlo_pct is 5\n", 0.0))
    with pytest.raises(ValueError, match="printed \\['hi_pct'\\]"):
        run(tmp_path, 0.95, 0.05)
