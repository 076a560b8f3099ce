# Input stage match and cancelling ratio

import os
import sys

import numpy
import skrf

BAND_HZ = numpy.linspace(6e9, 8e9, 17)
CENTRE = 8
DRIVE_FILE = "input_drive.txt"
TEST_FILE = "test_current.txt"


class InputError(Exception):
    pass


def read_responses(path, names):
    if not os.path.isfile(path):
        raise InputError(f"{path} is missing")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise InputError(f"{path} is empty")

    # Check the header, which names each complex vector twice
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    header = lines[0].split()
    if header != expected:
        raise InputError(f"{path}: header '{' '.join(header)}', expected '{' '.join(expected)}'")

    # Read the rows as numbers
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise InputError(f"{path} line {number}: {len(fields)} fields, expected {len(expected)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise InputError(f"{path} line {number}: '{line.strip()}' is not a row of numbers")
    table = numpy.array(rows)
    if len(rows) != len(BAND_HZ):
        raise InputError(f"{path}: {len(rows)} points, expected {len(BAND_HZ)}")
    if not numpy.all(numpy.isfinite(table)):
        raise InputError(f"{path}: a value is not finite")
    if not numpy.allclose(table[:, 0], BAND_HZ, rtol=1e-9, atol=0):
        raise InputError(f"{path}: frequencies are not 6 to 8 GHz in 17 points")

    return {name: table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
            for index, name in enumerate(names)}


def measure(folder):
    drive = read_responses(os.path.join(folder, DRIVE_FILE), ["v(inp)", "v(inn)", "current"])
    test = read_responses(os.path.join(folder, TEST_FILE), ["v(cgp)", "v(cgn)", "v(csp)", "v(csn)"])

    # Take the input impedance per side and S11 against 50 Ohm differential
    zin = (drive["v(inp)"] - drive["v(inn)"]) / (2 * drive["current"])
    frequency = skrf.Frequency.from_f(BAND_HZ, unit="Hz")
    match = skrf.Network.from_z((2 * zin).reshape(-1, 1, 1), frequency=frequency, z0=50)
    s11_db = match.s_db[:, 0, 0]

    # Take the cancelling ratio of the M1 test current at the differential sum
    common_gate = test["v(cgp)"] - test["v(cgn)"]
    common_source = test["v(csn)"] - test["v(csp)"]
    ratio = -common_source / common_gate

    figures = {
        "zin_re_min_ohm": numpy.min(zin.real),
        "zin_re_max_ohm": numpy.max(zin.real),
        "zin_im_max_ohm": numpy.max(numpy.abs(zin.imag)),
        "k_mag_min": numpy.min(numpy.abs(ratio)),
        "k_mag_max": numpy.max(numpy.abs(ratio)),
        "k_phase_max_deg": numpy.max(numpy.abs(numpy.angle(ratio, deg=True))),
        "residual_max": numpy.max(numpy.abs(1 - ratio)),
        "zin_re_7g_ohm": zin.real[CENTRE],
        "zin_im_7g_ohm": zin.imag[CENTRE],
        "k_mag_7g": numpy.abs(ratio[CENTRE]),
        "s11_7g_db": s11_db[CENTRE],
    }
    for name, value in figures.items():
        if not numpy.isfinite(value):
            raise InputError(f"{name} is not finite")
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("operating_point: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = measure(folder)
    except InputError as error:
        print(f"operating_point: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
