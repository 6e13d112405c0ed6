"""Figures of the aegcsa benches, from the waveforms that each deck writes with wrdata.

Run as `python3 benches/measure.py BENCH [FOLDER]` after the deck; FOLDER defaults to
$SIGNOFF_DIR. Every figure is printed as "name = value". A missing file, a garbled
line or an event that never happens raises MeasureError, so the run fails.
"""

import cmath
import math
import os
import re
import sys
from pathlib import Path

ELECTRON = 1.602176634e-19


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    A complex vector takes two columns under one name and comes back complex.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2:
        raise MeasureError(f"{path}: no header line")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
        if len(rows[-1]) != len(names):
            raise MeasureError(f"{path}:{number}: {len(rows[-1])} columns, the header has {len(names)}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")

    columns = {}
    index = 0
    while index < len(names):
        name = names[index].lower()
        values = [row[index] for row in rows]
        if index + 1 < len(names) and names[index + 1].lower() == name:
            values = [complex(re, im) for re, im in zip(values, (row[index + 1] for row in rows))]
            index += 1
        columns[name] = values
        index += 1
    return columns


def read_value(path, name):
    """A scalar that the deck wrote with print NAME > FILE."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    for line in path.read_text().split("\n"):
        words = line.split("=")
        if len(words) == 2 and words[0].strip().lower() == name.lower():
            try:
                return float(words[1].split()[0])
            except (ValueError, IndexError):
                raise MeasureError(f"{path}: {name} is not a number: {line.strip()!r}") from None
    raise MeasureError(f"{path}: no value of {name}")


def value_at(time, values, when):
    slack = 1e-9 * (time[-1] - time[0])
    if not time[0] - slack <= when <= time[-1] + slack:
        raise MeasureError(f"time {when:g} lies outside the run ({time[0]:g} to {time[-1]:g})")
    for index in range(1, len(time)):
        if time[index] >= when:
            span = time[index] - time[index - 1]
            share = (when - time[index - 1]) / span if span > 0 else 1.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def window(time, values, start, stop):
    picked = [(t, v) for t, v in zip(time, values) if start <= t <= stop]
    if len(picked) < 2:
        raise MeasureError(f"fewer than two points between {start:g} and {stop:g}")
    return [t for t, _ in picked], [v for _, v in picked]


def crossing(time, values, level, start, stop, falling, last=False):
    """Interpolated time at which values pass level in the given direction."""
    found = None
    for index in range(1, len(time)):
        if time[index] < start or time[index - 1] > stop:
            continue
        before, after = values[index - 1] - level, values[index] - level
        passes = before > 0 >= after if falling else before < 0 <= after
        if passes:
            share = before / (before - after)
            found = time[index - 1] + share * (time[index] - time[index - 1])
            if not last:
                return found
    if found is None:
        direction = "falls" if falling else "rises"
        raise MeasureError(f"the signal never {direction} through {level:g} between {start:g} and {stop:g}")
    return found


def step_response(time, out, edge, stop):
    """Baseline just before edge, the extreme after it, and the 10-90 % time.

    The step's direction is taken from the extreme that lies further from the baseline.
    """
    base = value_at(time, out, edge - 1e-9)
    _, after = window(time, out, edge, stop)
    low, high = min(after), max(after)
    falling = base - low >= high - base
    extreme = low if falling else high
    amplitude = abs(base - extreme)
    if amplitude == 0:
        raise MeasureError(f"no step after {edge:g}")
    sign = -1 if falling else 1
    t10 = crossing(time, out, base + sign * 0.1 * amplitude, edge, stop, falling)
    t90 = crossing(time, out, base + sign * 0.9 * amplitude, edge, stop, falling)
    return {"base": base, "extreme": extreme, "amplitude": amplitude, "falling": falling, "rise": t90 - t10}


def loop_gain(returned, sent, current):
    """Loop gain from a voltage and a current injection at one break.

    returned and sent are the driver-side and load-side voltages of the voltage run, and
    current is the current through the break source of the current run, for a unit test
    current into the load side. Each is a list over frequency.
    """
    result = []
    for driver, load, through in zip(returned, sent, current):
        voltage_ratio = -driver / load
        current_ratio = -through / (through + 1)
        result.append((voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2))
    return result



def broken_loop(folder, name):
    """Phase margin of one loop broken at one point: NAME_voltage.txt and NAME_current.txt
    hold the voltage and the current injection runs over the same frequencies."""
    voltage = read_table(folder / f"{name}_voltage.txt")
    current = read_table(folder / f"{name}_current.txt")
    if voltage["frequency"] != current["frequency"]:
        raise MeasureError(f"{name}: the two injection runs have different frequencies")
    return phase_margin(voltage["frequency"], loop_gain(voltage["driver"], voltage["load"], current["through"]))

def unwrapped_phase(values):
    phases = []
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def phase_margin(frequency, gain):
    """First 0 dB crossing from above, and 180 degrees plus the phase there."""
    magnitude = [20 * math.log10(abs(value)) for value in gain]
    if magnitude[0] <= 0:
        raise MeasureError(f"loop gain is {magnitude[0]:.1f} dB at the lowest frequency")
    phases = unwrapped_phase(gain)
    phases = [phase - 360 * round(phases[0] / 360) for phase in phases]
    if abs(phases[0]) > 90:
        raise MeasureError(f"loop gain has a phase of {phases[0]:.0f} degrees at the lowest frequency, so the feedback is positive")
    for index in range(1, len(frequency)):
        if magnitude[index - 1] > 0 >= magnitude[index]:
            share = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
            logf = math.log10(frequency[index - 1]) + share * (math.log10(frequency[index]) - math.log10(frequency[index - 1]))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return {"crossover": 10 ** logf, "margin": 180 + phase, "dc_gain_db": magnitude[0]}
    raise MeasureError("loop gain never falls through 0 dB")


def crossover_margin(frequency, gain):
    """Phase margin at the first 0 dB crossing from above, for a loop whose low-frequency
    phase says nothing (an integrator, or a figure that carries a feedthrough there).

    The phase at the crossing is taken between -360 and 0 degrees, so a loop of the wrong
    sign reads a negative margin.
    """
    magnitude = [20 * math.log10(abs(value)) if value != 0 else -400.0 for value in gain]
    if magnitude[0] <= 0:
        raise MeasureError(f"loop gain is {magnitude[0]:.1f} dB at the lowest frequency")
    for index in range(1, len(frequency)):
        if magnitude[index - 1] > 0 >= magnitude[index]:
            share = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
            logf = math.log10(frequency[index - 1]) + share * (math.log10(frequency[index]) - math.log10(frequency[index - 1]))
            phases = unwrapped_phase(gain[index - 1:index + 1])
            phase = phases[0] + share * (phases[1] - phases[0])
            phase -= 360 * math.ceil(phase / 360)
            return {"crossover": 10 ** logf, "margin": 180 + phase, "dc_gain_db": magnitude[0]}
    raise MeasureError("loop gain never falls through 0 dB")


def code_errors(peaks):
    """Error of each code's peak against code/15 of the code-15 peak, in percent."""
    if sorted(peaks) != list(range(1, 16)):
        raise MeasureError(f"peaks of codes {sorted(peaks)}, not 1 to 15")
    full = peaks[15]
    if full <= 0:
        raise MeasureError(f"code 15 gives no step ({full:g} V)")
    return {code: 100 * (peaks[code] / (code / 15 * full) - 1) for code in range(1, 16)}


