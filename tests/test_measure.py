import cmath
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def exponential_step(amplitude, tau, edge=20e-9, stop=300e-9, base=0.95, points=3000):
    time = [stop * index / points for index in range(points + 1)]
    out = [base + (amplitude * (1 - math.exp(-(t - edge) / tau)) if t > edge else 0.0) for t in time]
    return time, out


# reading

def test_complex_columns_come_back_complex():
    table = measure.read_table(CASES / "complex_columns.txt")
    assert table["v(far)"][1] == complex(0.5, -0.5)
    assert table["v(in)"][0] == complex(1, 1)
    assert table["frequency"] == [1e6, 2e6]


@pytest.mark.parametrize("name", ["garbled.txt", "extra_column.txt", "missing.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(MeasureError):
        measure.read_table(CASES / name)


def test_missing_scalar_fails(tmp_path):
    (tmp_path / "noise_total.txt").write_text("onoise_spectrum = 1e-9\n")
    with pytest.raises(MeasureError):
        measure.read_value(tmp_path / "noise_total.txt", "onoise_total")


# step response

def test_single_pole_rise_is_tau_ln9():
    time, out = exponential_step(-0.6, 5e-9)
    step = measure.step_response(time, out, 20e-9, 300e-9)
    assert step["falling"]
    assert step["rise"] == pytest.approx(5e-9 * math.log(9), rel=0.005)
    assert step["amplitude"] == pytest.approx(0.6, rel=0.001)


def test_step_direction_follows_the_larger_excursion():
    time, out = exponential_step(-0.3, 5e-9)
    bumped = [value + (0.1 if 100e-9 < t < 110e-9 else 0) for t, value in zip(time, out)]
    assert measure.step_response(time, bumped, 20e-9, 300e-9)["falling"]
    time, out = exponential_step(0.3, 5e-9)
    dipped = [value - (0.1 if 100e-9 < t < 110e-9 else 0) for t, value in zip(time, out)]
    assert not measure.step_response(time, dipped, 20e-9, 300e-9)["falling"]


def test_pulse_gain_rise_and_ratio(tmp_path):
    for name, amplitude in (("pulse_0p06", -0.06), ("pulse_0p2", -0.2), ("pulse_0p6", -0.6)):
        time, out = exponential_step(amplitude, 5e-9)
        write_table(tmp_path / f"{name}.txt", ["time", "v(out)"], zip(time, out))
    time, out = exponential_step(-0.3, 20e-9, stop=600e-9)
    write_table(tmp_path / "pulse_off.txt", ["time", "v(out)"], zip(time, out))
    figures = measure.pulse(tmp_path)
    gains = [value for name, value in figures if name == "gain_mv_fc"]
    assert gains == pytest.approx([1.0, 1.0, 1.0], rel=0.002)
    values = dict(figures)
    assert values["rise_ns"] == pytest.approx(5 * math.log(9), rel=0.005)
    assert values["rise_ratio"] == pytest.approx(0.25, rel=0.01)
    assert values["gain_off_mv_fc"] == pytest.approx(0.5, rel=0.002)


def test_pulse_refuses_a_rising_output(tmp_path):
    for name in ("pulse_0p06", "pulse_0p2", "pulse_0p6", "pulse_off"):
        time, out = exponential_step(0.2, 5e-9)
        write_table(tmp_path / f"{name}.txt", ["time", "v(out)"], zip(time, out))
    with pytest.raises(MeasureError):
        measure.pulse(tmp_path)


# loop gain

def test_two_injections_recover_a_loaded_loop():
    # loop with a controlled source, output impedance zo and load zl; the true loop gain is
    # gain * zl / (zl + zo)
    for gain, zo, zl in ((1000 / (1 + 0.5j), 300 + 50j, 1000 - 2000j), (3 - 4j, 50, 20 + 900j)):
        load = -1 / ((gain + 1) + zo / zl)
        driver = load + 1
        injected = 1 / ((gain + 1) / zo + 1 / zl)
        through = -(gain + 1) * injected / zo
        assert measure.loop_gain([driver], [load], [through])[0] == pytest.approx(gain * zl / (zl + zo), rel=1e-9)


def two_pole(frequency, gain, pole1, pole2):
    return [gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2)) for f in frequency]


def test_phase_margin_of_two_poles():
    frequency = [10 ** (3 + index / 200) for index in range(1300)]
    loop = two_pole(frequency, 1000, 1e5, 150e6)
    result = measure.phase_margin(frequency, loop)
    # bisection on |T| = 1 as an independent answer
    low, high = 1e6, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(two_pole([middle], 1000, 1e5, 150e6)[0]) > 1:
            low = middle
        else:
            high = middle
    expected = 180 + math.degrees(cmath.phase(two_pole([low], 1000, 1e5, 150e6)[0]))
    assert result["crossover"] == pytest.approx(low, rel=0.01)
    assert result["margin"] == pytest.approx(expected, abs=0.3)
    assert result["dc_gain_db"] == pytest.approx(60, abs=0.01)


def test_phase_margin_past_180_degrees_of_lag():
    frequency = [10 ** (3 + index / 200) for index in range(1300)]
    loop = [value / (1 + 1j * f / 20e6) ** 2 for value, f in zip(two_pole(frequency, 1000, 1e5, 1e9), frequency)]
    assert measure.phase_margin(frequency, loop)["margin"] < 0


def test_positive_feedback_fails():
    frequency = [10 ** (3 + index / 200) for index in range(1300)]
    loop = [-value for value in two_pole(frequency, 1000, 1e5, 150e6)]
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, loop)


def test_loop_below_0_db_fails():
    frequency = [1e3, 1e4, 1e5]
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, [0.5, 0.4, 0.3])


# test mode

def test_code_errors():
    peaks = {code: code * 0.0393 for code in range(1, 16)}
    peaks[7] *= 1.05
    errors = measure.code_errors(peaks)
    assert errors[7] == pytest.approx(5, abs=1e-9)
    assert errors[15] == 0
    assert errors[3] == pytest.approx(0, abs=1e-9)
    del peaks[12]
    with pytest.raises(MeasureError):
        measure.code_errors(peaks)


