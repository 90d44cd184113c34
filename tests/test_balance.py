# ----------------------------------------------------------------------------
# test_balance.py
# Tests of the unit width bench
# ----------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

import numpy
import pytest

from irstack.characterise import balance
from irstack.characterise.balance import BenchError, Point
from irstack.layout import template

REPO = Path(__file__).resolve().parents[1]
CELLS = REPO / "cells" / "cells.toml"

# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

GOOD_STDOUT = """
Note: No compatibility mode selected!


Circuit: hv_inv_1 balance bench, wn = 0.3 um, wp = 1.08 um

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        3.3
a                                            0
y                                          3.3
vin#branch                                   0
vdd#branch                        -1.06089e-12

 Reference value :  4.80280e-10
No. of Data Rows : 7020

  Measurements for Transient Analysis

tphl                =  1.766065e-10 targ=  1.343272e-09 trig=  1.166665e-09
tplh                =  1.767793e-10 targ=  4.343444e-09 trig=  4.166665e-09


Total analysis time (seconds) = 1.65774

Total elapsed time (seconds) = 1.774
"""

FAILED_STDERR = """Error: measure  tplh  trig(TRIG) : out of interval
 .meas tran tplh trig v(a) val=    1.650000000000000e+00     fall=1 targ v(y) val=    1.650000000000000e+00     rise=1 failed!
"""


def without(text, name):
    return "\n".join(line for line in text.splitlines() if not line.startswith(name))


def test_parser_reads_good_output():
    values = balance.parse_measures(GOOD_STDOUT, "")
    assert values == {"tphl": 1.766065e-10, "tplh": 1.767793e-10}


def test_parser_rejects_failed_measure():
    with pytest.raises(BenchError, match="out of interval"):
        balance.parse_measures(without(GOOD_STDOUT, "tplh"), FAILED_STDERR)


def test_parser_rejects_failed_measure_even_with_values():
    with pytest.raises(BenchError, match="balance bench"):
        balance.parse_measures(GOOD_STDOUT, FAILED_STDERR)


@pytest.mark.parametrize("line", [
    "tphl                =  1.76606S-10 targ=  1.343272e-09 trig=  1.166665e-09",
    "tphl                =",
    "tphl                =  failed",
    "tphl                =  1.766065e-10 targ=  1.343272e-09 trig=",
    "tphl                =  nan targ=  1.343272e-09 trig=  1.166665e-09",
])
def test_parser_rejects_garbled_line(line):
    stdout = without(GOOD_STDOUT, "tphl") + "\n" + line + "\n"
    with pytest.raises(BenchError):
        balance.parse_measures(stdout, "")


@pytest.mark.parametrize("value", ["0.000000e+00", "-1.766065e-10"])
def test_parser_rejects_delay_that_is_not_positive(value):
    stdout = GOOD_STDOUT.replace("1.766065e-10", value)
    with pytest.raises(BenchError, match="positive"):
        balance.parse_measures(stdout, "")


@pytest.mark.parametrize("name", ["tphl", "tplh"])
def test_parser_rejects_missing_line(name):
    with pytest.raises(BenchError, match=f"no output line for measure {name}"):
        balance.parse_measures(without(GOOD_STDOUT, name), "")


def test_parser_rejects_empty_and_repeated_output():
    with pytest.raises(BenchError):
        balance.parse_measures("", "")
    repeated = GOOD_STDOUT + "tphl                =  1.8e-10 targ=  1.3e-09 trig=  1.1e-09\n"
    with pytest.raises(BenchError, match="twice"):
        balance.parse_measures(repeated, "")


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------


class Fake:
    """Delays whose skew changes sign at root (nm), with a record of the calls."""

    def __init__(self, root):
        self.root = root
        self.calls = []

    def __call__(self, wp):
        self.calls.append(wp)
        skew = (self.root - wp) * 1e-15
        return Point(wp, 150e-12, 150e-12 + skew)


