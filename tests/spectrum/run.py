import math
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
TOOL = ROOT / "benches" / "lib" / "spectrum.py"
sys.path[:0] = [str(ROOT / "benches" / "lib"), str(ROOT / "tests" / "cases")]

import loop_codes     # noqa: E402
import spectrum       # noqa: E402

passed = 0
failed = 0


def verdict(name, good, detail=""):
    global passed, failed
    if good:
        passed += 1
        print(f"ok {name}{': ' + detail if detail else ''}")
    else:
        failed += 1
        print(f"FAIL {name}{': ' + detail if detail else ''}")


def tones(count, rate_hz, parts, offset=0.0):
    time = np.arange(count) / rate_hz
    return offset + sum(amplitude * np.cos(2 * np.pi * frequency * time + 0.3 * index)
                        for index, (frequency, amplitude) in enumerate(parts))


def run_tool(*arguments):
    result = subprocess.run([sys.executable, str(TOOL), *map(str, arguments)],
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures.setdefault(name, []).append(float(value))
    return result, figures


# KNOWN ANSWER, TONES
# In-band noise is two tones of known amplitude, so the SNR is exact. The
# 24 kHz harmonic is 40 dB below the message and would dominate if it were
# counted, and the tones at 36 and 31 kHz lie above the band.
def known_tones():
    rate = 10e6
    parts = [(12e3, 1.0), (5.1e3, 1.0e-4), (19.37e3, 0.7e-4), (24e3, 1.0e-2), (36e3, 3.0e-3), (31e3, 1.0e-2)]
    record = tones(1 << 17, rate, parts, offset=1.4)
    expected = 10 * math.log10(1.0 / (1.0e-8 + 0.49e-8))
    measured = spectrum.snr_db(record, rate)
    verdict("tones known answer", abs(measured - expected) < 0.05, f"{measured:.3f} dB, expected {expected:.3f} dB")


# KNOWN ANSWER, WHITE NOISE
# White noise of variance s^2 puts s^2 sum(w^2) in every bin, and the message
# of amplitude A puts (A^2 / 4) N sum(w^2) in its lobe, so the SNR is
# (A^2 / 2) / (s^2 * 2 K / N) with K noise bins.
def known_noise():
    rate = 10e6
    count = 1 << 17
    amplitude = 1.0
    sigma = 2.0e-3
    random = np.random.default_rng(11)
    record = tones(count, rate, [(12e3, amplitude)]) + sigma * random.standard_normal(count)

    spacing = rate / count
    half = 8
    bins = math.floor(25e3 / spacing) - half - 2 * (2 * half + 1)
    expected = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * bins / count))
    measured = spectrum.snr_db(record, rate)
    verdict("white noise known answer", abs(measured - expected) < 1.0, f"{measured:.2f} dB, expected {expected:.2f} dB")


def code_rate():
    rate = spectrum.code_rate_hz(np.array([1, 2, 1, 2, 1]))
    verdict("code rate from mean code", abs(rate - 10e6) < 1.0, f"{rate:.1f} Hz")


# COMMAND LINE, DECIMATED
# Three records whose SNR differ by known amounts, given in both orders. The
# rounding to integers lies 30 dB below the smallest noise tone.
def decimated_files(folder):
    rate = 100e3
    count = 1500 + spectrum.DECIMATED_SKIP
    noise_amplitudes = {"a": 40.0, "b": 10.0, "c": 20.0}
    expected = {}
    paths = {}
    for name, noise in noise_amplitudes.items():
        record = tones(count, rate, [(12e3, 2.0e6), (7.3e3, noise), (24e3, 6.0e3)], offset=2.0e5)
        record[:spectrum.DECIMATED_SKIP] = 9.0e6          # start-up garbage to be dropped
        path = folder / f"decimated_{name}.txt"
        path.write_text("".join(f"{int(round(value))}\n" for value in record))
        paths[name] = path
        expected[name] = 10 * math.log10(4.0e12 / noise ** 2)

    worst = min(expected.values())
    median = sorted(expected.values())[1]
    for order in (["a", "b", "c"], ["c", "b", "a"]):
        result, figures = run_tool("decimated", *(paths[name] for name in order))
        label = "".join(order)
        good = result.returncode == 0 and len(figures.get("phase_snr_decimated_db", [])) == 3
        verdict(f"decimated {label} runs", good, result.stderr.strip())
        if not good:
            continue
        each = figures["phase_snr_decimated_db"]
        verdict(f"decimated {label} per file",
                all(abs(value - expected[name]) < 0.1 for value, name in zip(each, order)),
                " ".join(f"{value:.2f}" for value in each))
        verdict(f"decimated {label} worst", abs(figures["snr_decimated_db"][0] - worst) < 0.1,
                f"{figures['snr_decimated_db'][0]:.2f} dB, expected {worst:.2f} dB")
        verdict(f"decimated {label} median", abs(figures["snr_decimated_median_db"][0] - median) < 0.1,
                f"{figures['snr_decimated_median_db'][0]:.2f} dB, expected {median:.2f} dB")


# COMMAND LINE, CODES
def code_files(folder):
    paths = []
    values = []
    for phase in (0.0, 0.375, 0.75):
        codes = loop_codes.codes(1 << 15, phase=phase)
        path = folder / f"codes_{phase}.txt"
        path.write_text("".join(f"{code}\n" for code in codes))
        paths.append(path)
        values.append(spectrum.snr_db(codes, spectrum.code_rate_hz(codes)))
    if len(set(round(value, 2) for value in values)) < 3:
        verdict("code streams differ", False, "three phases gave equal SNR")
        return
    for label, order in (("forward", [0, 1, 2]), ("reverse", [2, 1, 0])):
        result, figures = run_tool("codes", *(paths[index] for index in order))
        good = result.returncode == 0 and len(figures.get("phase_snr_db", [])) == 3
        verdict(f"codes {label} runs", good, result.stderr.strip())
        if not good:
            continue
        verdict(f"codes {label} worst", abs(figures["snr_db"][0] - min(values)) < 0.01,
                f"{figures['snr_db'][0]:.2f} dB of {', '.join(f'{value:.2f}' for value in values)}")
        verdict(f"codes {label} median", abs(figures["snr_median_db"][0] - float(np.median(values))) < 0.01,
                f"{figures['snr_median_db'][0]:.2f} dB")


# BAD INPUT
def bad_inputs(folder):
    good_codes = folder / "codes_0.0.txt"
    cases = {
        "missing": folder / "no_such_file.txt",
        "empty": folder / "empty.txt",
        "garbled": folder / "garbled.txt",
        "out_of_range": folder / "out_of_range.txt",
        "too_short": folder / "too_short.txt",
    }
    cases["empty"].write_text("")
    cases["garbled"].write_text("1\n2\n1.5x\n1\n")
    cases["out_of_range"].write_text("1\n2\n4\n" * 20000)
    cases["too_short"].write_text("1\n2\n" * 50)
    for kind in ("codes", "decimated"):
        for name, path in cases.items():
            if kind == "decimated" and name == "out_of_range":
                continue
            result, figures = run_tool(kind, good_codes, path)
            verdict(f"{kind} {name} fails", result.returncode != 0 and not figures and result.stderr.strip() != "",
                    f"exit {result.returncode}, {result.stderr.strip()}")


def main():
    known_tones()
    known_noise()
    code_rate()
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        decimated_files(folder)
        code_files(folder)
        bad_inputs(folder)
    print(f"spectrum: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
