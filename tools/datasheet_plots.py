"""Draws the datasheet's curves from the run folders of a signoff run.

    python3 tools/datasheet_plots.py RUN_FOLDER OUT_FOLDER CARRIER_LOG SWEEP_FOLDER

RUN_FOLDER is build/signoff/groft of a whole `signoff run signoff/groft.toml`,
CARRIER_LOG the output of `make snr-carrier` and SWEEP_FOLDER the run folder
of `make comparator-sweep`.
"""
import os
import re
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "lib"))
import spectrum  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
T_CLK = 1 / 84e6


def table(path):
    with open(path) as stream:
        names = stream.readline().split()
    return dict(zip(names, np.loadtxt(path, skiprows=1, unpack=True)))


def folder(run, bench, corner):
    return os.path.join(run, "spec", bench, corner)


def figure():
    fig, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axis.grid(True, alpha=0.3)
    return fig, axis


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print("wrote", path)


# SWITCHED SOURCES
def pulses(run, out):
    fig, axes = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=100, sharey=True)
    for axis, bench, name in zip(axes, ["ip_pulse", "in_pulse"], ["I_p", "I_n"]):
        for level in ["030", "078"]:
            data = table(os.path.join(folder(run, bench, "tt"), f"pulse_{level}.dat"))
            time = data["time"]
            start = time[-1] - 20 * T_CLK
            keep = time >= start
            axis.plot((time[keep] - start) * 1e9, data["isource"][keep] * 1e6,
                      label=f"vsum {int(level) / 100:.2f} V")
        axis.set_title(f"{name}, extracted core, tt")
        axis.set_xlabel("time (ns)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("current (uA)")
    axes[0].legend()
    save(fig, os.path.join(out, "source_pulses.png"))


def wake(run, out):
    fig, axis = figure()
    for corner in CORNERS:
        data = table(os.path.join(folder(run, "wake", corner), "wake.dat"))
        time = data["time"]
        release = time[np.argmax(data["v(pd)"] < 0.5 * data["v(pd)"][0])]
        final_ip = np.mean(data["ip"][time > time[-1] - 0.5e-6])
        final_in = np.mean(data["in"][time > time[-1] - 0.5e-6])
        keep = (time > release - 0.1e-6) & (time < release + 2.0e-6)
        axis.plot((time[keep] - release) * 1e6, data["ip"][keep] / final_ip, color=COLOURS[corner],
                  label=f"I_p {corner}")
        axis.plot((time[keep] - release) * 1e6, data["in"][keep] / final_in, color=COLOURS[corner],
                  linestyle="--", label=f"I_n {corner}")
    axis.set_ylim(0.9, 1.05)
    axis.set_xlabel("time after pd falls (us)")
    axis.set_ylabel("current over final value")
    axis.set_title("Wake-up, extracted core with schematic bias")
    axis.legend(fontsize=7, ncol=2)
    save(fig, os.path.join(out, "wake.png"))


# WHOLE LOOP
def loop(run, out):
    data = table(os.path.join(folder(run, "loop_10mhz", "tt"), "loop.dat"))
    time = data["time"]
    release = time[np.argmax(data["run"] > 0.6)]
    keep = (time > release - 0.2e-6) & (time < release + 2.5e-6)
    fig, axes = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True)
    code = 2 * (data["code1"] > 0.6) + (data["code0"] > 0.6)
    axes[0].step((time[keep] - release) * 1e6, code[keep], where="post")
    axes[0].set_ylabel("code")
    axes[1].plot((time[keep] - release) * 1e6, data["vsum"][keep])
    axes[1].set_ylabel("vsum (V)")
    axes[1].set_xlabel("time after release (us)")
    axes[0].set_title("10 MHz input, every cell as transistors, tt")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    save(fig, os.path.join(out, "loop_release.png"))


