import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.sine import SIGNAL_BIN  # noqa: E402
from measure.spectrum import power_spectrum, sine_figures  # noqa: E402
from measure import calibration  # noqa: E402
from measure.linearity import read_servo  # noqa: E402
from model.extract import LSB  # noqa: E402
from model.run import SINE_BIN as MODEL_BIN  # noqa: E402
from model.run import read_cal_codes  # noqa: E402

OFFSET = re.compile(r"^offset_mv\s*=\s*(\S+)", re.MULTILINE)
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
LEVELS = {"0v6": 0.6, "0v9": 0.9, "1v2": 1.2}


def save(fig, ax, xlabel, ylabel, title, path):
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.grid(alpha=0.3)
    ax.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def spectrum(run, out):
    path = run / "spec" / "sine" / "tt" / "sine_codes.txt"
    codes = [int(line) for line in path.read_text().split()]
    figures = sine_figures(codes, SIGNAL_BIN)
    power = power_spectrum(codes)
    db = 10 * np.log10(np.maximum(power / power.max(), 1e-12))
    freq = np.arange(len(power)) * 5.0 / len(codes)

    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.plot(freq, db, drawstyle="steps-mid", lw=1)
    ax.set_ylim(-90, 5)
    save(fig, ax, "frequency (MHz)", "dB relative to the tone",
         f"{len(codes)} conversions at tt, extracted comparator: ENOB {figures['enob']:.2f} bit, "
         f"SFDR {figures['sfdr_dbc']:.1f} dBc", out / "sine_spectrum_tt.png")


def model_spectrum(run, out, bench="model", mode=""):
    """Model spectrum at the corner with the lowest ENOB."""
    worst = None
    for path in sorted((run / "spec" / bench).glob("*/sine_codes.txt")):
        if "sample" in path.parent.name:
            continue
        codes = [int(line) for line in path.read_text().split()]
        figures = sine_figures(codes, MODEL_BIN)
        if worst is None or figures["enob"] < worst[2]["enob"]:
            worst = (path.parent.name, codes, figures)
    if worst is None:
        raise SystemExit(f"{run}: no {bench} sine records")
    corner, codes, figures = worst
    power = power_spectrum(codes)
    db = 10 * np.log10(np.maximum(power / power.max(), 1e-14))
    freq = np.arange(len(power)) * 5.0 / len(codes)

    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.plot(freq, db, lw=0.6)
    ax.set_ylim(-120, 5)
    save(fig, ax, "frequency (MHz)", "dB relative to the tone",
         f"model{mode}, {len(codes)} conversions at {corner} (lowest ENOB): ENOB {figures['enob']:.2f} bit, "
         f"SFDR {figures['sfdr_dbc']:.1f} dBc", out / f"{bench}_spectrum.png")


def linearity(run, out):
    """DNL and INL of every mismatch sample of the model at tt."""
    records = sorted((run / "spec" / "model").glob("tt_sample_*/linearity.txt"))
    if not records:
        raise SystemExit(f"{run}: no model linearity records")
    dnl_all, inl_all = [], []
    for record in records:
        rows = np.loadtxt(record)
        codes = rows[:, 0]
        dnl_all.append(rows[:-1, 1])
        inl_all.append(rows[:, 2])
    dnl_all, inl_all = np.array(dnl_all), np.array(inl_all)
    worst_dnl, worst_inl = np.abs(dnl_all).max(), np.abs(inl_all).max()

    # Spread over the samples at each code, so that 20 records stay one small plot.
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.6), dpi=90, sharex=True)
    top.fill_between(codes[:-1], dnl_all.min(axis=0), dnl_all.max(axis=0), color="tab:blue", lw=0)
    bottom.fill_between(codes, inl_all.min(axis=0), inl_all.max(axis=0), color="tab:red", lw=0)
    top.set_ylabel("DNL (LSB)")
    top.grid(alpha=0.3)
    top.set_title(f"model, {len(records)} mismatch samples at tt: |DNL| up to {worst_dnl:.3f} LSB, "
                  f"|INL| up to {worst_inl:.3f} LSB", fontsize=9)
    save(fig, bottom, "code", "INL (LSB)", "", out / "model_linearity.png")


def offsets(run, out):
    logs = sorted((run / "spec" / "offset").glob("tt_sample_*/run.log"))
    values = []
    for log in logs:
        found = OFFSET.findall(log.read_text())
        if not found:
            raise SystemExit(f"{log}: no offset_mv")
        values.append(float(found[-1]))
    if not values:
        raise SystemExit(f"{run}: no offset samples")
    sigma = float(np.std(values, ddof=1))

    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.hist(values, bins=np.arange(-6.2, 6.3, 0.4), edgecolor="black", lw=0.5)
    save(fig, ax, "offset at the converter input (mV)", "samples",
         f"comparator offset, {len(values)} mismatch samples at tt, extracted: sigma {sigma:.2f} mV",
         out / "offset_tt.png")


def printed(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log.read_text(), re.MULTILINE)
    if not found:
        raise SystemExit(f"{log}: no {name}")
    return float(found[-1])


def switch_modes(run, out):
    """Sampling switch Ron against input level in both modes at every corner."""
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    for colour, corner in zip(["tab:blue", "tab:red", "tab:purple", "tab:green"], CORNERS):
        for bench, style, mode in (("switch", "--", "transmission gate"), ("switch_boot", "-", "boot")):
            log = run / "spec" / bench / corner / "run.log"
            ron = [printed(log, f"ron_{key}") for key in LEVELS]
            ax.plot(list(LEVELS.values()), ron, style, color=colour, marker="o", ms=3,
                    label=f"{corner}, {mode}")
    ax.set_ylim(bottom=0)
    ax.legend(fontsize=6, ncol=2)
    save(fig, ax, "input level (V)", "Ron (ohm)", "sampling switch Ron, drawn switch extracted",
         out / "switch_ron_modes.png")


def calibration_centres(run, out, corner="tt"):
    """Each code's reported value against the centre of its bin, before and after calibration."""
    folder = run / "spec" / "model" / corner
    transitions = {code: level / LSB for code, level in read_servo(folder / "servo.txt").items()}
    read = read_cal_codes(folder / "cal_codes.txt")
    codes = list(range(1, calibration.CODES - 1))
    raw = calibration.centre_errors(calibration.calibrated_codes([0] * calibration.REGISTERS), transitions)
    estimates = [read.get(code, 0) for code in range(calibration.CODES)]
    calibrated = calibration.centre_errors(estimates, transitions)

    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.plot(codes, [raw[code] for code in codes], lw=0.8, color="tab:gray",
            label=f"raw, 16 x code + 8: up to {max(abs(v) for v in raw.values()):.3f} LSB")
    ax.plot(codes, [calibrated[code] for code in codes], lw=0.8, color="tab:blue",
            label=f"calibrated cal_code: up to {max(abs(v) for v in calibrated.values()):.3f} LSB")
    ax.axhline(0.125, color="black", lw=0.5, ls=":")
    ax.axhline(-0.125, color="black", lw=0.5, ls=":")
    ax.legend(fontsize=7)
    save(fig, ax, "code", "reported value less bin centre (LSB)",
         f"model at {corner}, bin centres from the servoed transitions", out / "calibration_centres.png")


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/hokan")
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else Path("doc/plots")
    out.mkdir(parents=True, exist_ok=True)
    spectrum(run, out)
    offsets(run, out)
    model_spectrum(run, out)
    model_spectrum(run, out, "model_boot", " in boot mode")
    switch_modes(run, out)
    calibration_centres(run, out)
    linearity(run, out)


if __name__ == "__main__":
    main()