@pytest.mark.parametrize("root, chosen", [(303, 300), (1497, 1500), (1083, 1080), (1087, 1090)])
def test_search_finds_crossing_inside_bounds(root, chosen):
    point, trials = balance.search(Fake(root), 300, 1500)
    assert point.wp == chosen
    assert len(trials) <= 2 + math.ceil(math.log2(120))


@pytest.mark.parametrize("root", [297, 1503])
def test_search_rejects_crossing_outside_bounds(root):
    with pytest.raises(BenchError, match="root not bracketed"):
        balance.search(Fake(root), 300, 1500)


def test_search_rejects_swapped_edges():
    def swapped(wp):
        point = Fake(1000)(wp)
        return Point(wp, point.tplh, point.tphl)

    with pytest.raises(BenchError, match="root not bracketed"):
        balance.search(swapped, 300, 1500)


def test_search_moves_up_when_rise_is_slower():
    fake = Fake(1000)
    balance.search(fake, 300, 1500)
    assert fake.calls[2] == 900
    assert fake.calls[3] > 900


def test_search_moves_down_when_fall_is_slower():
    fake = Fake(800)
    balance.search(fake, 300, 1500)
    assert fake.calls[2] == 900
    assert fake.calls[3] < 900


@pytest.mark.parametrize("root, chosen", [(302, 300), (308, 310)])
def test_search_picks_nearer_neighbour(root, chosen):
    point, _ = balance.search(Fake(root), 300, 310)
    assert point.wp == chosen


def test_search_takes_exact_balance():
    point, trials = balance.search(Fake(900), 300, 1500)
    assert point.wp == 900
    assert len(trials) == 3


@pytest.mark.parametrize("low, high", [(305, 1500), (300, 1495), (1500, 300), (300, 300)])
def test_search_rejects_bad_bounds(low, high):
    with pytest.raises(BenchError, match="grid"):
        balance.search(Fake(1000), low, high)


def test_search_rejects_invalid_delays():
    with pytest.raises(BenchError, match="no valid delays"):
        balance.search(lambda wp: Point(wp, 150e-12, math.nan), 300, 1500)


# ----------------------------------------------------------------------------
# Kit and corner
# ----------------------------------------------------------------------------


def test_corner_from_limits():
    corner = balance.load_corner("typ_3p30V_25C")
    assert corner == {"name": "typ_3p30V_25C", "process": "tt", "vdd": 3.3, "temp": 25}


def test_corner_unknown_or_garbled(tmp_path):
    with pytest.raises(BenchError, match="nokit_corner"):
        balance.load_corner("nokit_corner")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "typ_3p30V_25C"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(BenchError, match="lacks"):
        balance.load_corner("typ_3p30V_25C", limits)
    limits.write_text("[[corner]\n")
    with pytest.raises(BenchError, match="cannot read"):
        balance.load_corner("typ_3p30V_25C", limits)
    with pytest.raises(BenchError, match="cannot read"):
        balance.load_corner("typ_3p30V_25C", tmp_path / "missing.toml")


def test_fast_corner_from_the_project():
    corner = balance.load_corner("fast_3p60V_m40C")
    assert corner == {"name": "fast_3p60V_m40C", "process": "ff", "vdd": 3.6, "temp": -40}


def test_corner_merged_from_include(tmp_path, monkeypatch):
    monkeypatch.setattr(balance, "REPO", tmp_path)
    (tmp_path / "locked.toml").write_text('[[corner]]\nname = "typ_3p30V_25C"\nprocess = "tt"\nvdd = 3.3\ntemp = 25\n')
    config = tmp_path / "config.toml"
    config.write_text('include = "locked.toml"\n[[corner]]\nname = "typ_3p30V_25C"\nlib = ["typ.lib"]\n')
    assert balance.load_corner("typ_3p30V_25C", config)["vdd"] == 3.3
    config.write_text('include = "locked.toml"\n[[corner]]\nname = "typ_3p30V_25C"\nvdd = 3.0\n')
    with pytest.raises(BenchError, match="vdd = 3.0 and 3.3|vdd = 3.3 and 3.0"):
        balance.load_corner("typ_3p30V_25C", config)
    config.write_text('include = "missing.toml"\n')
    with pytest.raises(BenchError, match="cannot read"):
        balance.load_corner("typ_3p30V_25C", config)
    config.write_text('include = "config.toml"\n')
    with pytest.raises(BenchError, match="includes itself"):
        balance.load_corner("typ_3p30V_25C", config)


