# Model bench measurement tests

import math
import os
import sys
import tempfile

import numpy

from results import record, summary

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import bench  # noqa: E402


def raises(function, *arguments):
    try:
        function(*arguments)
    except bench.BenchError as error:
        return str(error)
    return None


def check_fundamental():
    print("model: tone amplitude and phase from a sampled 7 GHz sine", flush=True)
    time_axis = numpy.arange(0, 3e-9, 2e-12)
    signal = 0.3 * numpy.cos(2 * numpy.pi * 7e9 * time_axis + math.radians(40)) + 0.05
    value = bench.fundamental(time_axis, signal, 1e-9, 2e-9)
    record("fundamental_amplitude", abs(abs(value) - 0.3) < 1e-4, f"{abs(value):.5f} (want 0.3)")
    record("fundamental_phase", abs(math.degrees(numpy.angle(value)) - 40) < 0.05,
           f"{math.degrees(numpy.angle(value)):.3f} deg (want 40)")


def check_cubic():
    print("model: cubic term from synthetic stepped gains", flush=True)
    amplitudes = numpy.sqrt(8 * 50 * 1e-3 * 10 ** (numpy.array(bench.CUBIC_DBM) / 10))
    for label, ip3, angle in (("compressive", 0.25, 0.0), ("rotated", 0.4, -60.0), ("expansive", 0.3, 180.0)):
        cubic = -numpy.exp(1j * math.radians(angle)) / ip3 ** 2
        quartic = 0.3 * abs(cubic) ** 2
        gains = 5.0 * numpy.exp(0.7j) * (1 + cubic * amplitudes ** 2 + quartic * amplitudes ** 4)
        got_ip3, got_angle = bench.cubic_term(amplitudes, gains)
        wrapped = (got_angle - angle + 180) % 360 - 180
        record(f"cubic_{label}", abs(got_ip3 / ip3 - 1) < 1e-3 and abs(wrapped) < 0.1,
               f"ip3 {got_ip3:.4f} V at {got_angle:.2f} deg (want {ip3} V at {angle} deg)")
    message = raises(bench.cubic_term, amplitudes, numpy.full(len(amplitudes), 2.0 + 0j))
    record("cubic_rejects_linear", message is not None, message or "accepted a sweep with no cubic term")


def check_law():
    print("model: detector law recovered from four steps", flush=True)
    amplitudes = numpy.array(bench.DETECTOR_VOLTS)
    for slope, swing, knee in ((4.0, 0.52, 2.75), (1.8, 0.51, 10.0)):
        shifts = bench.saturating_law(amplitudes ** 2, slope, swing, knee)
        got = bench.fit_law(amplitudes, shifts)
        ok = abs(got[0] / slope - 1) < 0.01 and abs(got[1] / swing - 1) < 0.01 and got[3] < 0.01
        record(f"law_knee_{knee:g}", ok, f"slope {got[0]:.3f}, swing {got[1]:.3f}, knee {got[2]:.2f}, "
                                         f"fit error {got[3]:.4f} (want {slope}, {swing}, {knee})")


def check_iip3():
    print("model: IIP3 from two-tone levels, worse side in both orders", flush=True)
    row = numpy.array([7e9, -30.0, 5e6, 1.0, 1.0, 1e-2, 1e-2])
    record("iip3_known", abs(bench.iip3_dbm(row) - (-10.0)) < 1e-9, f"{bench.iip3_dbm(row):.3f} dBm (want -10)")
    for label, low, high in (("low_worse", 2e-2, 1e-2), ("high_worse", 1e-2, 2e-2)):
        row = numpy.array([7e9, -30.0, 5e6, 1.0, 1.0, low, high])
        want = -30.0 + 10 * math.log10(1 / 2e-2)
        record(f"iip3_{label}", abs(bench.iip3_dbm(row) - want) < 1e-9, f"{bench.iip3_dbm(row):.3f} dBm (want {want:.3f})")


def check_settle():
    print("model: settling time of a first-order step", flush=True)
    time_axis = numpy.arange(0, 500e-9, 0.2e-9)
    tau = 30e-9
    signal = numpy.where(time_axis < 10e-9, 0.0, 1 - numpy.exp(-(time_axis - 10e-9) / tau))
    got = bench.settle_time(time_axis, signal, 10e-9, 490e-9)
    record("settle_first_order", abs(got - tau * math.log(10)) < 0.5e-9, f"{got * 1e9:.2f} ns (want {tau * math.log(10) * 1e9:.2f})")
    slow = numpy.where(time_axis < 10e-9, 0.0, (time_axis - 10e-9) / 480e-9)
    message = raises(bench.settle_time, time_axis, slow, 10e-9, 490e-9)
    record("settle_rejects_ramp", message is not None, message or "accepted a signal that never settles")
    message = raises(bench.settle_time, time_axis, numpy.zeros(len(time_axis)), 10e-9, 490e-9)
    record("settle_rejects_flat", message is not None, message or "accepted a signal with no step")


def write_band(path, header, rows):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(" ".join(row) + "\n")


