import math
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def sweep(start=1e3, decades=6.3, per_decade=20):
    return [start * 10 ** (index / per_decade) for index in range(int(decades * per_decade) + 1)]


def open_loop(frequency, a0, f1, fz=None, f2=None, f3=None):
    gains = []
    for f in frequency:
        s = 1j * f
        gain = a0 / (1 + s / f1)
        if fz:
            gain *= 1 + s / fz
        for pole in (f2, f3):
            if pole:
                gain /= 1 + s / pole
        gains.append(gain)
    return gains


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# amplifier

def test_single_pole_comes_back():
    frequency = sweep()
    result = fit.amplifier_fit(frequency, open_loop(frequency, 1000, 1e5))
    assert result["a0"] == pytest.approx(1000, rel=0.01)
    assert result["f1"] == pytest.approx(1e5, rel=0.01)
    # whatever the zero and the further poles do, they leave the band's response alone
    fitted = open_loop(frequency, result["a0"], result["f1"], result["fz"], result["f2"], result["f3"])
    for value, wanted in zip(fitted, open_loop(frequency, 1000, 1e5)):
        if abs(wanted) >= 0.3:
            assert abs(value / wanted - 1) < 0.01


def test_zero_and_poles_come_back():
    frequency = sweep()
    result = fit.amplifier_fit(frequency, open_loop(frequency, 460, 2.4e5, 8e7, 2.3e8, 6e8))
    for key, wanted in (("a0", 460), ("f1", 2.4e5), ("fz", 8e7), ("f2", 2.3e8), ("f3", 6e8)):
        assert result[key] == pytest.approx(wanted, rel=0.01)


def test_inverting_gain_fails():
    frequency = sweep()
    with pytest.raises(MeasureError):
        fit.amplifier_fit(frequency, [-value for value in open_loop(frequency, 460, 2.4e5)])


def test_gain_without_phase_fails():
    table = fit.read_table(CASES / "model_gain_real.txt")
    with pytest.raises(MeasureError):
        fit.amplifier_fit(table["frequency"], table["gain"])


def test_gain_that_never_falls_fails():
    frequency = sweep(decades=2)
    with pytest.raises(MeasureError):
        fit.amplifier_fit(frequency, open_loop(frequency, 1000, 1e5))


# capacitance, conductance and dc curves

def test_capacitance_and_conductance():
    frequency = [1e6, 1.5e6, 2e6]
    current = [1 / 7e6 + 2j * math.pi * f * 0.9e-12 for f in frequency]
    assert fit.capacitance(frequency, current, 1e6) == pytest.approx(0.9e-12, rel=1e-9)
    assert fit.conductance(frequency, current, 2e6) == pytest.approx(1 / 7e6, rel=1e-9)
    with pytest.raises(MeasureError):
        fit.capacitance(frequency, [abs(value) for value in current], 1e6)


def test_current_limit_comes_back():
    voltage = [-0.75 + 0.005 * index for index in range(151)]
    for limit in (5e-9, 10e-9):
        current = [limit * math.tanh(v / (limit * 7e6)) for v in voltage]
        assert fit.limited_fit(voltage, current, 1 / 7e6) == pytest.approx(limit, rel=0.01)


def test_exponential_knee_comes_back():
    voltage = [0.005 * index for index in range(71)]
    current = [0.05 / 7e6 * math.expm1(v / 0.05) for v in voltage]
    assert fit.exponential_fit(voltage, current, 7e6) == pytest.approx(0.05, rel=0.01)
    with pytest.raises(MeasureError):
        fit.exponential_fit(voltage, [-value for value in current], 7e6)


def test_slope_at_zero():
    voltage = [-0.3 + 0.002 * index for index in range(301)]
    current = [6e-4 * math.tanh(2.8e-3 * v / 6e-4) for v in voltage]
    assert fit.slope_at_zero(voltage, current) == pytest.approx(2.8e-3, rel=0.01)
    with pytest.raises(MeasureError):
        fit.slope_at_zero([0.1, 0.2, 0.3], [1, 2, 3])


# transients

def ramps(fall, rise, step=0.02e-9):
    """0.6 V down at fall V/s from 20 ns, back up at rise V/s from 220.1 ns."""
    time = [index * step for index in range(int(400e-9 / step) + 1)]
    out = []
    for t in time:
        level = 0.95 - min(0.6, fall * max(0.0, t - 20e-9))
        if t > 220.1e-9:
            level = min(0.95, 0.35 + rise * (t - 220.1e-9))
        out.append(level)
    return time, out


def test_slew_rates_of_both_edges():
    time, out = ramps(50e6, 80e6)
    fall, rise = fit.slew_rates(time, out, 20e-9, 220.1e-9)
    assert fall == pytest.approx(50e6, rel=0.01)
    assert rise == pytest.approx(80e6, rel=0.01)