def average(time, values, start, stop):
    """Mean by the trapezoid rule over [start, stop]."""
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def edge_charge(time, current, edge, before=0.3e-6, after=0.6e-6):
    """Charge carried by current over a window around one edge, less the steady
    current that flows just before it."""
    steady = average(time, current, edge - before, edge - 0.05e-6)
    return (average(time, current, edge - before, edge + after) - steady) * (before + after)


def settle_time(time, offset, limit, start, stop):
    """Time from start until offset stays within limit up to stop; zero where it never left."""
    _, inside = window(time, offset, start, stop)
    if max(inside) <= limit:
        return 0.0
    if value_at(time, offset, stop) > limit:
        raise MeasureError(f"offset still above {limit:g} at {stop:g}")
    return crossing(time, offset, limit, start, stop, falling=True, last=True) - start


def overshoot(time, out, edge, middle=200e-9, late=400e-9):
    """Peak of a step past its settled level, in percent of the settled step.

    rf discharges cf by a few percent in 400 ns, so the settled level at the peak
    comes from a straight line through the output at the times middle and late.
    """
    step = step_response(time, out, edge, late)
    peak_time = time[out.index(step["extreme"])]
    at_middle, at_late = value_at(time, out, middle), value_at(time, out, late)
    settled = at_middle - (at_late - at_middle) * (middle - peak_time) / (late - middle)
    final = abs(settled - step["base"])
    if final == 0:
        raise MeasureError(f"no settled step after {edge:g}")
    return 100 * (step["amplitude"] - final) / final


# benches

def pulse(folder):
    figures = []
    for charge, name in ((0.06e-12, "pulse_0p06"), (0.2e-12, "pulse_0p2"), (0.6e-12, "pulse_0p6")):
        table = read_table(folder / f"{name}.txt")
        step = step_response(table["time"], table["v(out)"], 20e-9, table["time"][-1])
        if not step["falling"]:
            raise MeasureError(f"{name}: OUT rises, the channel must invert")
        figures.append(("gain_mv_fc", step["amplitude"] / charge * 1e-12))
    rise_on = step["rise"]
    figures.append(("rise_ns", rise_on * 1e9))

    table = read_table(folder / "pulse_off.txt")
    step = step_response(table["time"], table["v(out)"], 20e-9, table["time"][-1])
    figures.append(("rise_off_ns", step["rise"] * 1e9))
    figures.append(("gain_off_mv_fc", step["amplitude"] / 0.6))
    figures.append(("rise_ratio", rise_on / step["rise"]))
    return figures


def noise(folder):
    figures = []
    for suffix in ("", "_lo"):
        noise_rms = read_value(folder / f"noise_total{suffix}.txt", "onoise_total")
        table = read_table(folder / f"noise_gain{suffix}.txt")
        step = step_response(table["time"], table["v(out)"], 20e-9, table["time"][-1])
        gain = step["amplitude"] / 60e-15
        figures += [(f"onoise{suffix}_uv", noise_rms * 1e6), (f"gain{suffix}_v_pc", gain * 1e-12),
                    (f"enc{suffix}_e", noise_rms / gain / ELECTRON)]
    return figures