def test_kit_widths_and_sections():
    kit = balance.kit_dir()
    assert balance.kit_min_width("nmosHV") == 300
    assert balance.kit_min_width("pmosHV") == 300
    with pytest.raises(BenchError, match="nokit_minW"):
        balance.kit_min_width("nokit")
    balance.check_section(balance.model_dir(kit), "tt")
    with pytest.raises(BenchError, match="mos_zz"):
        balance.check_section(balance.model_dir(kit), "zz")


@pytest.mark.parametrize("text", ["0.30", "0,30u", "u", ""])
def test_kit_width_garbled(text):
    with pytest.raises(ValueError, match="readable nmosHV_minW"):
        template.least_width("nmosHV", {"nmosHV_minW": text})


def test_kit_missing(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(BenchError, match="PDK_ROOT"):
        balance.kit_dir()


def test_deck_holds_corner_and_load():
    kit = balance.kit_dir()
    corner = balance.load_corner("typ_3p30V_25C")
    deck = balance.render_deck(300, 1080, corner, balance.model_dir(kit))
    lines = deck.splitlines()
    assert lines[0].startswith("hv_inv_1 balance bench")
    assert "Generated by irstack.characterise.balance" in lines[1]
    assert any(line.startswith(".lib ") and line.endswith("cornerMOShv.lib mos_tt") for line in lines)
    assert ".temp 25" in lines
    assert ".param vdd = 3.3" in lines
    assert sum(line.startswith("xload") for line in lines) == 4
    assert "xp y a vdd vdd sg13_hv_pmos w=1.08u l=0.45u ng=1" in lines
    assert "set num_threads=1" in lines


# ----------------------------------------------------------------------------
# Bench failures
# ----------------------------------------------------------------------------


def test_ngspice_failure_is_an_error(tmp_path):
    deck = "broken deck\n.lib /nonexistent/cornerMOShv.lib mos_tt\n.tran 1p 1n\n.end\n"
    with pytest.raises(BenchError, match="ngspice exited"):
        balance.run_ngspice(deck, tmp_path, "broken", balance.kit_dir())


def test_unbracketed_bench_writes_nothing(tmp_path, capsys):
    out = tmp_path / "result.toml"
    code = balance.main(["--out", str(out), "--low", "0.3", "--high", "0.5"])
    assert code == 1
    assert not out.exists()
    assert "balance bench: root not bracketed" in capsys.readouterr().err


def test_bound_below_kit_width(tmp_path, capsys):
    out = tmp_path / "result.toml"
    assert balance.main(["--out", str(out), "--low", "0.2"]) == 1
    assert not out.exists()
    assert "least PMOS width" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Committed units
# ----------------------------------------------------------------------------


def committed_units():
    assert CELLS.is_file(), f"{CELLS} not found"
    with open(CELLS, "rb") as handle:
        units = tomllib.load(handle).get("units")
    assert isinstance(units, dict), f"{CELLS} has no [units] table"
    missing = [key for key in ("wn", "wp", "l") if key not in units]
    assert not missing, f"{CELLS}: [units] lacks {', '.join(missing)}"
    return {key: float(units[key]) for key in ("wn", "wp", "l")}


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("[hv_inv_1]\npulldown = \"A\"\n", "no \\[units\\] table"),
    ("units = 0.3\n", "no \\[units\\] table"),
    ("[units]\nwn = 0.30\nl  = 0.45\n", "lacks wp"),
])
def test_committed_units_missing(monkeypatch, tmp_path, text, message):
    cells = tmp_path / "cells.toml"
    if text is not None:
        cells.write_text(text)
    monkeypatch.setitem(globals(), "CELLS", cells)
    with pytest.raises(AssertionError, match=message):
        committed_units()