def test_slew_edges_swapped_fail():
    time, out = ramps(50e6, 80e6)
    with pytest.raises(MeasureError):
        fit.slew_rates(time, [1.9 - value for value in out], 20e-9, 220.1e-9)


def test_injected_charge():
    time = [index * 0.1e-9 for index in range(1001)]
    current = [10e-6 if 20e-9 <= t < 22e-9 else 0.0 for t in time]
    assert fit.injected_charge(time, current) == pytest.approx(20e-15, rel=0.05)


def test_rise_error_sign_follows_the_order():
    assert fit.rise_error(11e-9, 10e-9) == pytest.approx(10, rel=1e-9)
    assert fit.rise_error(10e-9, 11e-9) == pytest.approx(-100 / 11, rel=1e-9)
    with pytest.raises(MeasureError):
        fit.rise_error(10e-9, 0)


def test_pulse_rise_and_gain(tmp_path):
    time = [index * 0.05e-9 for index in range(6001)]
    out = [0.95 - (0.6 * (1 - math.exp(-(t - 20e-9) / 5e-9)) if t > 20e-9 else 0) for t in time]
    write_table(tmp_path / "pulse.txt", ["time", "v(out)"], zip(time, out))
    rise, gain = fit.pulse_rise(tmp_path / "pulse.txt", 0.6e-12)
    assert rise == pytest.approx(5e-9 * math.log(9), rel=0.01)
    assert gain == pytest.approx(1.0, rel=0.002)
    write_table(tmp_path / "rising.txt", ["time", "v(out)"], zip(time, [1.9 - value for value in out]))
    with pytest.raises(MeasureError):
        fit.pulse_rise(tmp_path / "rising.txt", 0.6e-12)


@pytest.mark.parametrize("path", [CASES / "model_pulse_garbled.txt", CASES / "missing.txt"])
def test_bad_pulse_files_fail(path):
    with pytest.raises(MeasureError):
        fit.pulse_rise(path, 0.6e-12)


# parameters and runs

def typical():
    values = {key: 1e-12 for key, _, _ in fit.PARAMETERS}
    values.update(vcm=0.95, out_low=0.0, a0=460, gmb=2.8e-3)
    return values


def test_written_defaults_hold_every_parameter():
    text = fit.defaults_text(typical(), "tt")
    lines = text.strip().split("\n")
    assert lines[0].startswith("// written by model/fit.py")
    assert len(lines) == len(fit.PARAMETERS) + 1
    assert "parameter real gmb = 0.0028 from (0:inf);" in text
    card = fit.model_card(typical())
    assert card.startswith(".model channel aegcsa_channel_model ")
    assert all(f" {key}=" in card for key, _, _ in fit.PARAMETERS)


def test_parameters_out_of_range_fail():
    for key, value in (("cf", -1e-12), ("rf", 0.0), ("gmb", math.nan)):
        values = typical()
        values[key] = value
        with pytest.raises(MeasureError):
            fit.check(values)
    values = typical()
    del values["cunit"]
    with pytest.raises(MeasureError):
        fit.check(values)


def test_failing_simulation_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* empty\n")
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken deck\nr1 a 0 1k\n.control\ntran 1n 10n\nwrdata broken.txt v(nowhere)\n.endc\n.end\n")
    runner = fit.Runner(tmp_path, tmp_path / "header.spice", tmp_path / "header.spice")
    with pytest.raises(MeasureError):
        runner.run(deck, cells=False)


def test_command_needs_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert fit.main() == 2
    assert "signoff" in capsys.readouterr().err


# records

def test_linearity_deviation():
    import records

    charges = [0.1, 0.2, 0.4, 0.6]
    steps = [98.5 * charge for charge in charges]
    assert records.deviations(charges, steps) == pytest.approx([0, 0, 0, 0], abs=1e-9)
    # the last step 2 % high pulls the line up by 0.02 x 0.36 / 0.57
    steps[3] *= 1.02
    slope = 1 + 0.02 * 0.36 / 0.57
    expected = [100 * (1 / slope - 1)] * 3 + [100 * (1.02 / slope - 1)]
    assert records.deviations(charges, steps) == pytest.approx(expected, abs=1e-6)
    with pytest.raises(MeasureError):
        records.deviations([0.1], [9.85])


def test_slew_scale_finds_the_rate():
    # a rate that saturates toward 1.3 times its target as the slew grows
    def ratio(scale):
        return 1.3 * math.tanh(0.8 * scale)

    scale = fit.slew_scale(ratio)
    assert ratio(scale) == pytest.approx(1, abs=0.005)
    assert fit.slew_scale(lambda scale: 0.5 * scale) == pytest.approx(2, rel=0.01)
    assert fit.slew_scale(lambda scale: 4 * scale) == pytest.approx(0.25, rel=0.01)
    with pytest.raises(MeasureError):
        fit.slew_scale(lambda scale: 0.9 * math.tanh(scale))
