import bisect
import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import logic  # noqa: E402
from logic import LogicError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8


# cycle bench log

def test_cycle_log_counts_and_cycles():
    checks = logic.read_checks(CASES / "logic_cycle.log")
    assert len(checks) == 6
    failed = [check for check in checks if not check.passed]
    assert [(check.name, check.cycle) for check in failed] == [("full_code_01_fall", 28), ("full_done_latency", 606)]
    assert failed[1].detail == "750 ns after the pin, expected 2 to 3 cycles"


@pytest.mark.parametrize("name", ["logic_cycle_stopped.log", "logic_cycle_garbled.log", "logic_cycle_miscounted.log",
                                  "logic_cycle_fatal.log", "logic_cycle_missing.log"])
def test_bad_cycle_logs_fail(name):
    with pytest.raises(LogicError):
        logic.read_checks(CASES / name)


def test_cycle_log_without_checks_fails(tmp_path):
    (tmp_path / "empty.log").write_text("bench end checks 0 failures 0\n")
    with pytest.raises(LogicError):
        logic.read_checks(tmp_path / "empty.log")


# reset test log

def test_reset_log_counts_unknown_bits():
    assert logic.read_reset(CASES / "logic_reset.log") == 4
    assert logic.read_reset(CASES / "logic_reset_clean.log") == 0


@pytest.mark.parametrize("name", ["logic_reset_stopped.log", "logic_reset_garbled.log", "logic_reset_no_high.log",
                                  "logic_reset_missing.log", "logic_reset_no_pd_rst.log"])
def test_bad_reset_logs_fail(name):
    with pytest.raises(LogicError):
        logic.read_reset(CASES / name)


# co-simulated run

def ramp(t, start, width):
    return min(1.0, max(0.0, (t - start) / width))


def clock(t):
    phase = (t - 0.5e-6) % 1e-6 if t >= 0.5e-6 else -1
    if phase < 0:
        return 0.0
    return VDD * (ramp(phase, 0, 5e-9) - ramp(phase, 500e-9, 5e-9))


