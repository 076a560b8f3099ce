# Input stage match and cancelling ratio

import os
import sys

import numpy
import skrf

BAND_HZ = numpy.linspace(6e9, 8e9, 17)
CENTRE = 8
DRIVE_FILE = "input_drive.txt"
TEST_FILE = "test_current.txt"
CG_FILE = "cg_injection.txt"
CS_FILE = "cs_injection.txt"
NODES = ["v(cgp)", "v(cgn)", "v(csp)", "v(csn)", "v(outp2)", "v(outn2)"]
SINGULAR = 1e-6
MODEL_TOLERANCE = 1e-3


class InputError(Exception):
    pass


class ModelError(Exception):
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


def differences(run):
    return (run["v(cgp)"] - run["v(cgn)"], run["v(csn)"] - run["v(csp)"],
            run["v(outp2)"] - run["v(outn2)"])


def path_weights(cg_run, cs_run):
    cg_first, cs_first, out_first = differences(cg_run)
    cg_second, cs_second, out_second = differences(cs_run)

    # Refuse a pair of injections that does not span both paths
    determinant = cg_first * cs_second - cs_first * cg_second
    scale = numpy.abs(cg_first * cs_second) + numpy.abs(cs_first * cg_second)
    singular = ~(numpy.abs(determinant) > SINGULAR * scale)
    if numpy.any(singular):
        worst = BAND_HZ[numpy.argmax(singular)] / 1e9
        raise ModelError(f"the CG and CS injections do not separate the two paths at {worst:.3f} GHz "
                         f"(2 by 2 system singular)")

    # Solve out = Tg cg + Ts cs at each frequency
    cg_weight = (out_first * cs_second - out_second * cs_first) / determinant
    cs_weight = (cg_first * out_second - cg_second * out_first) / determinant
    return cg_weight, cs_weight


def measure(folder):
    drive = read_responses(os.path.join(folder, DRIVE_FILE), ["v(inp)", "v(inn)", "current"])
    test = read_responses(os.path.join(folder, TEST_FILE), NODES)
    cg_run = read_responses(os.path.join(folder, CG_FILE), NODES)
    cs_run = read_responses(os.path.join(folder, CS_FILE), NODES)

    # Take the input impedance per side and S11 against 50 Ohm differential
    zin = (drive["v(inp)"] - drive["v(inn)"]) / (2 * drive["current"])
    frequency = skrf.Frequency.from_f(BAND_HZ, unit="Hz")
    match = skrf.Network.from_z((2 * zin).reshape(-1, 1, 1), frequency=frequency, z0=50)
    s11_db = match.s_db[:, 0, 0]

    # Weigh the M1 test current at the drains by the gain stage
    cg_weight, cs_weight = path_weights(cg_run, cs_run)
    common_gate, common_source, output = differences(test)
    cg_term = cg_weight * common_gate
    cs_term = cs_weight * common_source

    # Check that the two paths account for the M1 output
    with numpy.errstate(divide="ignore", invalid="ignore"):
        error = numpy.abs(output - (cg_term + cs_term)) / (numpy.abs(cg_term) + numpy.abs(cs_term))
    if not numpy.all(error <= MODEL_TOLERANCE):
        worst = int(numpy.argmax(numpy.where(numpy.isfinite(error), error, numpy.inf)))
        raise ModelError(f"the M1 test current reaches outp2 - outn2 other than through cgp - cgn and csn - csp "
                         f"(error {error[worst]:.3g} of the path terms at {BAND_HZ[worst] / 1e9:.3f} GHz, "
                         f"allowed {MODEL_TOLERANCE:g})")

    # Take the cancelling ratio where the two paths combine
    with numpy.errstate(divide="ignore", invalid="ignore"):
        ratio = -cs_term / cg_term
        node_ratio = -common_source / common_gate
        weight = cs_weight / cg_weight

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
        "weight_7g": numpy.abs(weight[CENTRE]),
        "k_nodes_7g": numpy.abs(node_ratio[CENTRE]),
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
    except (InputError, ModelError) as error:
        print(f"operating_point: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
