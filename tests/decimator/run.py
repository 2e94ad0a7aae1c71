import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches" / "lib"), str(ROOT / "tests" / "cases")]

import decimator      # noqa: E402
import loop_codes     # noqa: E402
import spectrum       # noqa: E402

BUILD = ROOT / "build" / "decimator"
IMAGE = BUILD / "groft_decimator_tb.vvp"
SOURCES = [ROOT / "rtl" / "groft_decimator.sv", ROOT / "tests" / "decimator" / "groft_decimator_tb.sv"]

# filter figures that the taps must keep
MAX_RIPPLE_DB = 0.11
MIN_STOP_DB = 72.0
MIN_STOP_FAR_DB = 93.0

# decimated SNR may lie this far below the code stream's
SNR_LOSS_DB = 1.0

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


# STREAMS
def random_stream(count, seed):
    # levels held for 64 codes, from all 0 to all 3, with some dither
    random = np.random.default_rng(seed)
    levels = np.repeat(random.uniform(-0.5, 3.5, count // 64 + 1), 64)[:count]
    return np.clip(np.round(levels + random.normal(0.0, 0.6, count)), 0, 3).astype(np.int64)


def streams():
    return {
        "loop_10mhz_short": loop_codes.codes(1 << 14, phase=0.0),
        "loop_9mhz": loop_codes.codes(4096, phase=0.5, carrier_hz=9e6),
        "random_levels": random_stream(4096, seed=7),
        "loop_10mhz_long": loop_codes.codes(1 << 17, phase=0.375, noise=0.01, seed=3),
    }


# SIMULATION
def simulate(name, codes):
    codes_path = BUILD / f"{name}.codes"
    samples_path = BUILD / f"{name}.samples"
    codes_path.write_text("".join(f"{code}\n" for code in codes))
    samples_path.unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", str(IMAGE), f"+codes={codes_path}", f"+samples={samples_path}"],
                            capture_output=True, text=True, timeout=300)
    report = {}
    for line in result.stdout.splitlines():
        parts = line.split(" = ")
        if len(parts) == 2 and parts[1].strip().isdigit():
            report[parts[0].strip()] = int(parts[1])
    if result.returncode != 0 or any(line.startswith("error:") for line in result.stdout.splitlines()):
        raise RuntimeError(f"vvp failed: {result.stdout[-400:]}{result.stderr[-400:]}")
    for key in ("codes", "samples", "unknown", "overrun", "reset_errors"):
        if key not in report:
            raise RuntimeError(f"vvp printed no {key}")
    return report, spectrum.read_integers(samples_path)


def check_stream(name, codes):
    try:
        report, samples = simulate(name, codes)
    except (RuntimeError, spectrum.SpectrumError, subprocess.TimeoutExpired) as error:
        verdict(f"{name} simulation", False, str(error))
        return None
    verdict(f"{name} codes played", report["codes"] == len(codes), f"{report['codes']} of {len(codes)}")
    verdict(f"{name} reset", report["reset_errors"] == 0 and report["unknown"] == 0,
            f"{report['reset_errors']} reset errors, {report['unknown']} clocks with unknown outputs")
    verdict(f"{name} no overrun", report["overrun"] == 0, f"{report['overrun']} overruns")

    expected = decimator.decimate(codes)
    same_count = len(samples) == len(expected) and len(samples) > 0
    mismatches = int(np.count_nonzero(samples != expected)) if same_count else -1
    verdict(f"{name} bit exact", same_count and mismatches == 0,
            f"{len(samples)} samples from the logic, {len(expected)} from the model, {mismatches} differ")
    return samples


# SCALE AND SIGN
# A constant code c is a constant input of 84 MHz / (7 + c), and the output is
# 5600 x 64 per MHz above 10 MHz, to within the filter's gain at DC.
def check_scale():
    for code in range(4):
        frequency_mhz = 84.0 / (7 + code)
        expected = 5600 * 64 * (frequency_mhz - 10.0)
        settled = decimator.decimate(np.full(2000, code))[-1]
        verdict(f"constant code {code}", abs(settled - expected) <= 0.005 * abs(expected),
                f"{settled} against {expected:.0f}")


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    check_scale()

    # TAPS
    generated = decimator.taps_text(decimator.taps())
    committed = decimator.TAPS_FILE.read_text() if decimator.TAPS_FILE.exists() else ""
    verdict("taps file matches its generator", generated == committed,
            "" if generated == committed else f"rerun {decimator.TAPS_COMMAND}")
    figures = decimator.figures(decimator.taps())
    verdict("passband ripple", figures["ripple_db"] <= MAX_RIPPLE_DB, f"{figures['ripple_db']:.4f} dB to 25 kHz")
    verdict("stopband from 75 kHz", figures["stop_db"] >= MIN_STOP_DB, f"{figures['stop_db']:.2f} dB")
    verdict("stopband from 275 kHz", figures["stop_far_db"] >= MIN_STOP_FAR_DB, f"{figures['stop_far_db']:.2f} dB")

    # BUILD
    IMAGE.unlink(missing_ok=True)
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(ROOT / "rtl"),
                            "-o", str(IMAGE)] + [str(source) for source in SOURCES],
                           capture_output=True, text=True)
    if build.stdout or build.stderr:
        print(build.stdout + build.stderr, end="")
    verdict("logic compiles", build.returncode == 0 and IMAGE.exists())

    # BIT-EXACT RUNS
    outputs = {}
    if IMAGE.exists():
        for name, codes in streams().items():
            outputs[name] = (codes, check_stream(name, codes))
    else:
        verdict("streams simulated", False, "no image")

    # SNR
    codes, samples = outputs.get("loop_10mhz_long", (None, None))
    if samples is None:
        verdict("decimated SNR", False, "no output from the long run")
    else:
        try:
            code_snr = spectrum.snr_db(codes, spectrum.code_rate_hz(codes))
            output_snr = spectrum.snr_db(samples[spectrum.DECIMATED_SKIP:], spectrum.OUTPUT_HZ)
        except spectrum.SpectrumError as error:
            verdict("decimated SNR", False, str(error))
        else:
            print(f"snr_codes_db = {code_snr:.2f}")
            print(f"snr_decimated_db = {output_snr:.2f}")
            verdict("code stream SNR plausible", 76.0 <= code_snr <= 95.0, f"{code_snr:.2f} dB")
            verdict("decimated SNR follows the code stream", output_snr >= code_snr - SNR_LOSS_DB,
                    f"{output_snr:.2f} dB against {code_snr:.2f} dB")

    print(f"decimator: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