def loop(folder):
    figures = []
    crossover = None
    for name in ("csa_on", "csa_off", "csa_on_lo", "csa_off_lo", "buffer_on", "buffer_off"):
        result = broken_loop(folder, f"loop_{name}")
        figures += [(f"crossover_{name}_mhz", result["crossover"] / 1e6), (f"dc_gain_{name}_db", result["dc_gain_db"])]
        # the buffer's row holds both of its modes
        if name.startswith("buffer"):
            figures.append(("pm_buffer_deg", result["margin"]))
        figures.append((f"pm_{name}_deg", result["margin"]))
        if name == "csa_on":
            crossover = result["crossover"]

    closed = read_table(folder / "loop_bootstrap.txt")
    shortfall = [100 * abs(1 - far / near) for far, near in zip(closed["v(far)"], closed["v(in)"])]
    figures.append(("one_minus_ab_pct", value_at(closed["frequency"], shortfall, crossover)))
    figures.append(("one_minus_ab_10mhz_pct", value_at(closed["frequency"], shortfall, 10e6)))

    table = read_table(folder / "loop_overshoot.txt")
    figures.append(("overshoot_pct", overshoot(table["time"], table["v(out)"], 20e-9)))
    return figures


def testmode(folder, threshold_share=0.5):
    table = read_table(folder / "testmode.txt")
    time, out = table["time"], table["v(out)"]
    high = max(table["v(test_pin)"])
    level = threshold_share * high
    test_rise = crossing(time, table["v(test_pin)"], level, 0, time[-1], falling=False)
    first_edge = crossing(time, table["v(inj0)"], level, test_rise, time[-1], falling=False)
    done = crossing(time, table["v(done)"], level, test_rise, time[-1], falling=False)

    peaks, first_step = {}, None
    for code in range(1, 16):
        edge = first_edge + (code - 1) * 40e-6
        step = step_response(time, out, edge - 99e-9, edge + 2e-6)
        if code == 1:
            first_step = step
        peaks[code] = step["amplitude"] if step["falling"] else -step["amplitude"]
    errors = code_errors(peaks)

    _, sequence = window(time, out, first_edge, first_edge + 600e-6)
    figures = [("done_us", (done - test_rise) * 1e6)]
    figures += [("code_error_pct", errors[code]) for code in range(1, 16)]
    figures += [("out_lowest_v", min(sequence)), ("out_highest_v", max(sequence))]
    figures += [("code1_step_mv", 1000 * (first_step["extreme"] - first_step["base"])), ("code15_peak_mv", 1000 * peaks[15])]
    return figures


def power(folder):
    figures = []
    for suffix in ("", "_lo"):
        table = read_table(folder / f"power{suffix}.txt")
        supply = [-v * i for v, i in zip(table["v(vdd)"], table["i(vdd)"])]
        current = [-i for i in table["i(vdd)"]]
        figures += [(f"supply{suffix}_ma", average(table["time"], current, 10e-6, 20e-6) * 1e3),
                    (f"supply{suffix}_mw", average(table["time"], supply, 10e-6, 20e-6) * 1e3)]
    return figures


def startup(folder):
    table = read_table(folder / "startup.txt")
    time = table["time"]
    offset = [abs(o - i) for o, i in zip(table["v(out)"], table["v(in)"])]
    ready = settle_time(time, offset, 0.01, 0, time[-1])
    return [("ready_ms", ready * 1e3), ("out_final_v", table["v(out)"][-1]), ("far_final_v", table["v(far)"][-1])]


def toggle(folder):
    table = read_table(folder / "toggle.txt")
    time, out, near, far = table["time"], table["v(out)"], table["v(in)"], table["v(far)"]
    offset = [abs(o - i) for o, i in zip(out, near)]
    _, inputs = window(time, near, 4e-6, time[-1])
    figures = [("in_lowest_v", min(inputs)), ("in_highest_v", max(inputs))]
    for name, change, pulse_time in (("disable", 5e-6, 110e-6), ("enable", 410e-6, 515e-6)):
        _, moved = window(time, far, change - 0.1e-6, pulse_time - 1e-6)
        far_step = 1000 * (max(moved) - min(moved))
        settle = settle_time(time, offset, 0.01, change, pulse_time - 0.1e-6) * 1e6
        figures += [(f"far_step_{name}_mv", far_step), ("far_step_mv", far_step)]
        figures += [(f"settle_{name}_us", settle), ("settle_us", settle)]
        step = step_response(time, out, pulse_time, pulse_time + 1e-6)
        figures.append((f"gain_after_{name}_mv_fc", step["amplitude"] / 0.6))
    return figures