def test_committed_units_garbled(monkeypatch, tmp_path):
    cells = tmp_path / "cells.toml"
    cells.write_text("[units\nwn = 0.30\n")
    monkeypatch.setitem(globals(), "CELLS", cells)
    with pytest.raises(tomllib.TOMLDecodeError):
        committed_units()


# The hand check builds its own deck (load as one device pair with m = 4) and
# reads the waveforms instead of .meas, so it shares no template or parser
# with the bench.
HAND_DECK = """hand check of the hv_inv_1 balance
.lib {models}/cornerMOShv.lib mos_tt
.temp 25
vdd vdd 0 3.3
vin a 0 pwl(0 0 1n 0 {rise_end}n 3.3 4n 3.3 {fall_end}n 0)
xn y a 0 0 sg13_hv_nmos w={wn}u l={l}u ng=1
xp y a vdd vdd sg13_hv_pmos w={wp}u l={l}u ng=1
xnl z y 0 0 sg13_hv_nmos w={wn}u l={l}u ng=1 m=4
xpl z y vdd vdd sg13_hv_pmos w={wp}u l={l}u ng=1 m=4
.control
set num_threads=1
tran 1p 7n
wrdata hand.txt v(a) v(y)
.endc
.end
"""


def crossing(time, voltage, level, rising, after):
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        before, now = voltage[index - 1], voltage[index]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            share = (level - before) / (now - before)
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level} V after {after} s")


def hand_delays(tmp_path, wn, wp, l):
    ramp = 0.2 / 0.6
    deck = HAND_DECK.format(models=balance.model_dir(balance.kit_dir()), wn=wn, wp=wp, l=l,
                            rise_end=1 + ramp, fall_end=4 + ramp)
    folder = tmp_path / f"hand_{wp}"
    stdout, stderr = balance.run_ngspice(deck, folder, "hand", balance.kit_dir())
    assert "error" not in (stdout + stderr).lower()
    data = numpy.loadtxt(folder / "hand.txt")
    assert data.shape[0] > 1000 and data.shape[1] == 4
    time, input_voltage, output_voltage = data[:, 0], data[:, 1], data[:, 3]
    half = 3.3 / 2
    tphl = crossing(time, output_voltage, half, False, 1e-9) - crossing(time, input_voltage, half, True, 1e-9)
    tplh = crossing(time, output_voltage, half, True, 4e-9) - crossing(time, input_voltage, half, False, 4e-9)
    return tphl, tplh


def test_hand_check_balanced_at_committed_width(tmp_path):
    units = committed_units()
    tphl, tplh = hand_delays(tmp_path, units["wn"], units["wp"], units["l"])
    assert abs(tplh - tphl) < 0.05 * min(tphl, tplh), (tphl, tplh)


def test_hand_check_rise_slow_at_equal_widths(tmp_path):
    units = committed_units()
    tphl, tplh = hand_delays(tmp_path, units["wn"], units["wn"], units["l"])
    assert tplh > 1.5 * tphl, (tphl, tplh)


def test_committed_width_equals_fresh_bench(tmp_path):
    units = committed_units()
    result = balance.balance(tmp_path / "run")
    assert result["wn"] == round(units["wn"] * 1000)
    assert result["l"] == round(units["l"] * 1000)
    assert abs(result["wp"] - round(units["wp"] * 1000)) <= balance.GRID
    text = balance.result_toml(result)
    parsed = tomllib.loads(text)
    assert parsed["wp"] == result["wp"] / 1000
    assert parsed["corner"] == "typ_3p30V_25C"
    assert parsed["ngspice"].startswith("ngspice-")
    assert parsed["tphl"] > 0 and parsed["tplh"] > 0
