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


# quarter gain range

def write_feedback(folder, cf, rf, limit, knee, ground):
    """The feedback block's ac and dc tables as its deck writes them."""
    rows = []
    for f in (10, 5e6, 10e6):
        across = 1 / rf + 2j * math.pi * f * cf
        near = across + 2j * math.pi * f * ground
        rows.append((f, across.real, across.imag, near.real, near.imag))
    write_table(folder / "feedback_ac.txt", ["frequency", "across", "across", "near", "near"], rows)
    sweep = [-0.75 + 0.005 * index for index in range(221)]
    current = [limit * math.tanh(v / (limit * rf)) if v <= 0 else knee / rf * math.expm1(v / knee) for v in sweep]
    write_table(folder / "feedback_dc.txt", ["v-sweep", "current"], zip(sweep, current))


def test_feedback_comes_back(tmp_path):
    write_feedback(tmp_path, 0.88e-12, 7.4e6, 5.9e-9, 0.056, 79e-15)
    result = fit.feedback_fit(tmp_path)
    for key, wanted in (("cf", 0.88e-12), ("rf", 7.4e6), ("ilim_fall", 5.9e-9), ("vrise", 0.056), ("ground", 79e-15)):
        assert result[key] == pytest.approx(wanted, rel=0.01)


def test_quarter_feedback_scales_by_four(tmp_path):
    write_feedback(tmp_path, 4 * 0.88e-12, 7.4e6 / 4, 4 * 5.9e-9, 0.056, 0.55e-12)
    result = fit.feedback_fit(tmp_path)
    assert result["cf"] == pytest.approx(3.52e-12, rel=0.01)
    assert result["rf"] == pytest.approx(1.85e6, rel=0.01)
    assert result["ilim_fall"] == pytest.approx(23.6e-9, rel=0.01)
    assert result["vrise"] == pytest.approx(0.056, rel=0.01)


def test_feedback_columns_swapped_fail(tmp_path):
    write_feedback(tmp_path, 0.88e-12, 7.4e6, 5.9e-9, 0.056, 79e-15)
    table = fit.read_table(tmp_path / "feedback_ac.txt")
    rows = [(f, near.real, near.imag, across.real, across.imag)
            for f, across, near in zip(table["frequency"], table["across"], table["near"])]
    write_table(tmp_path / "feedback_ac.txt", ["frequency", "across", "across", "near", "near"], rows)
    with pytest.raises(MeasureError):
        fit.feedback_fit(tmp_path)


def test_feedback_garbled_or_missing_fails(tmp_path):
    write_feedback(tmp_path, 0.88e-12, 7.4e6, 5.9e-9, 0.056, 79e-15)
    (tmp_path / "feedback_dc.txt").write_text((CASES / "garbled.txt").read_text())
    with pytest.raises(MeasureError):
        fit.feedback_fit(tmp_path)
    (tmp_path / "feedback_dc.txt").unlink()
    with pytest.raises(MeasureError):
        fit.feedback_fit(tmp_path)


class SlewRunner:
    """Stands in for ngspice on the model's slew bench: OUT falls at 0.8 of the card's falling slew for the
    range that gain_lo selects, and rises at 0.9 of its rising slew."""

    def __init__(self, folder):
        self.folder, self.cards = Path(folder), []

    def run(self, source, params=None, cells=True, card=None):
        self.cards.append(card)
        words = dict(word.split("=") for word in card.split()[3:])
        fall = float(words["slew_fall_lo" if params["gain_lo"] else "slew_fall"])
        time, out = ramps(0.8 * fall, 0.9 * float(words["slew_rise"]))
        write_table(self.folder / "amp_slew_model.txt", ["time", "v(out)"], zip(time, out))


def test_matched_slew_scales_its_own_keys(tmp_path):
    runner = SlewRunner(tmp_path)
    values = dict(typical(), slew_fall=50e6, slew_rise=80e6, slew_fall_lo=40e6)
    reached = fit.matched_slew(runner, values, {"gain_lo": 0}, {"cin": 0.1e-12}, ("slew_fall", "slew_rise"), 60e6)
    assert reached[0] == pytest.approx(60e6, rel=0.01)
    assert values["slew_fall"] == pytest.approx(75e6, rel=0.01)
    assert values["slew_rise"] == pytest.approx(120e6, rel=0.01)
    assert values["slew_fall_lo"] == 40e6
    assert " cin=1e-13 " in runner.cards[-1]

    reached = fit.matched_slew(runner, values, {"gain_lo": 1}, {}, ("slew_fall_lo",), 60e6)
    assert reached[0] == pytest.approx(60e6, rel=0.01)
    assert values["slew_fall_lo"] == pytest.approx(75e6, rel=0.01)
    assert values["slew_fall"] == pytest.approx(75e6, rel=0.01)


def test_quarter_pulse_is_the_pulse_at_four_times_the_charge():
    assert fit.PULSE_LO["charge"] == 4 * fit.PULSE["charge"]
    assert (fit.PULSE["gain_lo"], fit.PULSE_LO["gain_lo"]) == (0, 1)
    assert {key: value for key, value in fit.PULSE_LO.items() if key not in ("charge", "gain_lo")} == \
        {key: value for key, value in fit.PULSE.items() if key not in ("charge", "gain_lo")}


def test_runner_below_keeps_its_files_apart(tmp_path):
    runner = fit.Runner(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    high = runner.below("gain_lo")
    assert high.folder == tmp_path / "gain_lo"
    assert (high.folder / ".spiceinit").is_file()
    assert (high.header, high.netlist) == (runner.header, runner.netlist)