def inject(folder, bits=4):
    table = read_table(folder / "inject.txt")
    time, current = table["time"], table["i(vin)"]
    pins = [table[f"v(p{bit})"] for bit in range(bits)]
    high = max(pins[0])
    level = high / 2

    # each bit rises alone first, then all of them together for the full code
    alone, together = [], []
    for pin in pins:
        alone.append(crossing(time, pin, level, 0, time[-1], falling=False))
        together.append(crossing(time, pin, level, 0, time[-1], falling=False, last=True))
    if max(together) - min(together) > 10e-9 or min(together) - max(alone) < 1e-6:
        raise MeasureError("the bits never rise together after rising alone")

    charges = [edge_charge(time, current, edge) for edge in alone]
    if abs(charges[0]) < 1e-18:
        raise MeasureError("bit 0 injects no charge")
    full = edge_charge(time, current, together[0])
    figures = [(f"q_bit{bit}_pc", charge * 1e12) for bit, charge in enumerate(charges)]
    figures.append((f"q_code{2 ** bits - 1}_pc", full * 1e12))
    figures.append(("unit_ff", charges[0] / high * 1e15))
    worst = max((charge / (2 ** bit * charges[0]) - 1 for bit, charge in enumerate(charges)), key=abs)
    figures.append(("bit_weight_error_pct", 100 * worst))
    figures.append((f"bit{bits - 1}_ratio", charges[-1] / (2 ** (bits - 1) * charges[0])))
    return figures


def rfreturn(folder, small_edge=10e-6, large_edge=110e-6, headroom=0.1, full_scale=0.6e-12):
    table = read_table(folder / "rfreturn.txt")
    time, out = table["time"], table["v(out)"]
    figures = []
    for name, edge, stop in (("0p06", small_edge, large_edge - 0.1e-6), ("0p6", large_edge, time[-1])):
        base = value_at(time, out, edge - 0.1e-6)
        _, after = window(time, out, edge, stop)
        if base - min(after) < 0.02:
            raise MeasureError(f"no step after {edge:g}")
        offset = [abs(value - base) for value in out]
        figures.append((f"return_{name}_us", settle_time(time, offset, 0.01, edge, stop) * 1e6))

    # dc detector current at which OUT has moved by the headroom that a full-scale
    # step leaves below its quiescent level
    sweep = read_table(folder / "rfleak.txt")
    current = sweep["i-sweep"]
    drop = [near - output for near, output in zip(sweep["v(in)"], sweep["v(out)"])]
    limit = crossing(current, drop, drop[0] + headroom, current[0], current[-1], falling=False)
    figures += [("leak_limit_na", limit * 1e9), ("rate_limit_khz", limit / full_scale * 1e-3)]
    return figures


def pileup(folder, first_edge=10e-6, charge=0.6e-12, window_length=300e-9):
    """Gain of a 0.6 pC pulse and of a second one a gap later, each read from the
    baseline just before its own edge."""
    figures = []
    first = None
    for gap in (30e-6, 50e-6):
        name = f"{gap * 1e6:.0f}us"
        table = read_table(folder / f"pileup_{name}.txt")
        time, out = table["time"], table["v(out)"]
        gains = []
        for edge in (first_edge, first_edge + gap):
            step = step_response(time, out, edge, edge + window_length)
            if not step["falling"]:
                raise MeasureError(f"pileup_{name}: OUT rises after {edge:g}, the channel must invert")
            gains.append(step["amplitude"] / charge * 1e-12)
        if first is None:
            first = gains[0]
            figures.append(("gain_first_mv_fc", first))
        figures += [(f"gain_{name}_mv_fc", gains[1]), (f"ratio_{name}", gains[1] / gains[0])]
    return figures


def gain_range(folder, edge=20e-9):
    """The quarter range: gain, rise at full scale, overshoot at both ends, the ratio of the two
    ranges at 0.6 pC, and OUT's settle after GAIN_LO rises and after it falls."""
    figures, steps = [], {}
    for charge, name in ((0.24e-12, "0p24"), (0.8e-12, "0p8"), (2.4e-12, "2p4"), (0.6e-12, "0p6_lo"), (0.6e-12, "0p6_default")):
        table = read_table(folder / f"range_{name}.txt")
        step = step_response(table["time"], table["v(out)"], edge, table["time"][-1])
        if not step["falling"]:
            raise MeasureError(f"range_{name}: OUT rises, the channel must invert")
        steps[name] = (step, table)
        if name in ("0p24", "0p8", "2p4"):
            figures.append(("gain_lo_mv_fc", step["amplitude"] / charge * 1e-12))
    figures.append(("rise_lo_ns", steps["2p4"][0]["rise"] * 1e9))
    for name in ("0p24", "2p4"):
        table = steps[name][1]
        value = overshoot(table["time"], table["v(out)"], edge)
        figures += [(f"overshoot_lo_{name}_pct", value), ("overshoot_lo_pct", value)]
    default, quarter = steps["0p6_default"][0]["amplitude"], steps["0p6_lo"][0]["amplitude"]
    figures += [("gain_default_0p6_mv_fc", default / 0.6), ("gain_lo_0p6_mv_fc", quarter / 0.6)]
    figures.append(("range_ratio", default / quarter))

    table = read_table(folder / "range_toggle.txt")
    time = table["time"]
    offset = [abs(o - i) for o, i in zip(table["v(out)"], table["v(in)"])]
    for name, change, stop in (("rise", 5e-6, 125e-6), ("fall", 125e-6, time[-1])):
        _, moved = window(time, offset, change, stop)
        settle = settle_time(time, offset, 0.01, change, stop - 0.1e-6) * 1e6
        figures += [(f"offset_peak_{name}_mv", 1000 * max(moved)), (f"settle_{name}_us", settle), ("settle_us", settle)]
    return figures