def test_testmode_sequence(tmp_path):
    start, step, rows = 12.25e-6, 20e-9, []
    wrong = {5: 1.03, 11: 0.98}
    level = 0.95
    for index in range(int(640e-6 / step) + 1):
        t = index * step
        code = int((t - start) // 40e-6) + 1 if t >= start else 0
        high = t >= start and code <= 15 and (t - start) % 40e-6 < 20e-6
        inj0 = 1.8 if high and code % 2 else 0.0
        done = 1.8 if t >= start + 600e-6 else 0.0
        test_pin = 1.8 if t >= 10.25e-6 else 0.0
        out = level
        if high:
            edge = start + (code - 1) * 40e-6
            out = level - 0.0393 * code * wrong.get(code, 1) * (1 - math.exp(-(t - edge) / 5e-9))
        rows.append((t, out, inj0, test_pin, done))
    write_table(tmp_path / "testmode.txt", ["time", "v(out)", "v(inj0)", "v(test_pin)", "v(done)"], rows)
    values = measure.testmode(tmp_path)
    errors = [value for name, value in values if name == "code_error_pct"]
    assert errors[4] == pytest.approx(3, abs=0.05)
    assert errors[10] == pytest.approx(-2, abs=0.05)
    assert errors[0] == pytest.approx(0, abs=0.05)
    figures = dict(values)
    assert figures["done_us"] == pytest.approx(602, abs=0.05)
    assert figures["code1_step_mv"] < 0


# averages and settling

def test_average_of_a_ramp():
    time = [index * 1e-6 for index in range(21)]
    values = [2 * t for t in time]
    assert measure.average(time, values, 10e-6, 20e-6) == pytest.approx(30e-6, rel=1e-9)


def test_settle_takes_the_last_exit():
    time = [index * 1e-6 for index in range(201)]
    offset = [0.5 * math.exp(-t / 10e-6) + (0.05 if 100e-6 < t < 120e-6 else 0) for t in time]
    assert measure.settle_time(time, offset, 0.01, 0, 200e-6) == pytest.approx(120e-6, abs=1.5e-6)
    quiet = [0.001] * len(time)
    assert measure.settle_time(time, quiet, 0.01, 0, 200e-6) == 0
    with pytest.raises(MeasureError):
        measure.settle_time(time, [0.5] * len(time), 0.01, 0, 200e-6)


def test_command_fails_on_an_empty_folder(tmp_path, capsys):
    assert measure.main(["measure.py", "pulse", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err
    assert measure.main(["measure.py", "nothing"]) == 2


# injection charge

def injection_table(path, unit=39.6e-15, weights=(1, 2, 4, 8), swap=False, together=True, leakage=0.0):
    """Pins rise one at a time at 1, 3, 5 and 7 us, then together at 9 us, each for 1 us. Each
    rising edge pushes its charge into IN as a 20 ns pulse of current, and each falling edge pulls it back."""
    step = 2e-9
    rows = []
    for index in range(int(10.5e-6 / step) + 1):
        t = index * step
        pins, current = [], leakage
        for bit, weight in enumerate(weights):
            alone = 1e-6 + 2e-6 * bit
            rises = [alone] + ([9e-6] if together else [])
            high = any(edge <= t < edge + 1e-6 for edge in rises)
            pins.append(1.8 if high else 0.0)
            for edge in rises:
                if edge <= t < edge + 20e-9:
                    current += weight * unit / 20e-9
                if edge + 1e-6 <= t < edge + 1e-6 + 20e-9:
                    current -= weight * unit / 20e-9
        if swap:
            pins[0], pins[3] = pins[3], pins[0]
        rows.append([t, current] + pins)
    write_table(path / "inject.txt", ["time", "i(vin)", "v(p0)", "v(p1)", "v(p2)", "v(p3)"], rows)


def test_injection_charges(tmp_path):
    injection_table(tmp_path)
    figures = dict(measure.inject(tmp_path))
    assert figures["q_bit0_pc"] == pytest.approx(0.0396, rel=0.01)
    assert figures["q_bit3_pc"] == pytest.approx(0.3168, rel=0.01)
    assert figures["q_code15_pc"] == pytest.approx(0.594, rel=0.01)
    assert figures["unit_ff"] == pytest.approx(22, rel=0.01)
    assert figures["bit_weight_error_pct"] == pytest.approx(0, abs=0.5)


def test_injection_less_a_steady_leakage(tmp_path):
    injection_table(tmp_path, leakage=-2e-9)
    figures = dict(measure.inject(tmp_path))
    assert figures["q_bit0_pc"] == pytest.approx(0.0396, rel=0.01)
    assert figures["q_code15_pc"] == pytest.approx(0.594, rel=0.01)


def test_injection_of_the_wrong_sign_reads_negative(tmp_path):
    injection_table(tmp_path, unit=-39.6e-15)
    assert dict(measure.inject(tmp_path))["q_code15_pc"] == pytest.approx(-0.594, rel=0.01)


def test_injection_bit_one_unit_short(tmp_path):
    injection_table(tmp_path, weights=(1, 2, 4, 7))
    figures = dict(measure.inject(tmp_path))
    assert figures["q_code15_pc"] == pytest.approx(14 * 0.0396, rel=0.01)
    assert figures["bit_weight_error_pct"] == pytest.approx(-12.5, abs=0.5)


def test_injection_pins_in_the_wrong_order(tmp_path):
    # bit 3's pin now rises first, so its charge is read as the unit
    injection_table(tmp_path, swap=True)
    figures = dict(measure.inject(tmp_path))
    assert figures["q_bit3_pc"] == pytest.approx(0.0396, rel=0.01)
    assert figures["bit_weight_error_pct"] < -80


def test_injection_bit3_ratio(tmp_path):
    injection_table(tmp_path)
    assert dict(measure.inject(tmp_path))["bit3_ratio"] == pytest.approx(1, abs=0.002)
    injection_table(tmp_path, weights=(1, 2, 4, 16))
    assert dict(measure.inject(tmp_path))["bit3_ratio"] == pytest.approx(2, abs=0.004)
    injection_table(tmp_path, weights=(1, 2, 4, 7))
    assert dict(measure.inject(tmp_path))["bit3_ratio"] == pytest.approx(0.875, abs=0.002)


def test_injection_bit3_ratio_of_swapped_bits(tmp_path):
    # bit 3's pin rises first, so one unit is read as bit 3 and eight as bit 0
    injection_table(tmp_path, swap=True)
    assert dict(measure.inject(tmp_path))["bit3_ratio"] == pytest.approx(1 / 64, rel=0.01)


def test_injection_bit3_ratio_garbled_line_fails(tmp_path):
    injection_table(tmp_path)
    lines = (tmp_path / "inject.txt").read_text().split("\n")
    lines[len(lines) // 2] = lines[len(lines) // 2][:20]
    (tmp_path / "inject.txt").write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        measure.inject(tmp_path)


def test_injection_without_charge_on_bit0_fails(tmp_path):
    injection_table(tmp_path, weights=(0, 2, 4, 8))
    with pytest.raises(MeasureError):
        measure.inject(tmp_path)


def test_injection_without_the_full_code_fails(tmp_path):
    injection_table(tmp_path, together=False)
    with pytest.raises(MeasureError):
        measure.inject(tmp_path)


def test_injection_garbled_table_fails(tmp_path):
    (tmp_path / "inject.txt").write_text("time i(vin) v(p0)\n0 1e-6 0\n1e-9 x 0\n")
    with pytest.raises(MeasureError):
        measure.inject(tmp_path)


# return through rf

def return_tables(path, small=0.06, large=0.6, slope=6e3, tau=10e-6, resistance=2e7):
    rows = []
    for index in range(int(610e-6 / 50e-9) + 1):
        t = index * 50e-9
        out = 0.95
        if 10e-6 <= t < 110e-6:
            out -= small * math.exp(-(t - 10e-6) / tau)
        elif t >= 110e-6:
            out -= max(0.0, large - slope * (t - 110e-6))
        rows.append((t, out, 0.95))
    write_table(path / "rfreturn.txt", ["time", "v(out)", "v(in)"], rows)
    sweep = [(index * 0.05e-9, 0.95 - index * 0.05e-9 * resistance, 0.95) for index in range(401)]
    write_table(path / "rfleak.txt", ["i-sweep", "v(out)", "v(in)"], sweep)


def test_return_times_and_leak_limit(tmp_path):
    return_tables(tmp_path)
    figures = dict(measure.rfreturn(tmp_path))
    assert figures["return_0p06_us"] == pytest.approx(10 * math.log(6), rel=0.01)
    assert figures["return_0p6_us"] == pytest.approx(0.59 / 6e3 * 1e6, rel=0.01)
    assert figures["leak_limit_na"] == pytest.approx(5, rel=0.01)
    assert figures["rate_limit_khz"] == pytest.approx(5e-9 / 0.6e-12 * 1e-3, rel=0.01)


def test_return_at_half_the_current_takes_twice_as_long(tmp_path):
    return_tables(tmp_path, slope=3e3, resistance=4e7)
    figures = dict(measure.rfreturn(tmp_path))
    assert figures["return_0p6_us"] == pytest.approx(0.59 / 3e3 * 1e6, rel=0.01)
    assert figures["leak_limit_na"] == pytest.approx(2.5, rel=0.01)


def test_return_of_a_step_of_the_wrong_sign_fails(tmp_path):
    return_tables(tmp_path, small=-0.06)
    with pytest.raises(MeasureError):
        measure.rfreturn(tmp_path)


def test_return_that_never_settles_fails(tmp_path):
    return_tables(tmp_path, slope=5e2)
    with pytest.raises(MeasureError):
        measure.rfreturn(tmp_path)


def test_return_without_the_sweep_fails(tmp_path):
    return_tables(tmp_path)
    (tmp_path / "rfleak.txt").unlink()
    with pytest.raises(MeasureError):
        measure.rfreturn(tmp_path)


# pile-up

def pileup_tables(path, first=0.6, second_30=0.57, second_50=0.6, tau=5e-9, slope=6e3):
    for gap, second in ((30e-6, second_30), (50e-6, second_50)):
        edges = ((10e-6, first), (10e-6 + gap, second))
        stop = 10.5e-6 + gap
        coarse = [index * 100e-9 for index in range(int(stop / 100e-9) + 1)]
        fine = [edge + index * 0.5e-9 for edge, _ in edges for index in range(-20, 800)]
        rows = []
        for t in sorted(set(coarse + fine)):
            out = 0.95
            for edge, amplitude in edges:
                if t > edge:
                    # linear return at rf's current limit, never past the baseline
                    out -= max(0.0, amplitude * (1 - math.exp(-(t - edge) / tau)) - slope * (t - edge))
            rows.append((t, out))
        write_table(path / f"pileup_{gap * 1e6:.0f}us.txt", ["time", "v(out)"], rows)


def test_pileup_ratios_from_each_baseline(tmp_path):
    pileup_tables(tmp_path)
    figures = dict(measure.pileup(tmp_path))
    assert figures["gain_first_mv_fc"] == pytest.approx(1.0, rel=0.01)
    assert figures["ratio_30us"] == pytest.approx(0.95, rel=0.005)
    assert figures["ratio_50us"] == pytest.approx(1.0, rel=0.005)


def test_pileup_second_pulse_larger_reads_above_one(tmp_path):
    pileup_tables(tmp_path, first=0.3, second_30=0.6, second_50=0.15)
    figures = dict(measure.pileup(tmp_path))
    assert figures["gain_first_mv_fc"] == pytest.approx(0.5, rel=0.01)
    assert figures["ratio_30us"] == pytest.approx(2.0, rel=0.01)
    assert figures["ratio_50us"] == pytest.approx(0.5, rel=0.01)


def test_pileup_rising_step_fails(tmp_path):
    pileup_tables(tmp_path, second_50=-0.1)
    with pytest.raises(MeasureError):
        measure.pileup(tmp_path)


def test_pileup_missing_run_fails(tmp_path):
    pileup_tables(tmp_path)
    (tmp_path / "pileup_50us.txt").unlink()
    with pytest.raises(MeasureError):
        measure.pileup(tmp_path)


# supply rejection

def supply_tables(path, out_gain=0.4, corner=100e3, vcm_gain=0.05, moves=(-0.008, 0.003), stop=10e6):
    rows = []
    for index in range(int(round(20 * math.log10(stop / 1e3))) + 1):
        f = 1e3 * 10 ** (index / 20)
        out = out_gain / complex(1, f / corner)
        rows.append((f, out.real, out.imag, vcm_gain, 0.0))
    write_table(path / "supply_ac.txt", ["frequency", "v(out)", "v(out)", "vcm", "vcm"], rows)
    step = []
    for index in range(4001):
        t = index * 10e-9
        out = 0.95
        if t > 10e-6:
            out += moves[0] * math.exp(-(t - 10e-6) / 5e-6) + moves[1] * (1 - math.exp(-(t - 10e-6) / 20e-6))
        step.append((t, out))
    write_table(path / "supply_step.txt", ["time", "v(out)"], step)


def test_supply_gains_and_step(tmp_path):
    supply_tables(tmp_path)
    figures = dict(measure.supply(tmp_path))
    assert figures["vdd_to_out_10khz_db"] == pytest.approx(20 * math.log10(0.4 / abs(complex(1, 0.1))), abs=0.05)
    assert figures["vdd_to_out_1mhz_db"] == pytest.approx(20 * math.log10(0.4 / abs(complex(1, 10))), abs=0.05)
    assert figures["vdd_to_vcm_10khz_db"] == pytest.approx(20 * math.log10(0.05), abs=0.01)
    assert figures["step_out_mv"] < 0
    assert figures["step_out_abs_mv"] == pytest.approx(abs(figures["step_out_mv"]))
    assert 6.5 < figures["step_out_abs_mv"] < 8.0


def test_supply_step_keeps_the_larger_move_of_either_sign(tmp_path):
    supply_tables(tmp_path, moves=(-0.002, 0.012))
    figures = dict(measure.supply(tmp_path))
    assert figures["step_out_mv"] > 0
    assert 8.0 < figures["step_out_mv"] < 12.0


def test_supply_sweep_short_of_1mhz_fails(tmp_path):
    supply_tables(tmp_path, stop=500e3)
    with pytest.raises(MeasureError):
        measure.supply(tmp_path)


def test_supply_real_column_fails(tmp_path):
    supply_tables(tmp_path)
    text = (tmp_path / "supply_ac.txt").read_text().split("\n")
    text[0] = "frequency v(out) v(out) vcm other"
    (tmp_path / "supply_ac.txt").write_text("\n".join(text))
    with pytest.raises(MeasureError):
        measure.supply(tmp_path)


def test_supply_garbled_step_fails(tmp_path):
    supply_tables(tmp_path)
    (tmp_path / "supply_step.txt").write_text("time v(out)\n0 0.95\n1e-6 nan?\n")
    with pytest.raises(MeasureError):
        measure.supply(tmp_path)


# overshoot and the quarter range

def ringing_step(amplitude, overshoot_share, edge=20e-9, stop=400e-9, base=0.95, points=8001, droop=0.0):
    """A falling step with one overshoot bump that peaks 15 ns after the edge at overshoot_share of
    the step, and a slow linear droop back towards base."""
    rows = []
    for index in range(points):
        t = index * stop / (points - 1)
        out = base
        if t > edge:
            age = t - edge
            settled = amplitude * (1 - droop * age / stop)
            bump = overshoot_share * (age / 15e-9) * math.exp(1 - age / 15e-9)
            out -= settled * (1 - math.exp(-age / 1e-9)) + amplitude * bump
        rows.append((t, out))
    return rows


def test_overshoot_of_a_clean_step_is_near_zero():
    time, out = zip(*ringing_step(0.24, 0.0))
    assert measure.overshoot(list(time), list(out), 20e-9) == pytest.approx(0.0, abs=0.01)


def test_overshoot_grows_with_the_ringing():
    small = measure.overshoot(*map(list, zip(*ringing_step(0.24, 0.01))), 20e-9)
    large = measure.overshoot(*map(list, zip(*ringing_step(0.24, 0.02))), 20e-9)
    assert small == pytest.approx(1.0, rel=0.1)
    assert large == pytest.approx(2.0, rel=0.1)


def test_overshoot_ignores_a_slow_droop():
    time, out = zip(*ringing_step(0.6, 0.0, droop=0.05))
    assert measure.overshoot(list(time), list(out), 20e-9) == pytest.approx(0.0, abs=0.05)


def range_tables(path, quarter=0.25, default=1.0, ringing=0.0, offsets=(0.04, 0.03), settle=2e-6):
    for name, charge, gain in (("0p24", 0.24, quarter), ("0p8", 0.8, quarter), ("2p4", 2.4, quarter),
                               ("0p6_lo", 0.6, quarter), ("0p6_default", 0.6, default)):
        write_table(path / f"range_{name}.txt", ["time", "v(out)"], ringing_step(charge * gain, ringing))
    rows = []
    for index in range(24501):
        t = index * 10e-9
        near, out = 0.95, 0.95
        for change, peak in zip((5e-6, 125e-6), offsets):
            if t > change:
                out += peak * math.exp(-(t - change) / settle) * (1 if change < 100e-6 else -1)
        rows.append((t, out, near))
    write_table(path / "range_toggle.txt", ["time", "v(out)", "v(in)"], rows)


def test_range_gains_ratio_and_settle(tmp_path):
    range_tables(tmp_path)
    figures = measure.gain_range(tmp_path)
    gains = [value for name, value in figures if name == "gain_lo_mv_fc"]
    assert gains == pytest.approx([0.25, 0.25, 0.25], rel=0.005)
    values = dict(figures)
    assert values["range_ratio"] == pytest.approx(4.0, rel=0.005)
    assert values["rise_lo_ns"] == pytest.approx(math.log(9), rel=0.05)
    assert values["overshoot_lo_pct"] == pytest.approx(0.0, abs=0.05)
    # 40 mV and 30 mV decaying with 2 us reach 10 mV after 2 us ln 4 and 2 us ln 3
    assert values["settle_rise_us"] == pytest.approx(2 * math.log(4), rel=0.01)
    assert values["settle_fall_us"] == pytest.approx(2 * math.log(3), rel=0.01)
    assert [value for name, value in figures if name == "settle_us"] == [values["settle_rise_us"], values["settle_fall_us"]]


def test_range_swapped_gains_read_a_quarter(tmp_path):
    range_tables(tmp_path, quarter=1.0, default=0.25)
    values = dict(measure.gain_range(tmp_path))
    assert values["range_ratio"] == pytest.approx(0.25, rel=0.005)


def test_range_overshoot_at_both_ends(tmp_path):
    range_tables(tmp_path, ringing=0.02)
    figures = measure.gain_range(tmp_path)
    both = [value for name, value in figures if name == "overshoot_lo_pct"]
    assert both == pytest.approx([2.0, 2.0], rel=0.1)


def test_range_offset_that_never_settles_fails(tmp_path):
    range_tables(tmp_path, settle=1e-3)
    with pytest.raises(MeasureError):
        measure.gain_range(tmp_path)


def test_range_rising_output_fails(tmp_path):
    range_tables(tmp_path, quarter=-0.25)
    with pytest.raises(MeasureError):
        measure.gain_range(tmp_path)


def test_range_garbled_run_fails(tmp_path):
    range_tables(tmp_path)
    (tmp_path / "range_2p4.txt").write_text("time v(out)\n0 0.95\nnot a number\n")
    with pytest.raises(MeasureError):
        measure.gain_range(tmp_path)


# noise in both ranges

def noise_files(path, default=(438e-6, 0.06), quarter=(190e-6, 0.015)):
    for suffix, (rms, step) in (("", default), ("_lo", quarter)):
        (path / f"noise_total{suffix}.txt").write_text(f"onoise_total = {rms:.6e}\n")
        time, out = exponential_step(-step, 3e-9)
        write_table(path / f"noise_gain{suffix}.txt", ["time", "v(out)"], list(zip(time, out)))


def test_noise_enc_in_both_ranges(tmp_path):
    noise_files(tmp_path)
    values = dict(measure.noise(tmp_path))
    # 0.06 V from 60 fC is 1 V/pC, so 438 uV rms is 438e-6 / 1e12 / 1.602e-19 electrons
    assert values["enc_e"] == pytest.approx(438e-6 / 1e12 / 1.602177e-19, rel=0.01)
    assert values["gain_lo_v_pc"] == pytest.approx(0.25, rel=0.01)
    assert values["enc_lo_e"] == pytest.approx(190e-6 / 0.25e12 / 1.602177e-19, rel=0.01)


def test_noise_without_the_quarter_range_fails(tmp_path):
    noise_files(tmp_path)
    (tmp_path / "noise_total_lo.txt").unlink()
    with pytest.raises(MeasureError):
        measure.noise(tmp_path)


def test_noise_garbled_total_fails(tmp_path):
    noise_files(tmp_path)
    (tmp_path / "noise_total_lo.txt").write_text("onoise_total = lots\n")
    with pytest.raises(MeasureError):
        measure.noise(tmp_path)


# supply power in both ranges

def power_tables(path, currents=(1.28e-3, 1.68e-3), vdd=1.8):
    for suffix, current in zip(("", "_lo"), currents):
        rows = [(index * 10e-9, vdd, -current) for index in range(2001)]
        write_table(path / f"power{suffix}.txt", ["time", "v(vdd)", "i(vdd)"], rows)


def test_power_in_both_ranges(tmp_path):
    power_tables(tmp_path)
    values = dict(measure.power(tmp_path))
    assert values["supply_mw"] == pytest.approx(1.28e-3 * 1.8 * 1e3, rel=1e-6)
    assert values["supply_lo_ma"] == pytest.approx(1.68, rel=1e-6)


def test_power_without_the_quarter_range_fails(tmp_path):
    power_tables(tmp_path)
    (tmp_path / "power_lo.txt").unlink()
    with pytest.raises(MeasureError):
        measure.power(tmp_path)


# peak detector on the frontend

def crrc(t, edge, amplitude, tau=1e-6):
    """SHAPED's fall below its baseline, an ideal CR-RC of amplitude at its peak."""
    x = (t - edge) / tau
    return amplitude * x * math.exp(1 - x) if x > 0 else 0.0


def peak_tables(path, steps=(0.06, 0.2, 0.6, 0.59), share=1.0, droop=0.0, reset_tau=0.3e-6, base=0.95, offset=0.004,
                skip=None):
    """PEAK follows SHAPED down, holds share of its step with a linear droop, and returns to its reset
    level with reset_tau once PD_RST rises at 34 us."""
    names = ("peak_0p06", "peak_0p2", "peak_0p6", "peak_code15")
    time = [index * 5e-9 for index in range(8001)]
    for name, amplitude in zip(names, steps):
        if name == skip:
            continue
        rows = []
        for t in time:
            shaped = base - crrc(t, 10e-6, amplitude)
            held = base + offset
            if t > 10e-6:
                peak_time = min(t, 11e-6)
                held -= share * crrc(peak_time, 10e-6, amplitude) + droop * max(0.0, t - 11e-6) / 20e-6
            if t > 34e-6:
                held = base + offset + (held - base - offset) * math.exp(-(t - 34e-6) / reset_tau)
            rows.append((t, shaped, held))
        write_table(path / f"{name}.txt", ["time", "v(shaped)", "v(peak)"], rows)


def test_peak_ratio_droop_and_reset(tmp_path):
    peak_tables(tmp_path, share=1.0, droop=1e-3)
    figures = measure.peak(tmp_path)
    ratios = [value for name, value in figures if name == "peak_ratio"]
    assert len(ratios) == 4
    # the reading 3 us after the charge carries 2/20 of the droop
    assert ratios[0] == pytest.approx(1 + 0.1e-3 / 0.06, rel=1e-3)
    assert ratios[2] == pytest.approx(1 + 0.1e-3 / 0.6, rel=1e-3)
    values = dict(figures)
    assert values["droop_mv"] == pytest.approx(-1.0, abs=0.01)
    assert values["droop_abs_mv"] == pytest.approx(1.0, abs=0.01)
    # 0.6 V back to within 2 mV with a 0.3 us time constant
    assert values["reset_us"] == pytest.approx(0.3 * math.log(0.6 / 2e-3), rel=0.02)


def test_peak_half_held_reads_half(tmp_path):
    peak_tables(tmp_path, share=0.5)
    ratios = [value for name, value in measure.peak(tmp_path) if name == "peak_ratio"]
    assert ratios == pytest.approx([0.5] * 4, rel=1e-3)


def test_peak_slow_reset_reads_longer(tmp_path):
    peak_tables(tmp_path, reset_tau=0.6e-6)
    assert dict(measure.peak(tmp_path))["reset_us"] == pytest.approx(0.6 * math.log(0.6 / 2e-3), rel=0.02)


def test_peak_droop_upward_keeps_its_sign(tmp_path):
    peak_tables(tmp_path, droop=-3e-3)
    values = dict(measure.peak(tmp_path))
    assert values["droop_mv"] == pytest.approx(3.0, abs=0.01)


def test_peak_rising_shaped_fails(tmp_path):
    peak_tables(tmp_path, steps=(-0.06, 0.2, 0.6, 0.59))
    with pytest.raises(MeasureError):
        measure.peak(tmp_path)


def test_peak_missing_code15_run_fails(tmp_path):
    peak_tables(tmp_path, skip="peak_code15")
    with pytest.raises(MeasureError):
        measure.peak(tmp_path)


def fronttest_table(path, wrong=None, reset_late=False, move=0.0):
    """PEAK through the test sequence: reset in cycles 31 to 38 of each code, a held step of
    39.3 mV a code from cycle 1, and move added to the hold after the falling INJ edge."""
    wrong = wrong or {}
    start, step, rows, level = 13.5e-6, 20e-9, [], 0.95
    for index in range(int(640e-6 / step) + 1):
        t = index * step
        code = int((t - start) // 40e-6) + 1 if t >= start else 0
        cycle = (t - start) % 40e-6 / 1e-6 if t >= start else -1
        high = t >= start and code <= 15 and cycle < 20
        inj0 = 1.8 if high and code % 2 else 0.0
        test_pin = 1.8 if t >= 10.25e-6 else 0.0
        reset = t >= start and code <= 15 and 31 <= cycle < (40 if reset_late else 39)
        held = level
        if t >= start and code <= 15 and 1 <= cycle < 31:
            held = level - 0.0393 * code * wrong.get(code, 1) - (move if cycle >= 21 else 0.0)
        rows.append((t, held, level, inj0, test_pin, 1.8 if reset else 0.0))
    write_table(path / "fronttest.txt", ["time", "v(peak)", "v(shaped)", "v(inj0)", "v(test_pin)", "v(pdrst)"], rows)


def test_fronttest_errors_against_code_15(tmp_path):
    fronttest_table(tmp_path, wrong={4: 1.04, 9: 0.97}, move=1e-3)
    values = measure.fronttest(tmp_path)
    errors = [value for name, value in values if name == "peak_error_pct"]
    assert len(errors) == 15
    assert errors[3] == pytest.approx(4, abs=0.05)
    assert errors[8] == pytest.approx(-3, abs=0.05)
    assert errors[0] == pytest.approx(0, abs=0.05)
    figures = dict(values)
    assert figures["code15_step_mv"] == pytest.approx(15 * 39.3, rel=1e-3)
    assert figures["hold_move_mv"] == pytest.approx(-1.0, abs=0.01)


def test_fronttest_reset_over_the_edge_fails(tmp_path):
    fronttest_table(tmp_path, reset_late=True)
    with pytest.raises(MeasureError):
        measure.fronttest(tmp_path)


def test_fronttest_garbled_table_fails(tmp_path):
    fronttest_table(tmp_path)
    text = (tmp_path / "fronttest.txt").read_text().split("\n")
    text[500] = text[500].replace("e", "x", 1)
    (tmp_path / "fronttest.txt").write_text("\n".join(text))
    with pytest.raises(MeasureError):
        measure.fronttest(tmp_path)


def test_frontpower(tmp_path):
    time = [index * 10e-9 for index in range(2001)]
    write_table(tmp_path / "power.txt", ["time", "v(vdd)", "i(vdd)"], [(t, 1.8, -1.5e-3) for t in time])
    values = dict(measure.frontpower(tmp_path))
    assert values["supply_mw"] == pytest.approx(2.7, rel=1e-6)
    assert values["supply_ma"] == pytest.approx(1.5, rel=1e-6)


def test_frontpower_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.frontpower(tmp_path)


def startup_table(path, shaped_tau=1e-3, peak_tau=0.5e-3, stop=10.5e-3):
    time = [index * 1e-6 for index in range(int(stop / 1e-6) + 1)]
    rows = [(t, 0.95 - 0.5 * math.exp(-t / shaped_tau), 0.96 - 0.5 * math.exp(-t / peak_tau)) for t in time]
    write_table(path / "startup.txt", ["time", "v(shaped)", "v(peak)"], rows)


def test_frontstartup_takes_the_later_of_the_two(tmp_path):
    startup_table(tmp_path, shaped_tau=1e-3, peak_tau=0.5e-3)
    values = dict(measure.frontstartup(tmp_path))
    assert values["shaped_ready_ms"] == pytest.approx(math.log(0.5 / 10e-3), rel=0.01)
    assert values["peak_ready_ms"] == pytest.approx(0.5 * math.log(0.5 / 2e-3), rel=0.01)
    assert values["ready_ms"] == values["shaped_ready_ms"]
    startup_table(tmp_path, shaped_tau=0.2e-3, peak_tau=0.8e-3)
    values = dict(measure.frontstartup(tmp_path))
    assert values["ready_ms"] == values["peak_ready_ms"]


def test_frontstartup_that_never_settles_fails(tmp_path):
    startup_table(tmp_path, shaped_tau=8e-3)
    with pytest.raises(MeasureError):
        measure.frontstartup(tmp_path)

# peak detector loop

def integrator_loop(frequency, unity=2e6, pole=5e6):
    return [unity / (1j * f) / (1 + 1j * f / pole) for f in frequency]


def peakloop_tables(path, scale=1.0, sign=1, offset=0.004, drop=None):
    frequency = [10 ** (3 + index / 20) for index in range(121)]
    for mode in ("armed", "reset"):
        for level in ("0.95", "0.3", "0.17"):
            gain = [sign * scale * value for value in integrator_loop(frequency)]
            # a series source of 1 V between driver and load: driver - load = 1
            rows = []
            for f, loop in zip(frequency, gain):
                load = -1 / (1 + loop)
                driver = load + 1
                rows.append((f, driver.real, driver.imag, load.real, load.imag))
            write_table(path / f"peakloop_{mode}_{level}.txt", ["frequency", "driver", "driver", "load", "load"], rows)
            shaped = float(level)
            (path / f"peakloop_op_{mode}_{level}.txt").write_text(f"v(peak) = {shaped + offset:.6e}\nv(shaped) = {shaped:.6e}\n")
    if drop:
        (path / drop).unlink()


def expected_margin(unity=2e6, pole=5e6):
    low, high = 1e4, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(integrator_loop([middle], unity, pole)[0]) > 1:
            low = middle
        else:
            high = middle
    return low, 90 - math.degrees(math.atan(low / pole))


def test_peakloop_margin_of_an_integrator_with_one_pole(tmp_path):
    peakloop_tables(tmp_path)
    figures = dict(measure.peakloop(tmp_path))
    crossover, margin = expected_margin()
    assert figures["pm_armed_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["pm_reset_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["crossover_armed_0p3_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
    assert figures["offset_reset_0p17_mv"] == pytest.approx(4, rel=0.001)


def test_peakloop_twice_the_gain_loses_margin(tmp_path):
    peakloop_tables(tmp_path, scale=2)
    figures = dict(measure.peakloop(tmp_path))
    _, margin = expected_margin(unity=4e6)
    assert figures["pm_armed_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["pm_armed_deg"] < expected_margin()[1] - 10


def test_peakloop_wrong_sign_reads_a_negative_margin(tmp_path):
    peakloop_tables(tmp_path, sign=-1)
    assert dict(measure.peakloop(tmp_path))["pm_reset_deg"] < 0


def test_peakloop_open_loop_at_the_operating_point_fails(tmp_path):
    peakloop_tables(tmp_path, offset=0.3)
    with pytest.raises(MeasureError):
        measure.peakloop(tmp_path)


def test_peakloop_missing_level_fails(tmp_path):
    peakloop_tables(tmp_path, drop="peakloop_reset_0.17.txt")
    with pytest.raises(MeasureError):
        measure.peakloop(tmp_path)


def test_peakloop_garbled_table_fails(tmp_path):
    peakloop_tables(tmp_path)
    (tmp_path / "peakloop_armed_0.3.txt").write_text("frequency driver driver load load\n1e3 1 0 x 0\n")
    with pytest.raises(MeasureError):
        measure.peakloop(tmp_path)


# peak detector on its own



def peakblock_tables(path, gain=1.0, droop=50.0, tau=0.3e-6, drop=None, release=0.01, armed_at=8e-6,
                     steps=("0.06", "0.2", "0.6", "0.7")):
    reset_level = 0.947
    for step in steps:
        height = float(step)
        rows, lowest, level = [], 0.95, reset_level
        for index in range(4001):
            t = index * 10e-9
            shaped = 0.95 - crrc(t, 9e-6, height) + crrc(t, 20e-6, 0.6)
            pd_rst = 1.8 if t < armed_at or t >= 31.5e-6 else 0.0
            if armed_at <= t < 31.5e-6:
                lowest = min(lowest, shaped)
                settled = release * (1 - math.exp(-(t - armed_at) / 50e-9))
                level = (reset_level - settled + gain * (lowest - 0.95)
                         - (droop * (t - 10e-6) if t > 10e-6 else 0.0))
                held = level
            elif t >= 31.5e-6:
                level = reset_level - (reset_level - held) * math.exp(-(t - 31.5e-6) / tau)
            rows.append((t, level, shaped, pd_rst))
        write_table(path / f"peakblock_{step}.txt", ["time", "v(peak)", "v(shaped)", "v(pd_rst)"], rows)
    if drop:
        (path / drop).unlink()


def test_peakblock_known_answer(tmp_path):
    peakblock_tables(tmp_path)
    figures = measure.peakblock(tmp_path)
    values = dict(figures)
    ratios = [value for name, value in figures if name == "step_ratio"]
    assert len(ratios) == 3
    assert ratios == pytest.approx([1.0, 1.0, 1.0], abs=0.002)
    assert values["droop_0p2_mv"] == pytest.approx(50 * 20e-6 * 1000, rel=0.01)
    assert abs(values["lift_move_0p6_mv"]) < 0.35
    # the return starts from the held level less the droop up to the edge
    start = 0.2 + 0.01 + 50 * 21.5e-6
    assert values["settle_0p2_us"] == pytest.approx(0.3 * math.log(start / 0.002), rel=0.03)


def test_peakblock_step_read_from_the_armed_level(tmp_path):
    peakblock_tables(tmp_path, release=0.02)
    values = dict(measure.peakblock(tmp_path))
    assert values["step_ratio_0p06"] == pytest.approx(1.0, abs=0.002)
    assert values["release_drop_0p06_mv"] == pytest.approx(20.0, abs=0.1)


def test_peakblock_still_reset_before_the_pulse_fails(tmp_path):
    peakblock_tables(tmp_path, armed_at=9.5e-6)
    with pytest.raises(MeasureError):
        measure.peakblock(tmp_path)


def test_peakblock_half_the_step_reads_half(tmp_path):
    peakblock_tables(tmp_path, gain=0.5)
    ratios = [value for name, value in measure.peakblock(tmp_path) if name == "step_ratio"]
    assert ratios == pytest.approx([0.5, 0.5, 0.5], abs=0.002)


def test_peakblock_rising_peak_reads_negative(tmp_path):
    peakblock_tables(tmp_path, gain=-1.0)
    assert dict(measure.peakblock(tmp_path))["step_ratio_0p06"] == pytest.approx(-1.0, abs=0.002)


def test_peakblock_return_that_never_settles_fails(tmp_path):
    peakblock_tables(tmp_path, tau=5e-6)
    with pytest.raises(MeasureError):
        measure.peakblock(tmp_path)


def test_peakblock_missing_step_fails(tmp_path):
    peakblock_tables(tmp_path, drop="peakblock_0.6.txt")
    with pytest.raises(MeasureError):
        measure.peakblock(tmp_path)


def test_peakblock_garbled_table_fails(tmp_path):
    peakblock_tables(tmp_path)
    (tmp_path / "peakblock_0.2.txt").write_text("time v(peak) v(shaped) v(pd_rst)\n0 0.9 0.95 1.8\n1e-8 0.9 ?? 1.8\n")
    with pytest.raises(MeasureError):
        measure.peakblock(tmp_path)

# shaper

def cr_rc(t, edge, amplitude, tau=1e-6, slow=0.0, slow_tau=7e-6):
    """An ideal CR-RC pulse falling by amplitude at its peak, tau after edge, and a slow tail of
    slow times the peak that decays with slow_tau, as a pole-zero error leaves."""
    if t <= edge:
        return 0.0
    age = (t - edge) / tau
    return -amplitude * (age * math.exp(1 - age) + slow * (1 - math.exp(-age)) * math.exp(-(t - edge) / slow_tau))


def shaper_table(path, charge, gain=1.0, stop=30.1e-6, pair=False, slow=0.0, base=0.95, step=5e-9):
    rows = []
    for index in range(int(stop / step) + 1):
        t = index * step
        out = base - (charge * gain * (1 - math.exp(-(t - 20e-9) / 4e-9)) if t > 20e-9 else 0.0)
        shaped = base + cr_rc(t, 20e-9, charge * gain, slow=slow)
        if pair:
            shaped += cr_rc(t, 10.02e-6, charge * gain * pair, slow=slow)
        rows.append((t, out, shaped))
    write_table(path, ["time", "v(out)", "v(shaped)"], rows)


def shaper_tables(path, gain=1.0, quarter=0.25, slow=0.0, pair=1.0):
    for name, charge, scale, stop in (("0p06", 0.06, gain, 30.1e-6), ("0p2", 0.2, gain, 3e-6), ("0p6", 0.6, gain, 30.1e-6),
                                      ("lo_0p24", 0.24, quarter, 30.1e-6), ("lo_2p4", 2.4, quarter, 30.1e-6)):
        shaper_table(path / f"shaped_{name}.txt", charge, scale, stop, slow=slow)
    shaper_table(path / "shaped_pair.txt", 0.06, gain, 13e-6, pair=pair, slow=slow)


def test_shaped_known_pulse(tmp_path):
    shaper_tables(tmp_path)
    figures = measure.shaped(tmp_path)
    values = dict(figures)
    gains = [value for name, value in figures if name == "shaped_gain_mv_fc"]
    assert gains == pytest.approx([1.0, 1.0, 1.0], rel=0.001)
    assert [value for name, value in figures if name == "gain_mv_fc"] == pytest.approx([1.0, 1.0, 1.0], rel=0.001)
    assert [value for name, value in figures if name == "peaking_us"] == pytest.approx([1.0, 1.0, 1.0], abs=0.01)
    assert values["shaped_gain_lo_mv_fc"] == pytest.approx(0.25, rel=0.001)
    assert values["linearity"] == pytest.approx(1.0, abs=1e-4)
    # the ideal shape is (t / tau) e^(1 - t / tau): 10 e^-9 at 10 us and 8 e^-7 at 8 us
    assert values["tail_pct"] == pytest.approx(100 * 10 * math.exp(-9), rel=0.01)
    assert values["return_pct"] == pytest.approx(100 * 8 * math.exp(-7), rel=0.01)
    assert values["pair_ratio"] == pytest.approx(1 + 11 * math.exp(-10), abs=1e-4)
    assert values["rise_ns"] == pytest.approx(4 * math.log(9), rel=0.02)


def test_shaped_half_gain_and_a_slow_tail(tmp_path):
    shaper_tables(tmp_path, gain=0.5, slow=0.02)
    values = dict(measure.shaped(tmp_path))
    assert values["shaped_gain_mv_fc"] == pytest.approx(0.5, rel=0.02)
    # 2 % of the peak decaying with 7 us reads 2 e^(-10/7) % at 10 us
    assert values["tail_pct"] == pytest.approx(2 * math.exp(-10 / 7) + 0.12, rel=0.05)
    assert values["tail_0p06_pct"] == pytest.approx(values["tail_lo_2p4_pct"], rel=0.01)


def test_shaped_second_pulse_read_from_the_first_baseline(tmp_path):
    shaper_tables(tmp_path, pair=0.9)
    assert dict(measure.shaped(tmp_path))["pair_ratio"] == pytest.approx(0.9 + 11 * math.exp(-10), abs=1e-3)


def test_shaped_rising_output_fails(tmp_path):
    shaper_tables(tmp_path, gain=-1.0)
    with pytest.raises(MeasureError):
        measure.shaped(tmp_path)


def test_shaped_drifting_baseline_fails(tmp_path):
    shaper_tables(tmp_path)
    table = measure.read_table(tmp_path / "shaped_0p06.txt")
    rows = [(t, o, s + (0.005 * (1 - t / 20e-9) if t < 20e-9 else 0)) for t, o, s in zip(table["time"], table["v(out)"], table["v(shaped)"])]
    write_table(tmp_path / "shaped_0p06.txt", ["time", "v(out)", "v(shaped)"], rows)
    with pytest.raises(MeasureError):
        measure.shaped(tmp_path)


def test_shaped_missing_quarter_range_fails(tmp_path):
    shaper_tables(tmp_path)
    (tmp_path / "shaped_lo_2p4.txt").unlink()
    with pytest.raises(MeasureError):
        measure.shaped(tmp_path)


def test_tail_alone(tmp_path):
    rows = [(t, 0.95 + cr_rc(t, 20e-9, 0.06, slow=0.03)) for t in (index * 5e-9 for index in range(6021))]
    write_table(tmp_path / "tail.txt", ["time", "v(shaped)"], rows)
    values = dict(measure.tail(tmp_path))
    assert values["tail_pct"] == pytest.approx(3 * math.exp(-10 / 7) + 0.12, rel=0.05)
    assert values["shaped_gain_mv_fc"] == pytest.approx(1.0, rel=0.03)
    (tmp_path / "tail.txt").write_text("time v(shaped)\n0 0.95\n1e-9 -\n")
    with pytest.raises(MeasureError):
        measure.tail(tmp_path)


def shaper_loop_tables(path, swap=False):
    frequency = [10 ** (2 + index / 20) for index in range(141)]
    for name, pole2 in (("a1", 20e6), ("a2", 60e6)):
        gain = two_pole(frequency, 1000, 1e4, pole2)
        if swap and name == "a2":
            gain = [-value for value in gain]
        zo, zl = 2e3, 1e5
        rows_voltage, rows_current = [], []
        for f, value in zip(frequency, gain):
            load = -1 / ((value + 1) + zo / zl)
            injected = 1 / ((value + 1) / zo + 1 / zl)
            through = -(value + 1) * injected / zo
            driver = load + 1
            rows_voltage.append((f, driver.real, driver.imag, load.real, load.imag))
            rows_current.append((f, through.real, through.imag))
        write_table(path / f"shaperloop_{name}_voltage.txt", ["frequency", "driver", "driver", "load", "load"], rows_voltage)
        write_table(path / f"shaperloop_{name}_current.txt", ["frequency", "through", "through"], rows_current)


def test_shaperloop_margins(tmp_path):
    shaper_loop_tables(tmp_path)
    values = dict(measure.shaperloop(tmp_path))
    frequency = [10 ** (2 + index / 20) for index in range(141)]
    for name, pole2 in (("a1", 20e6), ("a2", 60e6)):
        loop = [value * 1e5 / (1e5 + 2e3) for value in two_pole(frequency, 1000, 1e4, pole2)]
        assert values[f"pm_{name}_deg"] == pytest.approx(measure.phase_margin(frequency, loop)["margin"], abs=0.01)
    assert values["pm_a1_deg"] < values["pm_a2_deg"]


def test_shaperloop_positive_feedback_fails(tmp_path):
    shaper_loop_tables(tmp_path, swap=True)
    with pytest.raises(MeasureError):
        measure.shaperloop(tmp_path)


def test_shaperloop_missing_run_fails(tmp_path):
    shaper_loop_tables(tmp_path)
    (tmp_path / "shaperloop_a2_current.txt").unlink()
    with pytest.raises(MeasureError):
        measure.shaperloop(tmp_path)


def noise_raw(path, parts):
    names = ["v(onoise_total)"] + [name for name, _ in parts]
    values = [math.sqrt(sum(value ** 2 for _, value in parts))] + [value for _, value in parts]
    lines = ["Title: noise", "Plotname: Integrated Noise", "Flags: real", f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines += ["Values:", f" 0\t{values[0]:.9e}"] + [f"\t{value:.9e}" for value in values[1:]]
    (path / "shapednoise_parts.raw").write_text("\n".join(lines) + "\n")


SHAPER_CELLS = """.subckt aegcsa_channel VDD VSS IREF IN OUT FAR BUF_EN INJ0 INJ1 INJ2 INJ3 GAIN_LO VCM VRF IBSH IBPK
X0 xamp_y vcm xamp_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 w=10 l=0.5
X1 OUT vrf IN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
X2 xbias_vbn xbias_vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends
.subckt aegcsa_shaper VDD VSS IBIAS VCM VRF OUT SHAPED
XRS1 RS1 VG VSS sky130_fd_pr__res_high_po_0p35 L=61 mult=1 m=1
XM21 X2 VI T2 VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=40 nf=4
+ mult=1 m=1
.ends
.subckt aegcsa_peak VDD VSS IBIAS SHAPED PD_RST PEAK
XM5 X SHAPED T VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=10
.ends
"""


def shapednoise_files(path, parts, total=None, gain=1.0):
    noise_raw(path, parts)
    rms = total if total is not None else math.sqrt(sum(value ** 2 for _, value in parts))
    (path / "shapednoise_total.txt").write_text(f"onoise_total = {rms:.9e}\n")
    rows = [(t, 0.95 + cr_rc(t, 20e-9, 0.06 * gain)) for t in (index * 5e-9 for index in range(601))]
    write_table(path / "shapednoise_gain.txt", ["time", "v(shaped)"], rows)
    (path / "cells.spice").write_text(SHAPER_CELLS)


NOISE_PARTS = [("v(onoise_total.m.xdut.xchannel.x0.msky130_fd_pr__nfet_01v8_lvt)", 60e-6),
               ("v(onoise_total.m.xdut.xchannel.x1.msky130_fd_pr__pfet_01v8_lvt)", 30e-6),
               ("v(onoise_total.m.xdut.xchannel.x2.msky130_fd_pr__nfet_01v8)", 40e-6),
               ("v(onoise_total_r.xdut.xshaper.xrs1.x0.rbody)", 100e-6),
               ("v(onoise_total_r.xdut.xshaper.xrs1.x0.rhead)", 20e-6),
               ("v(onoise_total.m.xdut.xshaper.xm21.msky130_fd_pr__nfet_01v8_lvt)", 50e-6),
               ("v(onoise_total.m.xdut.xpeak.xm5.msky130_fd_pr__pfet_01v8_lvt)", 10e-6)]


def test_shapednoise_enc_and_groups(tmp_path):
    shapednoise_files(tmp_path, NOISE_PARTS)
    values = dict(measure.shapednoise(tmp_path))
    rms = math.sqrt(sum(value ** 2 for _, value in NOISE_PARTS))
    assert values["enc_e"] == pytest.approx(rms / 1e12 / 1.602177e-19, rel=0.01)
    assert values["enc_rs_e"] == pytest.approx(math.hypot(100e-6, 20e-6) / 1e12 / 1.602177e-19, rel=0.01)
    assert values["enc_csa_pair_e"] == pytest.approx(60e-6 / 1e12 / 1.602177e-19, rel=0.01)
    assert values["enc_rf_e"] == pytest.approx(30e-6 / 1e12 / 1.602177e-19, rel=0.01)
    assert values["enc_bias_chain_e"] == pytest.approx(40e-6 / 1e12 / 1.602177e-19, rel=0.01)
    assert values["enc_a2_e"] == pytest.approx(50e-6 / 1e12 / 1.602177e-19, rel=0.01)
    assert values["enc_peak_e"] == pytest.approx(10e-6 / 1e12 / 1.602177e-19, rel=0.01)


def test_shapednoise_half_gain_doubles_the_enc(tmp_path):
    shapednoise_files(tmp_path, NOISE_PARTS, gain=0.5)
    rms = math.sqrt(sum(value ** 2 for _, value in NOISE_PARTS))
    assert dict(measure.shapednoise(tmp_path))["enc_e"] == pytest.approx(rms / 0.5e12 / 1.602177e-19, rel=0.01)


def test_shapednoise_parts_short_of_the_total_fail(tmp_path):
    shapednoise_files(tmp_path, NOISE_PARTS, total=300e-6)
    with pytest.raises(MeasureError):
        measure.shapednoise(tmp_path)


def test_shapednoise_garbled_raw_fails(tmp_path):
    shapednoise_files(tmp_path, NOISE_PARTS)
    text = (tmp_path / "shapednoise_parts.raw").read_text().replace("No. Variables: 8", "No. Variables: 9")
    (tmp_path / "shapednoise_parts.raw").write_text(text)
    with pytest.raises(MeasureError):
        measure.shapednoise(tmp_path)