def check_band_files(work):
    print("model: missing and garbled block-run files", flush=True)
    header = "frequency cg cg"
    good = [[f"{hertz:.6e}", "1.0", "0.5"] for hertz in bench.BAND_HZ]
    cases = {
        "short": good[:-1],
        "nan": good[:4] + [[good[4][0], "nan", "0.5"]] + good[5:],
        "garbled": good[:2] + [["6.5e9", "word"]] + good[3:],
        "wrong_band": [[f"{hertz / 10:.6e}", "1.0", "0.5"] for hertz in bench.BAND_HZ],
    }
    path = os.path.join(work, "good.txt")
    write_band(path, header, good)
    value = bench.read_band(path, ["cg"])["cg"]
    record("band_reads_complex", numpy.allclose(value, 1.0 + 0.5j), f"{value[0]} (want 1+0.5j)")
    for label, rows in cases.items():
        path = os.path.join(work, f"{label}.txt")
        write_band(path, header, rows)
        message = raises(bench.read_band, path, ["cg"])
        record(f"band_rejects_{label}", message is not None, message or "accepted")
    message = raises(bench.read_band, os.path.join(work, "good.txt"), ["cs"])
    record("band_rejects_missing_column", message is not None, message or "accepted")
    empty = os.path.join(work, "empty.txt")
    open(empty, "w").close()
    message = raises(bench.read_band, empty, ["cg"])
    record("band_rejects_empty", message is not None, message or "accepted")


def flat_parameters(path, cs_db, cs_deg, extra):
    with open(path, "w") as handle:
        handle.write("# flat test network\n")
        for mhz in bench.BAND_MHZ:
            handle.write(f"input_cg_db_{mhz} 10\ninput_cg_deg_{mhz} 0\ngain_cg_db_{mhz} 0\ngain_cg_deg_{mhz} 0\n")
            handle.write(f"input_cs_db_{mhz} {cs_db}\ninput_cs_deg_{mhz} {cs_deg}\ngain_cs_db_{mhz} 0\ngain_cs_deg_{mhz} 0\n")
            handle.write(f"buffer_db_{mhz} 0\nbuffer_deg_{mhz} 0\nnf_db_{mhz} 3\n")
        handle.write("isolation_db 200\nfront_ip3_v 0.2\nfront_ip3_deg 0\nbuffer_ip3_v 1000\nbuffer_ip3_deg 0\n")
        handle.write("det_rest_v 0\ndet_slope_v_per_v2 1\ndet_swing_v 1000\ndet_knee 2\n")
        handle.write(extra)


def check_model(work):
    print("model: known answers of the SystemVerilog model", flush=True)
    settings = {"SIGNOFF_DIR": work}

    # One path of 10 dB, so the transducer gain is 10 dB + 10 log10(2), less the cubic term
    path = os.path.join(work, "flat.params")
    flat_parameters(path, -200, 0, "")
    results = bench.run_model(settings, path, "check")
    tones = results["tone"]
    gain = bench.transducer_db(tones[bench.CENTRE, 3] + 1j * tones[bench.CENTRE, 4], tones[bench.CENTRE, 2])
    emf = tones[bench.CENTRE, 2]
    want = 10 + 10 * math.log10(2) + 20 * math.log10(1 - (emf / 0.2) ** 2)
    record("model_gain", abs(gain - want) < 0.01, f"{gain:.3f} dB (want {want:.3f})")
    iip3 = bench.iip3_dbm(results["twotone"][0])
    want_iip3 = 10 * math.log10(0.2 ** 2 / (8 * 50) / 1e-3)
    record("model_iip3", abs(iip3 - want_iip3) < 0.2, f"{iip3:.2f} dBm (want {want_iip3:.2f})")
    quiet = results["noise"][0]
    density = quiet[1] / 2 / 10 ** (10 / 10) / quiet[2]
    nf = 10 * math.log10(1 + density / (4 * bench.BOLTZMANN * 290 * 50))
    record("model_noise_figure", abs(nf - 3) < 0.1, f"{nf:.3f} dB (want 3)")

    # The CS path at 10 dB adds in phase and cancels in antiphase
    for label, angle, want in (("paths_add", 0, 10 + 20 * math.log10(2) + 10 * math.log10(2) + 20 * math.log10(1 - (emf / 0.2) ** 2)), ("paths_cancel", 180, None)):
        flat_parameters(path, 10, angle, "")
        tones = bench.run_model(settings, path, "check")["tone"]
        gain = bench.transducer_db(tones[bench.CENTRE, 3] + 1j * tones[bench.CENTRE, 4], tones[bench.CENTRE, 2])
        if want is None:
            record(f"model_{label}", gain < -20, f"{gain:.2f} dB (want below -20 dB)")
        else:
            record(f"model_{label}", abs(gain - want) < 0.02, f"{gain:.3f} dB (want {want:.3f})")

    # Square-law detector: shift A^2 with A the peak of 10 dB times the compressed EMF
    flat_parameters(path, -200, 0, "")
    levels = bench.run_model(settings, path, "detector")["detector"]
    row = levels[numpy.argmin(numpy.abs(levels[:, 1] + 25))]
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (-2.5))
    want = (10 ** 0.5 * emf * (1 - (emf / 0.2) ** 2)) ** 2
    record("model_detector", abs((row[2] - row[3]) / want - 1) < 0.01, f"{1000 * (row[2] - row[3]):.3f} mV (want {1000 * want:.3f})")

    # Bad parameter files
    for label, extra in (("unknown_name", "gain_db 3\n"), ("garbled_line", "det_knee two\n")):
        flat_parameters(path, -200, 0, extra)
        message = raises(bench.run_model, settings, path, "check")
        record(f"model_rejects_{label}", message is not None, message or "accepted")
    message = raises(bench.run_model, settings, os.path.join(work, "missing.params"), "check")
    record("model_rejects_missing_file", message is not None, message or "accepted")


def main():
    with tempfile.TemporaryDirectory(prefix="model_") as work:
        check_fundamental()
        check_cubic()
        check_law()
        check_iip3()
        check_settle()
        check_band_files(work)
        check_model(work)
    return summary()


if __name__ == "__main__":
    sys.exit(main())
