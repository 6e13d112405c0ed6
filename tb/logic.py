"""Figures of the sequencer bench: the Verilator cycle bench, the Icarus reset test, and the RTL
co-simulated around the Verilog-A channel in ngspice.

Run from the project root after make. A tool that fails, a missing or garbled log, or a run that
stopped early raises LogicError, so the command exits non-zero and never reports zero failures.
"""

import bisect
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

CYCLE_BENCH = ROOT / "build/tb/verilator/Vaegcsa_sequencer_tb"
RESET_TEST = ROOT / "build/tb/aegcsa_sequencer_reset.vvp"
MODEL = ROOT / "build/model/aegcsa_channel.osdi"
COSIM_MODEL = ROOT / "build/cosim/aegcsa_sequencer_model.spice"
DECK = ROOT / "tb/logic.sp"

CYCLE_LOG = "verilator.log"
RESET_LOG = "icarus.log"
SPICE_LOG = "ngspice.log"
TABLE = "logic_analog.txt"

HIGH_CYCLES = 20
CODE_CYCLES = 40
CODES = 15
SEQUENCE_CYCLES = CODE_CYCLES * CODES
RESET_FIRST = 31
RESET_LAST = 38
ARM_CYCLES = 2
PASS_DELAY = 20e-9
RUN_END = 632e-6
EDGE_WINDOW = 20e-9
BASELINE_LEAD = 100e-9
PEAK_WINDOW = 2e-6
STEP_TOLERANCE_PCT = 5

Check = namedtuple("Check", "name cycle passed detail")


class LogicError(Exception):
    pass


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"{path}: no such file")
    return path.read_text(errors="replace").splitlines()


# verilator cycle bench

CHECK_LINE = re.compile(r"check (\w+) cycle (-?\d+) (pass|fail)(?: (.*))?")
CHECK_END = re.compile(r"bench end checks (\d+) failures (\d+)")


def read_checks(path):
    """Checks of the cycle bench, in the order printed."""
    checks, end = [], None
    for number, line in enumerate(read_log(path), 1):
        line = line.strip()
        if "%Error" in line or "%Fatal" in line:
            raise LogicError(f"{path}:{number}: {line[:80]}")
        if line.startswith("check "):
            match = CHECK_LINE.fullmatch(line)
            if not match:
                raise LogicError(f"{path}:{number}: garbled check {line[:60]!r}")
            name, cycle, verdict, detail = match.groups()
            if verdict == "fail" and not detail:
                raise LogicError(f"{path}:{number}: failed check {name} says nothing")
            checks.append(Check(name, int(cycle), verdict == "pass", detail or ""))
        elif line.startswith("bench end"):
            match = CHECK_END.fullmatch(line)
            if not match:
                raise LogicError(f"{path}:{number}: garbled end {line[:60]!r}")
            end = (int(match.group(1)), int(match.group(2)))
    if end is None:
        raise LogicError(f"{path}: the bench stopped before its end")
    failed = sum(not check.passed for check in checks)
    if end != (len(checks), failed):
        raise LogicError(f"{path}: the bench counted {end[0]} checks and {end[1]} failures, "
                         f"the log holds {len(checks)} and {failed}")
    if not checks:
        raise LogicError(f"{path}: no checks")
    return checks


# icarus reset test

SAMPLE_LINE = re.compile(r"sample (\w+) cycle (-?\d+) inj ([01xz]{4}) done ([01xz]) pd_rst ([01xz])", re.IGNORECASE)
SAMPLE_END = re.compile(r"reset test end samples (\d+)")
SAMPLE_PHASES = ("reset", "low", "high")