def write_run(path, half=20, codes=None, gains=None, sign=1, done_late=0, swap=False, glitch=None, stop=632e-6,
              drop=None, reset_shift=0, pass_through=True, arm=True):
    """A run as the deck writes it: 1 MHz clock, PD_RST_IN high from 4.2 to 6.7 us, TEST_EN up at
    10.25 us and down at 625.3 us, each output 1.1 ns after its clock edge with 3 ns edges, and OUT
    stepping down by 40 mV a code."""
    codes = codes or {}
    gains = gains or {}
    edge = lambda index: 0.5e-6 + index * 1e-6 + 2.5e-9
    start = 14
    events = []  # (time, bit, "done", "pd_rst" or "pin", rising)
    events += [(4.2e-6, "pin", True), (6.7e-6, "pin", False)]
    if pass_through:
        events += [(4.2e-6 + 2.2e-9, "pd_rst", True), (6.7e-6 + 2.2e-9, "pd_rst", False)]
    if arm:
        events += [(edge(start - 3) + 1.1e-9, "pd_rst", True), (edge(start - 1) + 1.1e-9, "pd_rst", False)]
    steps = []  # (time of rise, time of fall, amplitude)
    for code in range(1, 16):
        high, low = edge(start + (code - 1) * 2 * half) + 1.1e-9, edge(start + (code - 1) * 2 * half + half) + 1.1e-9
        shown = codes.get(code, code)
        for bit in range(4):
            if shown >> bit & 1:
                wired = {0: 1, 1: 0}.get(bit, bit) if swap else bit
                events += [(high, wired, True), (low, wired, False)]
        steps.append((high, low, sign * 0.04 * code * gains.get(code, 1)))
        first = start + (code - 1) * 2 * half + 31 + reset_shift
        events += [(edge(first) + 1.1e-9, "pd_rst", True), (edge(first + 8) + 1.1e-9, "pd_rst", False)]
    events += [(edge(start + 30 * half + done_late) + 1.1e-9, "done", True), (edge(627) + 1.1e-9, "done", False)]
    if glitch:
        events += [(glitch, 0, True), (glitch + 200e-9, 0, False)]

    timeline = {name: sorted((when, rising) for when, which, rising in events if which == name)
                for name in (0, 1, 2, 3, "done", "pd_rst", "pin")}

    def pin(name, t):
        changes = timeline[name]
        index = bisect.bisect_right(changes, (t, True)) - 1
        if index < 0:
            return 0.0
        when, rising = changes[index]
        return VDD * (ramp(t, when, 3e-9) if rising else 1 - ramp(t, when, 3e-9))

    def out(t):
        value = 0.95
        for rise, fall, amplitude in steps:
            if t > rise:
                value -= amplitude * (1 - math.exp(-(t - rise) / 5e-9))
            if t > fall:
                value += amplitude * (1 - math.exp(-(t - fall) / 5e-9))
        return value

    times = {index * 0.25e-6 for index in range(int(stop / 0.25e-6) + 1)}
    for index in range(632):
        base = 0.5e-6 + index * 1e-6
        times |= {base, base + 5e-9, base + 500e-9, base + 505e-9}
    for when, _, _ in events:
        times |= {when, when + 3e-9}
    for rise, fall, _ in steps:
        times |= {rise + step * 1e-9 for step in range(0, 60, 2)} | {fall + step * 1e-9 for step in range(0, 60, 2)}
    times |= {10.25e-6, 10.255e-6, 625.3e-6, 625.305e-6, 4.2e-6, 4.203e-6, 6.7e-6, 6.703e-6}
    times = sorted(t for t in times if t <= stop)

    names = ["time", "v(clk_pin)", "v(test_pin)", "v(inj0)", "v(inj1)", "v(inj2)", "v(inj3)", "v(done)", "v(out)",
             "v(pd_rst_pin)", "v(pd_rst)"]
    rows = []
    for t in times:
        test_pin = VDD * (ramp(t, 10.25e-6, 5e-9) - ramp(t, 625.3e-6, 5e-9))
        rows.append([t, clock(t), test_pin] + [pin(bit, t) for bit in range(4)] +
                    [pin("done", t), out(t), pin("pin", t), pin("pd_rst", t)])
    if drop:
        index = names.index(drop)
        names.pop(index)
        rows = [row[:index] + row[index + 1:] for row in rows]
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (path / logic.TABLE).write_text("\n".join(lines) + "\n")


def failures(path):
    return {check.name: check for check in logic.analog_checks(logic.read_table(path / logic.TABLE))
            if not check.passed}


def test_clean_run_passes_every_check(tmp_path):
    write_run(tmp_path)
    checks = logic.analog_checks(logic.read_table(tmp_path / logic.TABLE))
    assert len(checks) == 67
    assert [check for check in checks if not check.passed] == []
    cycles = {check.name: check.cycle for check in checks}
    assert cycles["cosim_code_01_rise"] == 14
    assert cycles["cosim_code_15_fall"] == 14 + 14 * 40 + 20
    assert cycles["cosim_done_rise"] == 614
    assert cycles["cosim_pd_rst_arm"] == 11
    assert cycles["cosim_code_01_pd_rst"] == 14 + 31
    assert cycles["cosim_done_clear"] == 627


def test_halves_one_cycle_short_fail_at_their_cycles(tmp_path):
    write_run(tmp_path, half=19)
    failed = failures(tmp_path)
    assert failed["cosim_code_01_fall"].cycle == 34
    assert "cosim_code_01_rise" not in failed
    assert failed["cosim_code_02_rise"].cycle == 54
    assert failed["cosim_done_rise"].cycle == 614
    assert not [name for name in failed if name.endswith("_step")]


def test_done_one_cycle_late_fails(tmp_path):
    write_run(tmp_path, done_late=1)
    assert list(failures(tmp_path)) == ["cosim_done_rise"]


def test_wrong_code_fails(tmp_path):
    write_run(tmp_path, codes={6: 7})
    failed = failures(tmp_path)
    assert {"cosim_code_06_rise", "cosim_code_06_fall", "cosim_inj_edge_count"} <= set(failed)
    assert failed["cosim_code_06_step"].detail == "code 6 never set"


