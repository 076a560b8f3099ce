# gm table parser tests

import os
import sys

from results import record, summary

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from gm_table import read_corner, table  # noqa: E402

LINE = ("gm typical: gm_m1_ms=20.858, gm_m3_ms=55.678, gm_m5_ms=9.5699, gm_m7_ms=11.484, gm_m9_ms=25.714, "
        "id_m1_ma=1.7046, id_m3_ma=4.6091, id_m5_ma=0.93329, id_m7_ma=1.1199, id_m9_ma=2.6234, "
        "gm_id_m1=12.236, gm_id_m3=12.08, gm_id_m5=10.254, gm_id_m7=10.254, gm_id_m9=9.8018\n"
        "Not a sign-off. Schematic of lna_buffer; runs in build/signoff/crossings.sim.gm/spec\n")

# Read a canned first line
print("tests: read a canned line of the gm bench", flush=True)
devices = read_corner(LINE, "typical")
record("line read", devices is not None, "all fifteen figures found")
if devices is not None:
    record("M1", devices["m1"] == (20.858, 1.7046, 12.236), f"m1 = {devices['m1']}")
    record("M9", devices["m9"] == (25.714, 2.6234, 9.8018), f"m9 = {devices['m9']}")

# Refuse lines that carry no usable figure
print("tests: garbled and incomplete lines must fail", flush=True)
record("garbled value", read_corner(LINE.replace("gm_m3_ms=55.678", "gm_m3_ms=5x.678"), "typical") is None,
       "gm_m3_ms=5x.678")
record("missing figure", read_corner(LINE.replace("gm_m7_ms=11.484, ", ""), "typical") is None,
       "gm_m7_ms left out")
record("other corner", read_corner(LINE, "slow_cold") is None, "line of typical read as slow_cold")
record("error line", read_corner("gm slow_cold_bcs: ngspice: Error: Transient op failed\n", "slow_cold_bcs") is None,
       "ngspice error")
record("no output", read_corner("", "typical") is None, "empty output")
record("range", read_corner(LINE.replace("gm_m1_ms=20.858", "gm_m1_ms=20.1..20.9"), "typical") is None,
       "gm_m1_ms printed twice")

# Show a failed corner in the table and scale to typical
print("tests: table rows", flush=True)
if devices is None:
    devices = {name: (1.0, 1.0, 1.0) for name in ("m1", "m3", "m5", "m7", "m9")}
text = table({"typical": devices, "slow_cold_bcs": None,
              "fast_cold": {name: (2 * gm, current, ratio) for name, (gm, current, ratio) in devices.items()}})
rows = text.splitlines()
record("failed row", any(row.startswith("slow_cold_bcs") and "FAILED" in row for row in rows),
       "slow_cold_bcs shows FAILED")
record("ratio", any(row.startswith("fast_cold") and "41.72 (2.000)" in row for row in rows[:5]),
       "twice the typical M1 gm shows 2.000")

sys.exit(summary())