def read_reset(path):
    """Count of INJ, DONE and PD_RST bits that read x or z over the samples of the reset test."""
    samples, unknown, end = [], 0, None
    for number, line in enumerate(read_log(path), 1):
        line = line.strip()
        if line.startswith("sample "):
            match = SAMPLE_LINE.fullmatch(line)
            if not match:
                raise LogicError(f"{path}:{number}: garbled sample {line[:60]!r}")
            samples.append(match.group(1))
            unknown += sum(bit in "xXzZ" for bit in match.group(3) + match.group(4) + match.group(5))
        elif line.startswith("reset test end"):
            match = SAMPLE_END.fullmatch(line)
            if not match:
                raise LogicError(f"{path}:{number}: garbled end {line[:60]!r}")
            end = int(match.group(1))
    if end is None:
        raise LogicError(f"{path}: the reset test stopped before its end")
    if end != len(samples):
        raise LogicError(f"{path}: the test took {end} samples, the log holds {len(samples)}")
    missing = [phase for phase in SAMPLE_PHASES if phase not in samples]
    if missing:
        raise LogicError(f"{path}: no samples {' or '.join(missing)}")
    return unknown


# co-simulation around the channel model

def read_table(path):
    """Columns of a wrdata file, read as the benches read theirs."""
    try:
        return measure.read_table(path)
    except measure.MeasureError as error:
        raise LogicError(str(error)) from None


