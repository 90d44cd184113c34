# ----------------------------------------------------------------------------
# swap_energy_edges.py
# Deliberate test bug: hv_inv_1's rise and fall energy swapped
# ----------------------------------------------------------------------------
# It must never run on the project's own build. signoff runs it in a copy,
# from the project root, where test_edge_energy_against_second_transient of
# tests/test_hand_checks.py then fails.

import json
from pathlib import Path

RESULTS = Path("build/characterise/typ_3p30V_25C.json")

results = json.loads(RESULTS.read_text())
arcs = [arc for arc in results["cells"]["hv_inv_1"]["arcs"] if arc["pin"] == "A"]
if len(arcs) != 1:
    raise SystemExit(f"{RESULTS}: hv_inv_1 has {len(arcs)} arcs from A, not one")
arc = arcs[0]
arc["rise_power"], arc["fall_power"] = arc["fall_power"], arc["rise_power"]
RESULTS.write_text(json.dumps(results, indent=1))
