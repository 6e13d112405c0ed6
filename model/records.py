"""Records of the Verilog-A channel with its default parameters, the tt fit, outside CI.

Run through signoff (make model-linearity, make model-cdet), which gives the transistor points the same
header and netlists as the model bench. Each writes model_NAME.csv into $SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import fit  # noqa: E402
from fit import ROOT, MeasureError, Runner, pulse_rise  # noqa: E402

# the model with nothing on its card runs on the defaults that make model-defaults wrote
DEFAULT_CARD = ".model channel aegcsa_channel_model"
MODEL = "the Verilog-A channel with its default parameters (the tt fit)"
EXTRACTED = "the channel on transistors at tt, one flat extraction of the drawn macro (capacitance only)"


def pulse(runner, name, charge, cdet, enable):
    params = {"charge": charge, "cdet": cdet, "enable": enable, "stop": 300e-9 if enable else 1e-6, "gain_lo": 0}
    if name == "model":
        runner.run(ROOT / "model" / "pulse_model.sp", params, cells=False, card=DEFAULT_CARD)
    else:
        runner.run(ROOT / "model" / "pulse_channel.sp", params)
    rise, gain = pulse_rise(runner.folder / f"pulse_{name}.txt", charge)
    return rise * 1e9, gain


def deviations(charges, steps):
    """Each step's departure, in percent, from the least-squares line through zero."""
    if len(charges) != len(steps) or len(charges) < 2 or min(charges) <= 0:
        raise MeasureError("a linearity record needs two or more positive charges, each with its step")
    slope = sum(step * charge for charge, step in zip(charges, steps)) / sum(charge * charge for charge in charges)
    return [100 * (step / (slope * charge) - 1) for charge, step in zip(charges, steps)]


def linearity(runner):
    charges = [0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7]
    points = [pulse(runner, "model", charge * 1e-12, 10e-12, 1) for charge in charges]
    steps = [1000 * charge * gain for charge, (_, gain) in zip(charges, points)]
    rows = ["charge_pc,step_mv,gain_mv_fc,rise_ns,deviation_pct"]
    for charge, (rise, gain), step, deviation in zip(charges, points, steps, deviations(charges, steps)):
        rows.append(f"{charge:g},{step:.2f},{gain:.4f},{rise:.3f},{deviation:+.2f}")
    head = (f"# written by model/records.py (make model-linearity) from {MODEL}: 0.01 to 0.7 pC as 2 ns pulses,"
            " 10 pF detector, bootstrap on; deviation of each step from the least-squares line through zero")
    return head, rows


def cdet(runner):
    rows = ["source,bootstrap,cdet_pf,rise_ns,gain_mv_fc"]
    for enable in (1, 0):
        for capacitance in (1, 2, 3, 5, 7, 10, 15, 20, 25, 30):
            rise, gain = pulse(runner, "model", 0.6e-12, capacitance * 1e-12, enable)
            rows.append(f"model,{'on' if enable else 'off'},{capacitance},{rise:.3f},{gain:.4f}")
        for capacitance in (1, 10, 30):
            rise, gain = pulse(runner, "channel", 0.6e-12, capacitance * 1e-12, enable)
            rows.append(f"extracted,{'on' if enable else 'off'},{capacitance},{rise:.3f},{gain:.4f}")
    head = (f"# written by model/records.py (make model-cdet): 0.6 pC as a 2 ns pulse; model rows are {MODEL},"
            f" extracted rows {EXTRACTED}")
    return head, rows


RECORDS = {"linearity": linearity, "cdet": cdet}


def main(argv):
    if len(argv) != 2 or argv[1] not in RECORDS:
        print(f"usage: records.py {{{'|'.join(RECORDS)}}}", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"records: {missing} is not set; run this through signoff", file=sys.stderr)
        return 2
    if not fit.OSDI.is_file():
        print(f"records: {fit.OSDI} is missing; make model builds it", file=sys.stderr)
        return 1
    fit.spice_init(folder)
    try:
        head, rows = RECORDS[argv[1]](runner)
    except MeasureError as problem:
        print(f"records error: {problem}", file=sys.stderr)
        return 1
    (folder / f"model_{argv[1]}.csv").write_text(head + "\n" + "\n".join(rows) + "\n")
    print(f"points = {len(rows) - 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