def crossings(time, values, level):
    """Interpolated times at which values pass level, each with its direction."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) or (before >= 0 > after):
            share = before / (before - after)
            found.append((time[index - 1] + share * (time[index] - time[index - 1]), after >= 0))
    return found


def value_at(time, values, when):
    try:
        return measure.value_at(time, values, when)
    except measure.MeasureError as error:
        raise LogicError(str(error)) from None


def lowest(time, values, start, stop):
    first, last = bisect.bisect_left(time, start), bisect.bisect_right(time, stop)
    return min(values[first:last] + [value_at(time, values, start), value_at(time, values, stop)])


def analog_checks(table):
    """INJ edges, OUT steps and DONE of the co-simulated run, checked against the clock edges."""
    needed = ["time", "v(clk_pin)", "v(test_pin)", "v(done)", "v(out)", "v(pd_rst_pin)", "v(pd_rst)"] + \
        [f"v(inj{bit})" for bit in range(4)]
    missing = [name for name in needed if name not in table]
    if missing:
        raise LogicError(f"no column {', '.join(missing)}")
    time = table["time"]
    if time[-1] < RUN_END * (1 - 1e-9):
        raise LogicError(f"the run stopped at {time[-1] * 1e6:.3f} us, before {RUN_END * 1e6:.0f} us")
    level = max(table["v(clk_pin)"]) / 2
    if level <= 0:
        raise LogicError("the clock never rises")

    clock = [when for when, rising in crossings(time, table["v(clk_pin)"], level) if rising]
    test_en = crossings(time, table["v(test_pin)"], level)
    if len(test_en) != 2 or not test_en[0][1] or test_en[1][1]:
        raise LogicError(f"TEST_EN must rise once and fall once, it crosses {len(test_en)} times")
    test_rise, test_fall = test_en[0][0], test_en[1][0]
    # the synchroniser takes two edges and the detector's arming cycle one more
    start = bisect.bisect_right(clock, test_rise) + 2 + ARM_CYCLES
    clear = bisect.bisect_right(clock, test_fall) + 2
    if clear >= len(clock) or start + SEQUENCE_CYCLES >= clear:
        raise LogicError(f"{len(clock)} clock edges do not cover the sequence and the fall of TEST_EN")

    pins = [table[f"v(inj{bit})"] for bit in range(4)]
    bit_edges = [crossings(time, pin, level) for pin in pins]

    def code_at(when):
        return sum(1 << bit for bit, pin in enumerate(pins) if value_at(time, pin, when) > level)

    def bits_moving(edge, rising):
        return sorted(bit for bit in range(4) for when, up in bit_edges[bit]
                      if up == rising and clock[edge] <= when <= clock[edge] + EDGE_WINDOW)

    def nearest_cycle(when):
        return max(0, bisect.bisect_right(clock, when) - 1)

    checks = []
    for code in range(1, CODES + 1):
        high = start + (code - 1) * CODE_CYCLES
        for name, edge, rising, before, after in (("rise", high, True, 0, code),
                                                  ("fall", high + HIGH_CYCLES, False, code, 0)):
            bits = [bit for bit in range(4) if code >> bit & 1]
            moved = bits_moving(edge, rising)
            read = (code_at(clock[edge] - 0.5e-6), code_at(clock[edge] + 0.5e-6))
            checks.append(Check(f"cosim_code_{code:02d}_{name}", edge, moved == bits and read == (before, after),
                                f"bits {moved} moved and code {read[0]} then {read[1]}, "
                                f"expected bits {bits} and code {before} then {after}"))

    expected = 2 * sum(bin(code).count("1") for code in range(1, CODES + 1))
    every = sorted(when for edges in bit_edges for when, _ in edges)
    checks.append(Check("cosim_inj_edge_count", nearest_cycle(every[-1]) if every else 0, len(every) == expected,
                        f"{len(every)} INJ edges, expected {expected}"))
    off = [when for when in every if not clock[nearest_cycle(when)] <= when <= clock[nearest_cycle(when)] + EDGE_WINDOW]
    checks.append(Check("cosim_inj_on_clock_edges", nearest_cycle(off[0]) if off else len(clock) - 1, not off,
                        f"{len(off)} INJ edges off the clock edges, the first at {off[0] * 1e6:.4f} us" if off else ""))

    done = crossings(time, table["v(done)"], level)
    for name, edge, rising in (("cosim_done_rise", start + SEQUENCE_CYCLES, True), ("cosim_done_clear", clear, False)):
        near = [when for when, up in done if up == rising and clock[edge] <= when <= clock[edge] + EDGE_WINDOW]
        count = sum(up == rising for _, up in done)
        seen = ", ".join(f"{when * 1e6:.4f}" for when, up in done if up == rising) or "never"
        checks.append(Check(name, edge, len(near) == 1 and count == 1,
                            f"DONE {'rose' if rising else 'fell'} at {seen} us, expected {clock[edge] * 1e6:.4f} us"))

    checks += reset_checks(time, table, clock, start, level)

    # each code's step, from OUT just before the first rising INJ edge that sets it
    out = table["v(out)"]
    rises = sorted(when for edges in bit_edges for when, up in edges if up)
    code_edges = {}
    for index, when in enumerate(rises):
        if index and when - rises[index - 1] <= EDGE_WINDOW:
            continue
        code_edges.setdefault(code_at(when + 0.5e-6), when)
    steps = {code: value_at(time, out, when - BASELINE_LEAD) - lowest(time, out, when, when + PEAK_WINDOW)
             for code, when in code_edges.items()}
    for code in range(1, CODES + 1):
        edge = nearest_cycle(code_edges[code]) if code in code_edges else start + (code - 1) * CODE_CYCLES
        if code not in code_edges:
            passed, detail = False, f"code {code} never set"
        elif steps.get(CODES, 0) <= 0:
            passed, detail = False, "code 15 never pulls OUT down"
        else:
            error = 100 * (steps[code] / (code / CODES * steps[CODES]) - 1)
            passed = abs(error) <= STEP_TOLERANCE_PCT
            detail = f"step {steps[code] * 1e3:.2f} mV, {error:+.2f} % against code/15 of code 15"
        checks.append(Check(f"cosim_code_{code:02d}_step", edge, passed, detail))
    return checks


def reset_checks(time, table, clock, start, level):
    """PD_RST: PD_RST_IN passed through before test mode, high for the first two cycles of test
    mode, then high in cycles 31 to 38 of each code, each edge on its clock edge."""
    edges = crossings(time, table["v(pd_rst)"], level)
    pin = crossings(time, table["v(pd_rst_pin)"], level)
    checks = []

    # before test mode PD_RST follows its pin with no clock edge needed
    before = [(when, up) for when, up in pin if when < clock[start - 2 - ARM_CYCLES]]
    followed = [any(up == rising and when <= seen <= when + PASS_DELAY for seen, up in edges) for when, rising in before]
    checks.append(Check("cosim_pd_rst_pass", 0, len(before) == 2 and all(followed),
                        f"{len(before)} pin edges before test mode, {sum(followed)} followed within "
                        f"{PASS_DELAY * 1e9:.0f} ns"))

    def moved(edge, rising):
        return sum(up == rising and clock[edge] <= when <= clock[edge] + EDGE_WINDOW for when, up in edges)

    arm = start - 1 - ARM_CYCLES
    checks.append(Check("cosim_pd_rst_arm", arm, moved(arm, True) == 1 and moved(start - 1, False) == 1,
                        f"{moved(arm, True)} rising edges at cycle {arm} and {moved(start - 1, False)} falling "
                        f"at cycle {start - 1}, expected one each"))
    for code in range(1, CODES + 1):
        first = start + (code - 1) * CODE_CYCLES + RESET_FIRST
        last = start + (code - 1) * CODE_CYCLES + RESET_LAST + 1
        checks.append(Check(f"cosim_code_{code:02d}_pd_rst", first, moved(first, True) == 1 and moved(last, False) == 1,
                            f"{moved(first, True)} rising edges at cycle {first} and {moved(last, False)} falling "
                            f"at cycle {last}, expected one each"))
    expected = 2 * (len(before) // 2 + 1 + CODES)
    checks.append(Check("cosim_pd_rst_edge_count", len(clock) - 1, len(edges) == expected,
                        f"{len(edges)} PD_RST edges, expected {expected}"))
    return checks


# run

def figures(folder):
    """Failed checks and figures from the three logs in folder."""
    folder = Path(folder)
    cycle = read_checks(folder / CYCLE_LOG)
    cosim = analog_checks(read_table(folder / TABLE))
    unknown = read_reset(folder / RESET_LOG)
    every = cycle + cosim
    failed = [check for check in every if not check.passed]
    return failed, [("failures", len(failed)), ("checks", len(every)), ("x_outputs", unknown),
                    ("cycle_checks", len(cycle)), ("cosim_checks", len(cosim))]


def run(command, folder, log, variables=None):
    with open(folder / log, "w") as output:
        result = subprocess.run([str(word) for word in command], cwd=folder, stdin=subprocess.DEVNULL,
                                stdout=output, stderr=subprocess.STDOUT, env={**os.environ, **(variables or {})})
    if result.returncode != 0:
        raise LogicError(f"{Path(str(command[0])).name} exited with {result.returncode}, see {folder / log}")


def simulate(folder):
    for built in (CYCLE_BENCH, RESET_TEST, MODEL, COSIM_MODEL):
        if not built.is_file():
            raise LogicError(f"{built}: not built, run make all")
    folder.mkdir(parents=True, exist_ok=True)
    for name in (CYCLE_LOG, RESET_LOG, SPICE_LOG, TABLE):
        (folder / name).unlink(missing_ok=True)

    run([CYCLE_BENCH], folder, CYCLE_LOG)
    run(["vvp", "-n", RESET_TEST], folder, RESET_LOG)

    # ngspice reads the run's own .spiceinit, which loads the model and finds the deck's
    # include of the d_cosim model line through sourcepath
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset sourcepath = ( {ROOT} )\nosdi {MODEL}\n")
    run(["ngspice", "-b", "-o", SPICE_LOG, DECK], folder, "ngspice.out", {"SPICE_USERINIT_DIR": str(folder)})
    errors = [line for line in read_log(folder / SPICE_LOG) if line.lower().startswith("error")]
    if errors:
        raise LogicError(f"ngspice: {errors[0][:80]}")


def main(argv):
    if len(argv) != 1:
        print("usage: logic.py", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/tb/run"))
    try:
        simulate(folder)
        failed, values = figures(folder)
    except LogicError as error:
        print(f"logic error: {error}", file=sys.stderr)
        return 1
    for check in failed:
        print(f"failed {check.name} at cycle {check.cycle}: {check.detail}")
    for name, value in values:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