def gain_db(frequency, values, at):
    """Magnitude in dB of a complex response at one frequency, interpolated on a log axis."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep ({frequency[0]:g} to {frequency[-1]:g})")
    logs = [math.log10(f) for f in frequency]
    magnitudes = [20 * math.log10(abs(value)) if value != 0 else -400.0 for value in values]
    return value_at(logs, magnitudes, math.log10(at))


def supply(folder, step_time=10e-6, span=30e-6):
    table = read_table(folder / "supply_ac.txt")
    frequency = table["frequency"]
    figures = []
    for name, column in (("out", "v(out)"), ("vcm", "vcm")):
        values = table[column]
        if not isinstance(values[0], complex):
            raise MeasureError(f"supply_ac: {column} is not a complex response")
        figures.append((f"vdd_to_{name}_10khz_db", gain_db(frequency, values, 10e3)))
        figures.append((f"vdd_to_{name}_1mhz_db", gain_db(frequency, values, 1e6)))

    table = read_table(folder / "supply_step.txt")
    time, out = table["time"], table["v(out)"]
    base = value_at(time, out, step_time - 0.1e-6)
    _, after = window(time, out, step_time, step_time + span)
    move = max((value - base for value in after), key=abs)
    figures.append(("step_out_mv", 1000 * move))
    figures.append(("step_out_abs_mv", 1000 * abs(move)))
    return figures


# the next stage on the frontend

def peak(folder, charge_time=10e-6, held_after=3e-6, hold=20e-6, reset_time=34e-6, limit=2e-3):
    """PEAK's held step over SHAPED's step, the droop over the hold and the time back to the
    reset level once PD_RST rises, where the reset level is PEAK's level at the end of the run."""
    figures, droops, resets = [], [], []
    for name in ("peak_0p06", "peak_0p2", "peak_0p6", "peak_code15"):
        table = read_table(folder / f"{name}.txt")
        time, shaped, held = table["time"], table["v(shaped)"], table["v(peak)"]
        base = value_at(time, shaped, charge_time - 0.1e-6)
        _, pulse = window(time, shaped, charge_time, charge_time + held_after)
        step = base - min(pulse)
        if step <= 0:
            raise MeasureError(f"{name}: SHAPED never falls below its baseline")
        reset_level = value_at(time, held, charge_time - 0.1e-6)
        level = value_at(time, held, charge_time + held_after)
        figures.append(("peak_ratio", (reset_level - level) / step))
        droops.append(value_at(time, held, charge_time + held_after + hold) - level)
        final = held[-1]
        offset = [abs(value - final) for value in held]
        resets.append(settle_time(time, offset, limit, reset_time, time[-1]))
    figures.append(("droop_mv", 1000 * max(droops, key=abs)))
    figures.append(("droop_abs_mv", 1000 * max(abs(droop) for droop in droops)))
    figures.append(("reset_us", 1e6 * max(resets)))
    return figures


def fronttest(folder, threshold_share=0.5, read_after=10e-6, late_after=29e-6):
    """Each code's held step at PEAK from its reset level just before the rising INJ edge, against
    code/15 of code 15's; also how far PEAK moved between the reading and the next reset."""
    table = read_table(folder / "fronttest.txt")
    time, held = table["time"], table["v(peak)"]
    level = threshold_share * max(table["v(test_pin)"])
    test_rise = crossing(time, table["v(test_pin)"], level, 0, time[-1], falling=False)
    first_edge = crossing(time, table["v(inj0)"], level, test_rise, time[-1], falling=False)
    steps, moves = {}, []
    for code in range(1, 16):
        edge = first_edge + (code - 1) * 40e-6
        if value_at(time, table["v(pdrst)"], edge - 0.1e-6) > level:
            raise MeasureError(f"code {code}: the detector is still reset at its rising INJ edge")
        reading = value_at(time, held, edge + read_after)
        steps[code] = value_at(time, held, edge - 0.1e-6) - reading
        moves.append(value_at(time, held, edge + late_after) - reading)
    errors = code_errors(steps)
    figures = [("peak_error_pct", errors[code]) for code in range(1, 16)]
    figures += [("code15_step_mv", 1000 * steps[15]), ("hold_move_mv", 1000 * max(moves, key=abs))]
    return figures


def frontpower(folder):
    table = read_table(folder / "power.txt")
    supply = [-v * i for v, i in zip(table["v(vdd)"], table["i(vdd)"])]
    current = [-i for i in table["i(vdd)"]]
    return [("supply_ma", average(table["time"], current, 10e-6, 20e-6) * 1e3),
            ("supply_mw", average(table["time"], supply, 10e-6, 20e-6) * 1e3)]


