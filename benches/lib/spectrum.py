import math
import sys
from pathlib import Path

import numpy as np

CLOCK_HZ = 84e6
OUTPUT_HZ = 100e3
MESSAGE_HZ = 12e3
BAND_HZ = 25e3
BETA = 20.0                # Kaiser window
MIN_NOISE_BINS = 16

# The decimation filter's 160 taps at 2 MS/s span 8 output samples, so the
# first 8 outputs after reset hold partial sums, and they also cover the
# start of the comb and the first interpolated sample, a difference from zero.
DECIMATED_SKIP = 8


class SpectrumError(Exception):
    pass


def lobe_bins(beta=BETA):
    # half-width of the Kaiser main lobe, in bins, rounded up with one spare
    return math.ceil(math.sqrt(1.0 + (beta / math.pi) ** 2)) + 1


# SNR
# Signal and noise are both bin sums of the same windowed spectrum, so the
# window's noise bandwidth scales both alike and cancels.
def snr_db(record, rate_hz, message_hz=MESSAGE_HZ, band_hz=BAND_HZ, beta=BETA):
    record = np.asarray(record, dtype=float)
    count = len(record)
    spacing = rate_hz / count
    half = lobe_bins(beta)
    signal_bin = round(message_hz / spacing)
    band_bin = math.floor(band_hz / spacing)

    if signal_bin - half <= half or signal_bin + half >= 2 * signal_bin - half:
        raise SpectrumError(f"record too short: {count} samples put the message lobe on the DC lobe")

    window = np.kaiser(count, beta)
    power = np.abs(np.fft.rfft((record - record.mean()) * window)) ** 2

    noise = np.zeros(len(power), dtype=bool)
    noise[half + 1:band_bin + 1] = True
    harmonic = message_hz
    while harmonic <= band_hz + half * spacing:
        centre = round(harmonic / spacing)
        noise[max(centre - half, 0):centre + half + 1] = False
        harmonic += message_hz

    if noise.sum() < MIN_NOISE_BINS:
        raise SpectrumError(f"record too short: {int(noise.sum())} noise bins in the band")

    signal = power[signal_bin - half:signal_bin + half + 1].sum()
    floor = power[noise].sum()
    if floor <= 0.0 or signal <= 0.0:
        raise SpectrumError("no signal or no noise in the band")
    return 10.0 * math.log10(signal / floor)


def code_rate_hz(codes):
    return CLOCK_HZ / (7.0 + float(np.mean(codes)))


# INPUT
def read_integers(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpectrumError(f"{path}: cannot read ({error})")
    values = []
    for number, line in enumerate(text.splitlines(), 1):
        field = line.strip()
        if not field:
            continue
        try:
            values.append(int(field))
        except ValueError:
            raise SpectrumError(f"{path}:{number}: not an integer: {field[:40]!r}")
    if not values:
        raise SpectrumError(f"{path}: empty")
    return np.array(values, dtype=np.int64)


def code_snr_db(path):
    codes = read_integers(path)
    if codes.min() < 0 or codes.max() > 3:
        raise SpectrumError(f"{path}: code outside 0 to 3")
    return snr_db(codes, code_rate_hz(codes))


def decimated_snr_db(path):
    samples = read_integers(path)
    if len(samples) <= DECIMATED_SKIP:
        raise SpectrumError(f"{path}: record too short")
    return snr_db(samples[DECIMATED_SKIP:], OUTPUT_HZ)


# COMMAND LINE
def main(arguments):
    if len(arguments) < 2 or arguments[0] not in ("codes", "decimated"):
        print("usage: spectrum.py codes|decimated FILE...", file=sys.stderr)
        return 2
    kind, paths = arguments[0], arguments[1:]
    measure = code_snr_db if kind == "codes" else decimated_snr_db
    prefix = "snr" if kind == "codes" else "snr_decimated"
    try:
        figures = [measure(path) for path in paths]
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    for figure in figures:
        print(f"phase_{prefix}_db = {figure:.2f}")
    print(f"{prefix}_db = {min(figures):.2f}")
    print(f"{prefix}_median_db = {float(np.median(figures)):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
