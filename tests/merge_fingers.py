# Finger merge tests

import os
import subprocess
import sys
import tempfile

from results import record, summary

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MERGE = [sys.executable, os.path.join(ROOT, "tools", "merge_fingers.py")]
EXTRACTED = os.path.join(ROOT, "tests", "cases", "fingers_extracted.spice")
SCHEMATIC = os.path.join(ROOT, "tests", "cases", "fingers_schematic.sp")


def merge(source, *extra):
    output = os.path.join(folder, "merged.spice")
    if os.path.exists(output):
        os.remove(output)
    result = subprocess.run(MERGE + [source, output, *extra], capture_output=True, text=True)
    text = open(output).read() if os.path.exists(output) else ""
    return result.returncode, text


def device(text, name):
    for line in text.splitlines():
        if line.split()[:1] == [name]:
            return line.split()
    return []


def value(fields, key):
    for field in fields:
        if field.startswith(key + "="):
            return field.split("=", 1)[1]
    return None


folder = tempfile.mkdtemp()

# Join three fingers of M1, one of them flipped, and two of M2
print("tests: merge a pair of 3 and 2 fingers with flipped diffusions", flush=True)
code, text = merge(EXTRACTED, SCHEMATIC)
m1 = device(text, "XM1")
m2 = device(text, "XM2")
record("exit code", code == 0, f"exit {code}")
record("M1 named and wired", m1[1:6] == ["outp", "inp", "tail", "vss", "sg13_lv_nmos"], " ".join(m1[:6]))
record("M1 count", value(m1, "m") == "3" and value(m1, "w") == "2u", f"m={value(m1, 'm')} w={value(m1, 'w')}")
# X1 is flipped, so its as (0.4p) is a drain area: (0.4 + 0.4 + 0.4) / 3 on the drain
# and (0.6 + 0.4 + 0.4) / 3 on the source
record("M1 drain area", value(m1, "ad") == "0.4p", f"ad={value(m1, 'ad')}")
record("M1 source area", value(m1, "as") == "0.466667p", f"as={value(m1, 'as')}")
record("M1 source perimeter", value(m1, "ps") == "3.13333u", f"ps={value(m1, 'ps')}")
record("M2 count", value(m2, "m") == "2", f"m={value(m2, 'm')}")
# X4 is flipped, so its as (0.6p) lands on the drain outn
record("M2 flipped finger", m2[1:4] == ["outn", "inn", "tail"] and value(m2, "ad") == "0.5p",
       f"{' '.join(m2[1:4])} ad={value(m2, 'ad')}")
record("dummy kept", any(line.split()[1:5] == ["vss"] * 4 for line in text.splitlines() if len(line.split()) > 5),
       "a device with every terminal on vss")
record("capacitor named", "XC1 outp outn cap_cmim l=10u w=10u" in text, "X6 takes the schematic's name XC1")
record("parasitic kept", "Cw0 outp vss 1.5e-15" in text, "Cw0 line unchanged")

# Keep Magic's names without a schematic
code, text = merge(EXTRACTED)
record("names without schematic", code == 0 and device(text, "X0")[:2] == ["X0", "outp"]
       and "X6 outp outn cap_cmim l=10u w=10u" in text, "first finger's name, capacitor unchanged")

# Refuse bad inputs
print("tests: missing and garbled netlists must fail", flush=True)
code, _ = merge(os.path.join(folder, "missing.spice"))
record("missing netlist", code != 0, f"exit {code}")
garbled = os.path.join(folder, "garbled.spice")
with open(garbled, "w") as handle:
    handle.write(".subckt pair a b\nX0 a b a b sg13_lv_nmos w=2u l=0.13u ad=0.4p pd=2.4u as=0.4p\n.ends pair\n")
code, _ = merge(garbled)
record("finger without ps", code != 0, f"exit {code}")
with open(garbled, "w") as handle:
    handle.write(".subckt pair a b\nX0 a b a b sg13_lv_nmos w=2u l=0.13u ad=0.4x pd=2.4u as=0.4p ps=2.4u\n.ends pair\n")
code, _ = merge(garbled)
record("unreadable area", code != 0, f"exit {code}")
with open(garbled, "w") as handle:
    handle.write("X0 a b a b sg13_lv_nmos w=2u l=0.13u ad=0.4p pd=2.4u as=0.4p ps=2.4u\n")
code, _ = merge(garbled)
record("no subcircuit", code != 0, f"exit {code}")

sys.exit(summary())