def frontstartup(folder, shaped_limit=10e-3, peak_limit=2e-3):
    """Time from the supply ramp until SHAPED stays within 10 mV of its last level and PEAK, held in
    reset, within 2 mV of its own."""
    table = read_table(folder / "startup.txt")
    time, shaped, held = table["time"], table["v(shaped)"], table["v(peak)"]
    for name, values, limit in (("SHAPED", shaped, shaped_limit), ("PEAK", held, peak_limit)):
        if abs(values[-1] - value_at(time, values, time[-1] - 0.5e-3)) > limit / 2:
            raise MeasureError(f"{name} still moves over the last 0.5 ms of the run")
    shaped_ready = settle_time(time, [abs(value - shaped[-1]) for value in shaped], shaped_limit, 0, time[-1])
    peak_ready = settle_time(time, [abs(value - held[-1]) for value in held], peak_limit, 0, time[-1])
    return [("ready_ms", 1e3 * max(shaped_ready, peak_ready)), ("shaped_ready_ms", 1e3 * shaped_ready),
            ("peak_ready_ms", 1e3 * peak_ready), ("shaped_final_v", shaped[-1]), ("peak_final_v", held[-1])]


def peakloop(folder, levels=("0.95", "0.3", "0.17"), largest_error=0.1):
    """Peak detector loop, armed and in reset, at three levels of SHAPED; the worst
    margin of each mode is its row."""
    figures = []
    for mode in ("armed", "reset"):
        margins = []
        for level in levels:
            name = f"peakloop_{mode}_{level}"
            op = folder / f"peakloop_op_{mode}_{level}.txt"
            error = read_value(op, "v(peak)") - read_value(op, "v(shaped)")
            if abs(error) > largest_error:
                raise MeasureError(f"{name}: PEAK is {error:+.3f} V off SHAPED at the operating point, the loop is open")
            table = read_table(folder / f"{name}.txt")
            gain = [-driver / load for driver, load in zip(table["driver"], table["load"])]
            result = crossover_margin(table["frequency"], gain)
            margins.append(result["margin"])
            tag = f"{mode}_{level.replace('.', 'p')}"
            figures += [(f"pm_{tag}_deg", result["margin"]), (f"crossover_{tag}_mhz", result["crossover"] / 1e6),
                        (f"offset_{tag}_mv", 1000 * error)]
        figures.append((f"pm_{mode}_deg", min(margins)))
    return figures


def peakblock(folder, steps=("0.06", "0.2", "0.6", "0.7"), armed=8e-6, start=9e-6, lifted=20e-6,
              rearm=31.5e-6, hold=20e-6, settle_limit=0.002):
    """Peak detector on its own: step of PEAK over step of SHAPED, droop over the hold,
    PEAK's move under a positive pulse, and the return to the reset level after PD_RST
    rises. Only 60 to 600 mV go into step_ratio; full scale and beyond are printed apart.

    The step is read from PEAK's armed level just before the pulse, not from its level in
    reset, because the sink settles PEAK onto the held level's own balance only once PD_RST
    has fallen. The return is judged against the level in reset."""
    figures = []
    for step in steps:
        table = read_table(folder / f"peakblock_{step}.txt")
        time, peak, shaped = table["time"], table["v(peak)"], table["v(shaped)"]
        tag = step.replace(".", "p")

        high = max(table["v(pd_rst)"])
        if value_at(time, table["v(pd_rst)"], start - 0.1e-6) > high / 2:
            raise MeasureError(f"peakblock_{step}: PD_RST is still high just before the pulse")
        baseline = value_at(time, shaped, armed - 0.1e-6)
        reset_level = value_at(time, peak, armed - 0.1e-6)
        rest = value_at(time, peak, start - 0.1e-6)
        during, low = window(time, shaped, start, lifted - 1e-6)
        extreme = min(low)
        if baseline - extreme < 0.5 * float(step):
            raise MeasureError(f"peakblock_{step}: SHAPED falls by {baseline - extreme:.3f} V only")
        bottom = during[low.index(extreme)]
        held_time = bottom + 1e-6
        held = value_at(time, peak, held_time)
        ratio = (held - rest) / (extreme - baseline)

        droop = held - value_at(time, peak, held_time + hold)
        before = value_at(time, peak, lifted - 0.1e-6)
        _, lifted_peak = window(time, peak, lifted, lifted + 5e-6)
        move = max((value - before for value in lifted_peak), key=abs)

        rise = crossing(time, table["v(pd_rst)"], high / 2, rearm - 1e-6, time[-1], falling=False)
        offset = [abs(value - reset_level) for value in peak]
        settle = settle_time(time, offset, settle_limit, rise, time[-1])

        if step != steps[-1]:
            figures.append(("step_ratio", ratio))
        figures += [(f"step_ratio_{tag}", ratio), (f"droop_{tag}_mv", 1000 * abs(droop)), ("droop_mv", 1000 * abs(droop)),
                    (f"lift_move_{tag}_mv", 1000 * move), (f"settle_{tag}_us", settle * 1e6), ("settle_us", settle * 1e6),
                    (f"reset_offset_{tag}_mv", 1000 * (reset_level - baseline)),
                    (f"release_drop_{tag}_mv", 1000 * (reset_level - rest))]
    return figures