def test_swapped_bits_fail(tmp_path):
    write_run(tmp_path, swap=True)
    failed = failures(tmp_path)
    assert "cosim_code_01_rise" in failed and "cosim_code_02_rise" in failed
    assert "cosim_code_03_rise" not in failed and "cosim_code_04_rise" not in failed


def test_edge_between_clock_edges_fails(tmp_path):
    write_run(tmp_path, glitch=120.3e-6)
    failed = failures(tmp_path)
    assert failed["cosim_inj_on_clock_edges"].cycle == 119
    assert "cosim_inj_edge_count" in failed


@pytest.mark.parametrize("gain, fails", [(1.045, False), (0.955, False), (1.055, True), (0.945, True), (2, True)])
def test_step_within_five_percent(tmp_path, gain, fails):
    write_run(tmp_path, gains={7: gain})
    failed = failures(tmp_path)
    assert list(failed) == (["cosim_code_07_step"] if fails else [])


def test_code_15_off_fails_the_small_codes(tmp_path):
    write_run(tmp_path, gains={15: 0.9})
    failed = failures(tmp_path)
    assert "cosim_code_01_step" in failed and "cosim_code_15_step" not in failed


def test_rising_out_fails_every_step(tmp_path):
    write_run(tmp_path, sign=-1)
    failed = failures(tmp_path)
    assert sorted(name for name in failed if name.endswith("_step")) == [f"cosim_code_{code:02d}_step" for code in range(1, 16)]


def test_run_stopped_early_fails(tmp_path):
    write_run(tmp_path, stop=400e-6)
    with pytest.raises(LogicError):
        logic.analog_checks(logic.read_table(tmp_path / logic.TABLE))


def test_run_without_done_fails(tmp_path):
    write_run(tmp_path, drop="v(done)")
    with pytest.raises(LogicError):
        logic.analog_checks(logic.read_table(tmp_path / logic.TABLE))


def test_garbled_or_missing_table_fails(tmp_path):
    with pytest.raises(LogicError):
        logic.read_table(tmp_path / logic.TABLE)
    (tmp_path / logic.TABLE).write_text("time v(out)\n0 0.95\n1e-9 0.9x5\n")
    with pytest.raises(LogicError):
        logic.read_table(tmp_path / logic.TABLE)


# figures

def test_figures_of_the_three_logs(tmp_path):
    shutil.copy(CASES / "logic_cycle.log", tmp_path / logic.CYCLE_LOG)
    shutil.copy(CASES / "logic_reset.log", tmp_path / logic.RESET_LOG)
    write_run(tmp_path, gains={3: 1.1})
    failed, values = logic.figures(tmp_path)
    assert [check.name for check in failed] == ["full_code_01_fall", "full_done_latency", "cosim_code_03_step"]
    assert dict(values) == {"failures": 3, "checks": 73, "x_outputs": 4, "cycle_checks": 6, "cosim_checks": 67}


def test_figures_need_every_log(tmp_path):
    shutil.copy(CASES / "logic_cycle.log", tmp_path / logic.CYCLE_LOG)
    write_run(tmp_path)
    with pytest.raises(LogicError):
        logic.figures(tmp_path)


def test_command_fails_when_nothing_is_built(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "CYCLE_BENCH", tmp_path / "missing")
    assert logic.main(["logic.py"]) == 1
    assert "not built" in capsys.readouterr().err


@pytest.mark.parametrize("shift", [1, -1])
def test_reset_window_one_cycle_off_fails(tmp_path, shift):
    write_run(tmp_path, reset_shift=shift)
    failed = failures(tmp_path)
    assert set(failed) == {f"cosim_code_{code:02d}_pd_rst" for code in range(1, 16)}


def test_reset_pin_not_passed_fails(tmp_path):
    write_run(tmp_path, pass_through=False)
    assert set(failures(tmp_path)) == {"cosim_pd_rst_pass", "cosim_pd_rst_edge_count"}


def test_missing_arming_fails(tmp_path):
    write_run(tmp_path, arm=False)
    assert set(failures(tmp_path)) == {"cosim_pd_rst_arm", "cosim_pd_rst_edge_count"}