# MODEL
def model_spectrum(run, out):
    codes = np.loadtxt(os.path.join(folder(run, "model", "tt"), "codes_0.txt"))
    rate = 84e6 / (7 + codes.mean())
    window = np.kaiser(len(codes), spectrum.BETA)
    power = np.abs(np.fft.rfft((codes - codes.mean()) * window)) ** 2
    power /= power.max()
    frequency = np.arange(len(power)) * rate / len(codes)
    fig, axis = figure()
    axis.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=0.6)
    axis.axvline(25e3, color="k", linestyle="--", linewidth=0.8)
    axis.text(26e3, -20, "25 kHz", fontsize=8)
    axis.set_xlim(rate / len(codes), rate / 2)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power over the message (dB)")
    axis.set_title("Model code stream, 10 MHz carrier, 12 kHz message, phase 0, tt")
    save(fig, os.path.join(out, "model_spectrum.png"))


def phase_snrs(run, corner):
    with open(os.path.join(folder(run, "model", corner), "command.log")) as stream:
        text = stream.read()
    gain = re.search(r"^loop_gain = (\S+)$", text, re.M)
    values = [float(value) for value in re.findall(r"^phase_snr_db = (\S+)$", text, re.M)]
    if gain is None or len(values) != 8:
        raise SystemExit(f"{corner}: no loop gain or not 8 phases in the model bench's log")
    return float(gain.group(1)), values


def snr(run, out, carrier_log):
    fig, axes = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=100, sharey=True)
    for index, corner in enumerate(CORNERS):
        gain, values = phase_snrs(run, corner)
        axes[0].plot(range(len(values)), values, "o-", color=COLOURS[corner], label=f"{corner}, k {gain:.2f} of nominal")
    axes[0].axhline(80, color="k", linestyle="--", linewidth=0.8)
    axes[0].set_xlabel("first input edge (eighths of a clock)")
    axes[0].set_ylabel("SNR in 25 kHz (dB)")
    axes[0].set_title("Model, 10 MHz carrier")
    axes[0].legend(fontsize=8)
    if carrier_log:
        carriers = {}
        with open(carrier_log) as stream:
            for line in stream:
                found = re.match(r"^carrier (\S+) phase (\d+): (\S+)$", line.strip())
                if found:
                    carriers.setdefault(float(found.group(1)), []).append(float(found.group(3)))
        frequencies = sorted(carriers)
        axes[1].plot([f / 1e6 for f in frequencies], [min(carriers[f]) for f in frequencies], "o-",
                     label="worst of 4 offsets")
        axes[1].plot([f / 1e6 for f in frequencies], [np.median(carriers[f]) for f in frequencies], "s--",
                     label="median")
        axes[1].legend(fontsize=8)
    axes[1].axhline(80, color="k", linestyle="--", linewidth=0.8)
    axes[1].set_xlabel("carrier (MHz)")
    axes[1].set_title("Model, tt")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    save(fig, os.path.join(out, "snr.png"))


# COMPARATOR
def comparator(sweep, out):
    points = []
    for name in os.listdir(os.path.join(sweep, "spec", "comparator_overdrive")):
        found = re.match(r"^tt_overdrive_(\S+)m$", name)
        if not found:
            continue
        with open(os.path.join(sweep, "spec", "comparator_overdrive", name, "run.log")) as stream:
            text = stream.read()
        delays = re.findall(r"^delay_ns\s*=\s*(\S+)", text, re.M)
        if not delays and "missed its decision" in text:
            print(f"{name}: a comparator missed its decision, left out of the curve")
            continue
        if len(delays) != 1:
            sys.exit(f"no delay in the sweep run {name}")
        points.append((float(found.group(1)), float(delays[0])))
    points.sort()
    fig, axis = figure()
    axis.semilogx([p[0] for p in points], [p[1] for p in points], "o-")
    axis.set_xlabel("overdrive (mV)")
    axis.set_ylabel("decision delay, worst of six (ns)")
    axis.set_title("Comparators on the extracted core, tt")
    save(fig, os.path.join(out, "comparator.png"))


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: python3 tools/datasheet_plots.py RUN_FOLDER OUT_FOLDER CARRIER_LOG SWEEP_FOLDER")
    run, out, carrier_log, sweep = sys.argv[1:5]
    os.makedirs(out, exist_ok=True)
    pulses(run, out)
    wake(run, out)
    loop(run, out)
    model_spectrum(run, out)
    snr(run, out, carrier_log)
    comparator(sweep, out)


if __name__ == "__main__":
    main()