def shaperloop(folder):
    """Phase margins of the shaper's two amplifiers, each in its own loop."""
    figures = []
    for name in ("a1", "a2"):
        result = broken_loop(folder, f"shaperloop_{name}")
        figures += [(f"pm_{name}_deg", result["margin"]), (f"crossover_{name}_mhz", result["crossover"] / 1e6),
                    (f"dc_gain_{name}_db", result["dc_gain_db"])]
    return figures


# shaper

def shaped_pulse(time, shaped, edge, stop, base=None):
    """SHAPED's pulse after one charge at edge: baseline, peak below it, and the time of the peak.

    SHAPED must be flat before the charge, which also shows that the operating point was found.
    """
    if base is None:
        base = value_at(time, shaped, edge - 1e-9)
        if abs(shaped[0] - base) > 1e-3:
            raise MeasureError(f"SHAPED moves by {1000 * (base - shaped[0]):.2f} mV before the charge")
    after_time, after = window(time, shaped, edge, stop)
    low, high = min(after), max(after)
    if base - low <= high - base:
        raise MeasureError(f"SHAPED rises after {edge:g}, both shaper stages must invert")
    return {"base": base, "amplitude": base - low, "peak_time": after_time[after.index(low)]}


def departure(time, values, base, start, stop):
    """Largest distance from base between start and stop."""
    _, inside = window(time, values, start, stop)
    return max(abs(value - base) for value in inside)


def shaped_tail(time, shaped, edge, charge, start=10e-6, stop=30e-6):
    """SHAPED's gain in mV/fC and its largest departure from 10 to 30 us after the charge, in percent of the peak."""
    pulse = shaped_pulse(time, shaped, edge, edge + start)
    tail = departure(time, shaped, pulse["base"], edge + start, edge + stop)
    return pulse, pulse["amplitude"] / charge * 1e-12, 100 * tail / pulse["amplitude"]


def shaped(folder, edge=20e-9, gap=10e-6, settled=8e-6):
    """OUT with the shaper as its only load, and SHAPED: gain, peaking time, linearity, tail,
    return and a second pulse."""
    figures, shaped_gains, tails = [], {}, []
    for charge, name in ((0.06e-12, "0p06"), (0.2e-12, "0p2"), (0.6e-12, "0p6")):
        table = read_table(folder / f"shaped_{name}.txt")
        time, out, level = table["time"], table["v(out)"], table["v(shaped)"]
        step = step_response(time, out, edge, edge + 400e-9)
        if not step["falling"]:
            raise MeasureError(f"shaped_{name}: OUT rises, the channel must invert")
        figures.append(("gain_mv_fc", step["amplitude"] / charge * 1e-12))
        if name == "0p06":
            figures.append(("overshoot_pct", overshoot(time, out, edge)))
        if name == "0p6":
            figures.append(("rise_ns", step["rise"] * 1e9))
        pulse = shaped_pulse(time, level, edge, min(time[-1], edge + gap))
        shaped_gains[name] = pulse["amplitude"] / charge * 1e-12
        figures += [("shaped_gain_mv_fc", shaped_gains[name]), ("peaking_us", (pulse["peak_time"] - edge) * 1e6)]
        if name in ("0p06", "0p6"):
            _, _, tail = shaped_tail(time, level, edge, charge)
            tails.append((f"tail_{name}_pct", tail))
        if name == "0p6":
            back = abs(value_at(time, level, edge + settled) - pulse["base"])
            figures.append(("return_pct", 100 * back / pulse["amplitude"]))
    figures.append(("linearity", shaped_gains["0p6"] / shaped_gains["0p06"]))

    for charge, name in ((0.24e-12, "lo_0p24"), (2.4e-12, "lo_2p4")):
        table = read_table(folder / f"shaped_{name}.txt")
        _, gain, tail = shaped_tail(table["time"], table["v(shaped)"], edge, charge)
        figures.append(("shaped_gain_lo_mv_fc", gain))
        tails.append((f"tail_{name}_pct", tail))
    figures += tails
    figures.append(("tail_pct", max(value for _, value in tails)))

    # the second pulse is read from the baseline before the first
    table = read_table(folder / "shaped_pair.txt")
    time, level = table["time"], table["v(shaped)"]
    first = shaped_pulse(time, level, edge, edge + gap)
    second = shaped_pulse(time, level, edge + gap, time[-1], base=first["base"])
    figures.append(("pair_ratio", second["amplitude"] / first["amplitude"]))
    return figures


def tail(folder, edge=20e-9, charge=0.06e-12):
    table = read_table(folder / "tail.txt")
    _, gain, value = shaped_tail(table["time"], table["v(shaped)"], edge, charge)
    return [("shaped_gain_mv_fc", gain), ("tail_pct", value)]


# Blocks of the noise breakdown at SHAPED. Channel devices are the flat extraction's X
# numbers, so they are told apart by the nets of their terminals (drain, gate, source).
NOISE_BLOCKS = {"xchannel": "channel", "xshaper": "shaper", "xpeak": "peak"}
BIAS_CHAIN_NETS = {"ibamp", "ibbuf", "iref"}


