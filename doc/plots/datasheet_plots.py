"""Datasheet curves from the tt runs that `make datasheet-plots` leaves in build/plots.

Every curve is the drawn macro as one flat extraction (capacitance only) at tt,
except the loop gains, whose bench breaks both loops inside the channel and so
joins the five blocks' own extractions as the hand-written top does.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import measure

RUNS = Path("build/plots")
SOURCE = "drawn macro, one flat extraction; tt"


def finish(figure, path, made_by, source=SOURCE):
    figure.text(0.01, 0.01, f"{source}; made by {made_by}", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)


def pulse(folder, path):
    figure, (default, quarter) = plt.subplots(1, 2, figsize=(9.6, 3.6), sharey=True)
    for mode, style in ((1, "-"), (0, "--")):
        for charge, colour in (("0p06", "C0"), ("0p2", "C1"), ("0p6", "C2")):
            table = measure.read_table(folder / f"pulse_{charge}_{mode}.txt")
            label = f"{charge.replace('p', '.')} pC, bootstrap {'on' if mode else 'off'}"
            default.plot([t * 1e9 for t in table["time"]], table["v(out)"], style, color=colour, label=label)
    for charge, colour in (("0p24", "C0"), ("0p8", "C1"), ("2p4", "C2")):
        table = measure.read_table(folder / f"pulse_lo_{charge}.txt")
        label = f"{charge.replace('p', '.')} pC, bootstrap on"
        quarter.plot([t * 1e9 for t in table["time"]], table["v(out)"], color=colour, label=label)
    default.set_ylabel("OUT (V)")
    default.set_title("GAIN_LO low", fontsize=9)
    quarter.set_title("GAIN_LO high, quarter gain", fontsize=9)
    for axes in (default, quarter):
        axes.set_xlabel("time (ns)")
        axes.legend(fontsize=7)
        axes.grid(alpha=0.3)
    figure.suptitle("Pulse response, 10 pF detector, 2 ns current pulse at 20 ns", fontsize=10)
    finish(figure, path, "make datasheet-plots (doc/plots/pulse_family.sp)")


def loops(folder, path):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for name, label in (("csa_on", "CSA, bootstrap on"), ("csa_off", "CSA, bootstrap off"),
                        ("csa_on_lo", "CSA, quarter range, bootstrap on"), ("buffer_on", "buffer")):
        voltage = measure.read_table(folder / f"loop_{name}_voltage.txt")
        current = measure.read_table(folder / f"loop_{name}_current.txt")
        gain = measure.loop_gain(voltage["driver"], voltage["load"], current["through"])
        frequency = voltage["frequency"]
        phases = measure.unwrapped_phase(gain)
        phases = [value - 360 * round(phases[0] / 360) for value in phases]
        magnitude.semilogx(frequency, [20 * measure.math.log10(abs(value)) for value in gain], label=label)
        phase.semilogx(frequency, phases, label=label)
    magnitude.axhline(0, color="0.5", lw=0.8)
    phase.axhline(-180, color="0.5", lw=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("Loop gains, broken at the amplifier output and at FAR")
    magnitude.legend(fontsize=7)
    for axes in (magnitude, phase):
        axes.grid(alpha=0.3, which="both")
    finish(figure, path, "make datasheet-plots (benches/loop.sp)", "five blocks' own extractions, hand-written top; tt")


def noise(folder, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for mode in (1, 0):
        table = measure.read_table(folder / f"noise_spectrum_{mode}.txt")
        density = [value * 1e9 for value in table["onoise_spectrum"]]
        axes.loglog(table["frequency"], density, label=f"bootstrap {'on' if mode else 'off'}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_title("Output noise density at OUT")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    finish(figure, path, "make datasheet-plots (doc/plots/noise_spectrum.sp)")


def testmode(folder, path):
    table = measure.read_table(folder / "testmode.txt")
    time = [t * 1e6 for t in table["time"]]
    figure, (logic, out) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True, gridspec_kw={"height_ratios": [1, 2]})
    logic.plot(time, table["v(test_pin)"], label="TEST_EN")
    logic.plot(time, table["v(inj0)"], label="INJ[0]")
    logic.plot(time, table["v(done)"], label="DONE")
    logic.set_ylabel("V")
    logic.legend(fontsize=7, ncol=3, loc="upper left")
    out.plot(time, table["v(out)"], color="C3")
    out.set_ylabel("OUT (V)")
    out.set_xlabel("time (us)")
    logic.set_title("Test sequence, codes 1 to 15 from the co-simulated sequencer")
    for axes in (logic, out):
        axes.grid(alpha=0.3)
    finish(figure, path, "make datasheet-plots (benches/testmode.sp)")


def shaped(folder, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for charge, colour in (("0p06", "C0"), ("0p2", "C1"), ("0p6", "C2")):
        table = measure.read_table(folder / f"peak_{charge}.txt")
        time = [t * 1e6 - 10 for t in table["time"]]
        label = charge.replace("p", ".")
        axes.plot(time, table["v(shaped)"], color=colour, label=f"SHAPED, {label} pC")
        axes.plot(time, table["v(peak)"], "--", color=colour, label=f"PEAK, {label} pC")
    axes.set_xlim(-2, 26)
    axes.set_xlabel("time after the charge (us)")
    axes.set_ylabel("V")
    axes.set_title("Shaper and peak detector, detector reset released 1 us before the charge", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    finish(figure, path, "make datasheet-plots (benches/peak.sp)",
           "channel: drawn macro, one flat extraction; shaper and peak detector: schematic; tt")


def peak_code(folder, path, code=8):
    table = measure.read_table(folder / "fronttest.txt")
    level = max(table["v(test_pin)"]) / 2
    first = measure.crossing(table["time"], table["v(inj0)"], level, 10e-6, table["time"][-1], falling=False)
    start = first + (code - 1) * 40e-6 - 2e-6
    time, columns = measure.window(table["time"], list(zip(table["v(pdrst)"], table["v(shaped)"], table["v(peak)"])),
                                   start, start + 42e-6)
    time = [(t - start) * 1e6 - 2 for t in time]
    figure, (logic, analog) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True, gridspec_kw={"height_ratios": [1, 2]})
    logic.plot(time, [row[0] for row in columns], color="C4", label="PD_RST")
    logic.set_ylabel("V")
    logic.legend(fontsize=7, loc="upper left")
    analog.plot(time, [row[1] for row in columns], color="C0", label="SHAPED")
    analog.plot(time, [row[2] for row in columns], color="C3", label="PEAK")
    analog.set_ylabel("V")
    analog.set_xlabel(f"time from code {code}'s rising INJ edge (us)")
    analog.legend(fontsize=7)
    logic.set_title(f"Test mode at PEAK, code {code}, sequencer co-simulated")
    for axes in (logic, analog):
        axes.grid(alpha=0.3)
    finish(figure, path, "make datasheet-plots (benches/fronttest.sp)",
           "channel: drawn macro, one flat extraction; shaper and peak detector: schematic; tt")


def detector(records, path):
    rows = list(csv.DictReader(line for line in records.read_text().split("\n") if line and not line.startswith("#")))
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for mode, colour in (("on", "C0"), ("off", "C1")):
        model = [row for row in rows if row["bootstrap"] == mode and row["source"] == "model"]
        points = [row for row in rows if row["bootstrap"] == mode and row["source"] != "model"]
        axes.plot([float(row["cdet_pf"]) for row in model], [float(row["rise_ns"]) for row in model],
                  color=colour, label=f"model, bootstrap {mode}")
        axes.plot([float(row["cdet_pf"]) for row in points], [float(row["rise_ns"]) for row in points], "o",
                  color=colour, label=f"transistors (extracted), bootstrap {mode}")
    axes.axhline(25, color="0.5", lw=0.8)
    axes.set_xlabel("detector capacitance (pF)")
    axes.set_ylabel("rise 10-90 % (ns)")
    axes.set_title("Rise time against detector capacitance, 0.6 pC, tt")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    finish(figure, path, f"make model-cdet, then make datasheet-plots",
           "model with its tt fit; points: drawn macro extracted, tt")


def far_stray(folder, path):
    lines = [
        "<!-- written by make datasheet-plots (doc/plots/datasheet_plots.py) from doc/plots/far_stray.sp; "
        f"{SOURCE} -->",
        "",
        "| Stray at FAR | Rise 10-90 % | Peak step | Settled step | Overshoot |",
        "|---|---|---|---|---|",
    ]
    for stray, label in (("1f", "none"), ("2p", "2 pF"), ("5p", "5 pF"), ("10p", "10 pF"), ("20p", "20 pF")):
        table = measure.read_table(folder / f"far_stray_{stray}.txt")
        time, out = table["time"], table["v(out)"]
        step = measure.step_response(time, out, 20e-9, 300e-9)
        # rf pulls OUT back by a few mV in 300 ns, so the settled level at the peak comes
        # from a straight line through 200 ns and 299 ns, as in the loop bench
        peak_time = time[out.index(step["extreme"])]
        middle, late = measure.value_at(time, out, 200e-9), measure.value_at(time, out, 299e-9)
        settled = abs(middle - (late - middle) * (200e-9 - peak_time) / 99e-9 - step["base"])
        overshoot = 100 * (step["amplitude"] - settled) / settled
        lines.append(f"| {label} | {step['rise'] * 1e9:.1f} ns | {step['amplitude'] * 1e3:.0f} mV "
                     f"| {settled * 1e3:.0f} mV | {overshoot:.1f} % |")
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main():
    pulse(RUNS / "family/spec/pulse_family/tt", Path("doc/datasheet_pulse.png"))
    noise(RUNS / "family/spec/noise_spectrum/tt", Path("doc/datasheet_noise.png"))
    loops(RUNS / "loop/spec/loop/tt", Path("doc/datasheet_loops.png"))
    testmode(RUNS / "testmode/spec/testmode/tt", Path("doc/datasheet_testmode.png"))
    shaped(RUNS / "peak/spec/peak/tt", Path("doc/datasheet_shaped.png"))
    peak_code(RUNS / "fronttest/spec/fronttest/tt", Path("doc/datasheet_peak_code.png"))
    detector(Path("doc/records/model_cdet.csv"), Path("doc/datasheet_rise_cdet.png"))
    far_stray(RUNS / "stray/spec/far_stray/tt", Path("doc/records/far_stray.md"))


if __name__ == "__main__":
    main()