def channel_group(nets):
    lower = [net.lower() for net in nets]
    gate = lower[1] if len(lower) > 2 else ""
    if any(net.startswith("xamp_") for net in lower) and gate in ("in", "vcm"):
        return "csa_pair"
    if any(net.startswith("xbuffer_") for net in lower) and gate in ("in", "vcm", "far"):
        return "buffer_pair"
    if gate == "vrf" and "out" in lower:
        return "rf"
    if gate in BIAS_CHAIN_NETS or any(net in BIAS_CHAIN_NETS for net in lower):
        return "bias_chain"
    if gate == "vrf" or any(net.startswith(("xbias_vf", "xbias_vcm")) or net in ("vcm", "vrf") for net in lower):
        return "vcm"
    if any(net.startswith("xbias_") for net in lower):
        return "bias_chain"
    for block in ("amp", "buffer", "feedback", "inject"):
        if any(net.startswith(f"x{block}_") for net in lower):
            return block
    return "channel_other"


def shaper_group(nets):
    upper = {net.upper() for net in nets}
    if "VRF" in upper:
        return "rpz"
    if upper & {"X1", "Y1", "Z1", "T1"} or ("V1" in upper and "IBIAS" in upper):
        return "a1"
    if upper & {"X2", "Y2", "Z2", "T2"} or ("V2" in upper and "IBIAS" in upper):
        return "a2"
    if "IBIAS" in upper:
        return "shaper_bias"
    if "SHAPED" in upper:
        return "ro"
    if "VI" in upper:
        return "r2i" if "V1" in upper else "r2f"
    if upper & {"V2"} or any(net.startswith("RF") for net in upper):
        return "r2f"
    return "rs"


def subcircuit_nets(text):
    """Nets of every device line of every subcircuit, by subcircuit and lower-case device name."""
    text = text.replace("\n+", " ")
    cells, current = {}, None
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = cells.setdefault(words[1].lower(), {})
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "xmrc":
            nets = [word for word in words[1:] if "=" not in word]
            current[keyword] = nets[:-1]
    return cells


def noise_parts(path):
    """Integrated output noise of every device, in V rms, from an ascii raw file of the noise2 plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables")).split()[-1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.split()][:count]
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not a raw file of integrated noise") from None
    if len(values) != count:
        raise MeasureError(f"{path}: {len(values)} values for {count} variables")
    parts = {}
    for name, value in zip(names, values):
        match = re.fullmatch(r"v\(onoise_total\.m\.(.+)\.msky130_fd_pr__\w+\)", name) or \
            re.fullmatch(r"v\(onoise_total_r\.(.+)\.x0\.r(?:body|head)\)", name)
        if match:
            parts[match.group(1)] = parts.get(match.group(1), 0.0) + value ** 2
    if not parts:
        raise MeasureError(f"{path}: no device noise in the file")
    return {instance: math.sqrt(power) for instance, power in parts.items()}


def noise_groups(parts, cells):
    """Noise power by group of devices, for the frontend's instances in the bench."""
    groups = {}
    for instance, value in parts.items():
        words = instance.split(".")
        block = NOISE_BLOCKS.get(words[1]) if len(words) > 2 and words[0] == "xdut" else None
        if block is None:
            raise MeasureError(f"noise of {instance}, which the breakdown does not know")
        nets = cells.get(f"aegcsa_{block}", {}).get(words[2])
        if nets is None:
            raise MeasureError(f"no device {words[2]} in aegcsa_{block}")
        group = channel_group(nets) if block == "channel" else shaper_group(nets) if block == "shaper" else "peak"
        groups[group] = groups.get(group, 0.0) + value ** 2
    return groups


def shapednoise(folder, edge=20e-9, charge=0.06e-12):
    noise_rms = read_value(folder / "shapednoise_total.txt", "onoise_total")
    table = read_table(folder / "shapednoise_gain.txt")
    pulse = shaped_pulse(table["time"], table["v(shaped)"], edge, table["time"][-1])
    gain = pulse["amplitude"] / charge
    figures = [("onoise_uv", noise_rms * 1e6), ("gain_v_pc", gain * 1e-12), ("enc_e", noise_rms / gain / ELECTRON)]

    parts = noise_parts(folder / "shapednoise_parts.raw")
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    if abs(total / noise_rms - 1) > 0.01:
        raise MeasureError(f"the devices' noise adds up to {total * 1e6:.1f} uV against {noise_rms * 1e6:.1f} uV in all")
    cells = subcircuit_nets((folder / "cells.spice").read_text()) if (folder / "cells.spice").is_file() else {}
    groups = noise_groups(parts, cells)
    for group, power in sorted(groups.items(), key=lambda item: -item[1]):
        figures.append((f"enc_{group}_e", math.sqrt(power) / gain / ELECTRON))
    return figures


BENCHES = {"inject": inject, "rfreturn": rfreturn, "pulse": pulse, "noise": noise, "loop": loop, "testmode": testmode,
           "power": power, "startup": startup, "toggle": toggle, "pileup": pileup, "supply": supply, "range": gain_range,
           "shaped": shaped, "tail": tail, "shapednoise": shapednoise, "shaperloop": shaperloop, "peakloop": peakloop,
           "peakblock": peakblock, "peak": peak, "fronttest": fronttest, "frontpower": frontpower,
           "frontstartup": frontstartup}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
