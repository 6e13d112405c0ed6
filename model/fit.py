"""Parameters of the Verilog-A channel from runs of each block alone, and its rise against the transistors.

Run by signoff as the command bench `model`, once a corner. A failed simulation, a missing file or a fit
that finds no answer raises MeasureError, so the command exits non-zero.
"""

import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy
from scipy.optimize import least_squares, minimize_scalar

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, crossing, read_table, read_value, step_response  # noqa: E402

BLOCKS = ROOT / "model" / "blocks"
OSDI = ROOT / "build" / "model" / "aegcsa_channel.osdi"
DEFAULTS = "aegcsa_channel_defaults.vams"

# the order of the written parameter block, with the unit of each
PARAMETERS = [
    ("vcm", "V", "quiescent in, out and far"),
    ("a0", "", "amplifier dc gain"),
    ("f1", "Hz", "amplifier first pole"),
    ("fz", "Hz", "amplifier zero"),
    ("f2", "Hz", "amplifier second pole"),
    ("f3", "Hz", "amplifier third pole"),
    ("slew_fall", "V/s", "falling slew at the first pole"),
    ("slew_rise", "V/s", "rising slew at the first pole"),
    ("slew_fall_lo", "V/s", "falling slew at the first pole, quarter gain"),
    ("out_low", "V", "lowest output"),
    ("out_high", "V", "highest output"),
    ("soft", "V", "knee of the output range"),
    ("cf", "F", "feedback capacitance"),
    ("rf", "Ohm", "feedback resistance at small signal"),
    ("ilim_fall", "A", "rf current with out below in"),
    ("vrise", "V", "exponential knee of rf with out above in"),
    ("cf_lo", "F", "feedback capacitance, quarter gain"),
    ("rf_lo", "Ohm", "feedback resistance at small signal, quarter gain"),
    ("ilim_fall_lo", "A", "rf current with out below in, quarter gain"),
    ("cin", "F", "capacitance from in to ground"),
    ("cin_lo", "F", "capacitance from in to ground, quarter gain"),
    ("gmb", "S", "buffer transconductance"),
    ("ibuf", "A", "buffer output current limit"),
    ("gob", "S", "buffer output conductance"),
    ("cfar", "F", "capacitance from far to ground"),
    ("ca", "F", "capacitance from in to far"),
    ("cunit", "F", "injection unit, charge over pin swing"),
    ("idd", "A", "supply current"),
]

# parameters that may be negative, and those that may be zero
SIGNED = ("vcm", "out_low", "out_high")
MAY_BE_ZERO = ("cin", "cin_lo", "gob", "cfar", "ca", "idd")

# the output range's knee is a choice of the model, not a fit
SOFT = 0.02

# the pulse bench's own case: 0.6 pc as 300 ua for 2 ns, 10 pf detector, bootstrap on,
# and its full scale in the quarter gain range
PULSE = {"charge": 0.6e-12, "cdet": 10e-12, "enable": 1, "stop": 300e-9, "gain_lo": 0}
PULSE_LO = dict(PULSE, charge=2.4e-12, gain_lo=1)

# full scale of the amplifier's slew bench in each range, through a capacitor from a 0.6 v step
SLEW = {"charge": 0.6e-12, "gain_lo": 0}
SLEW_LO = {"charge": 2.4e-12, "gain_lo": 1}


# solvers

def log_minimum(function, low, high):
    """Positive value between low and high at which a function of its logarithm, with one minimum there, is least."""
    result = minimize_scalar(function, bounds=(math.log(low), math.log(high)), method="bounded",
                             options={"xatol": 1e-10, "maxiter": 500})
    if not result.success:
        raise MeasureError(f"no minimum found between {low:g} and {high:g}: {result.message}")
    return math.exp(result.x)


# fits

def amplifier_fit(frequency, gain, stop_gain=0.3):
    """DC gain, first pole, zero and two further poles, fitted to a complex open-loop response
    up to where its magnitude falls to stop_gain.

    The fit minimises the error of the complex logarithm, so magnitude in nepers and phase
    in radians weigh alike. The zero and the two further poles are kept between twice the
    first pole and 100 times the band's top, so one that the band can not see ends at that
    ceiling, where it no longer matters, or cancels against another.
    """
    if len(frequency) != len(gain) or len(frequency) < 10:
        raise MeasureError("too few points for an amplifier fit")
    if not all(isinstance(g, complex) for g in gain):
        raise MeasureError("an open-loop gain must be complex")
    a0 = abs(gain[0])
    if a0 < 10 or abs(cmath.phase(gain[0])) > math.radians(10):
        raise MeasureError(f"open-loop gain at {frequency[0]:g} Hz is {gain[0]:.3g}, not a high positive gain")
    band = [(f, g) for f, g in zip(frequency, gain) if abs(g) >= stop_gain]
    if len(band) == len(frequency):
        raise MeasureError(f"gain stays above {stop_gain:g} up to {frequency[-1]:g} Hz")
    if len(band) < 10:
        raise MeasureError(f"fewer than ten points with a gain above {stop_gain:g}")
    top = band[-1][0]
    corner = crossing(frequency, [abs(g) for g in gain], a0 / math.sqrt(2), frequency[0], frequency[-1], falling=True)

    # logarithms of a0, f1, fz, f2 and f3, and the sign that each factor takes in the logarithm of the gain
    signs = numpy.array([-1, 1, -1, -1])
    band_frequency = numpy.array([f for f, _ in band])
    band_logarithm = numpy.log(numpy.array([g for _, g in band]))

    def ratios(logs):
        return 1j * band_frequency[:, None] / numpy.exp(logs[1:])

    def residual(logs):
        error = band_logarithm - logs[0] - numpy.log1p(ratios(logs)) @ signs
        phase = numpy.mod(error.imag + math.pi, 2 * math.pi) - math.pi
        return numpy.concatenate([error.real, phase])

    def jacobian(logs):
        slopes = numpy.full((len(band), 5), -1, dtype=complex)
        slopes[:, 1:] = signs * ratios(logs) / (1 + ratios(logs))
        return numpy.concatenate([slopes.real, slopes.imag])

    floor, ceiling = math.log(2 * corner), math.log(100 * top)
    start = [math.log(a0), math.log(corner), math.log(top), math.log(2 * top), math.log(3 * top)]
    bounds = ([-numpy.inf, -numpy.inf, floor, floor, floor], [numpy.inf, numpy.inf, ceiling, ceiling, ceiling])
    result = least_squares(residual, start, jac=jacobian, bounds=bounds, method="trf", ftol=1e-12, xtol=1e-12,
                           gtol=1e-12, max_nfev=2000)
    if result.status < 1:
        raise MeasureError(f"amplifier fit did not converge: {result.message}")
    logs, cost = result.x, 2 * result.cost
    rms = math.sqrt(cost / (2 * len(band)))
    if rms > 0.2:
        raise MeasureError(f"amplifier fit leaves an rms error of {rms:.3f} in the logarithm of the gain")
    f2, f3 = sorted(math.exp(value) for value in logs[3:])
    return {"a0": math.exp(logs[0]), "f1": math.exp(logs[1]), "fz": math.exp(logs[2]), "f2": f2, "f3": f3, "rms": rms}


def admittance(frequency, current, at):
    """Complex current for 1 V of ac drive at the frequency nearest to at, and that frequency."""
    index = min(range(len(frequency)), key=lambda i: abs(math.log(frequency[i] / at)))
    value = current[index]
    if not isinstance(value, complex):
        raise MeasureError("an ac current must be complex")
    return value, frequency[index]


def capacitance(frequency, current, at):
    """Capacitance from the imaginary part of an ac current for 1 V of drive."""
    value, nearest = admittance(frequency, current, at)
    return value.imag / (2 * math.pi * nearest)


def conductance(frequency, current, at):
    """Conductance from the real part of an ac current for 1 V of drive."""
    return admittance(frequency, current, at)[0].real


def limited_fit(voltage, current, slope):
    """Limit of ilim * tanh(slope * v / ilim) that fits a dc curve best, by least squares."""
    if len(voltage) < 5 or len(voltage) != len(current):
        raise MeasureError("too few points for a current-limit fit")
    largest = max(abs(i) for i in current)
    if largest == 0 or slope <= 0:
        raise MeasureError("no current to fit a limit to")

    voltage, current = numpy.asarray(voltage), numpy.asarray(current)

    def cost(logarithm):
        limit = math.exp(logarithm)
        return numpy.sum((current - limit * numpy.tanh(slope * voltage / limit)) ** 2)

    return log_minimum(cost, largest / 100, largest * 100)


def exponential_fit(voltage, current, resistance):
    """Knee v0 of (v0 / r) * (exp(v / v0) - 1) that fits a dc curve best, by least squares on the
    logarithm of the current, over the points above 10 mV."""
    points = [(v, i) for v, i in zip(voltage, current) if v > 0.01]
    if len(points) < 5:
        raise MeasureError("too few points for an exponential fit")
    if min(i for _, i in points) <= 0:
        raise MeasureError("the current changes sign on the exponential side")

    voltage, current = numpy.array(points).T

    def cost(logarithm):
        knee = math.exp(logarithm)
        return numpy.sum((numpy.log(current) - numpy.log(knee / resistance * numpy.expm1(voltage / knee))) ** 2)

    return log_minimum(cost, 0.005, 1.0)


def slope_at_zero(voltage, current):
    """dI/dV at v = 0 from the two points either side."""
    for index in range(1, len(voltage)):
        if voltage[index - 1] < 0 <= voltage[index] or voltage[index - 1] <= 0 < voltage[index]:
            low = max(index - 2, 0)
            high = min(index + 1, len(voltage) - 1)
            return (current[high] - current[low]) / (voltage[high] - voltage[low])
    raise MeasureError("the sweep does not pass through zero")


def slew_rates(time, out, edge_fall, edge_rise):
    """Falling slew after edge_fall and rising slew after edge_rise, each from the 20-80 % time of its step."""
    rates = []
    for edge, stop, falling in ((edge_fall, edge_rise, True), (edge_rise, time[-1], False)):
        step = step_response(time, out, edge, stop)
        if step["falling"] != falling:
            raise MeasureError(f"the step after {edge:g} goes the wrong way")
        sign = -1 if falling else 1
        t20 = crossing(time, out, step["base"] + sign * 0.2 * step["amplitude"], edge, stop, falling)
        t80 = crossing(time, out, step["base"] + sign * 0.8 * step["amplitude"], edge, stop, falling)
        rates.append(0.6 * step["amplitude"] / (t80 - t20))
    return rates


def slew_scale(ratio, tolerance=0.005, steps=16):
    """Scale at which ratio(scale), a rate over its target that grows with scale, comes to one.

    The scale is bracketed by factors of two from 1 and then bisected in its logarithm.
    """
    low = high = 1.0
    value = ratio(1.0)
    if abs(value - 1) <= tolerance:
        return 1.0
    growing = value < 1
    for _ in range(steps):
        if growing:
            low, high = high, high * 2
        else:
            low, high = low / 2, low
        value = ratio(high if growing else low)
        if abs(value - 1) <= tolerance:
            return high if growing else low
        if (value > 1) == growing:
            break
    else:
        raise MeasureError(f"no slew within a factor of {2 ** steps} brings the model to the amplifier's rate")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        value = ratio(middle)
        if abs(value - 1) <= tolerance:
            return middle
        if value < 1:
            low = middle
        else:
            high = middle
    raise MeasureError(f"the model's rate stays {100 * (value - 1):+.2f} % from the amplifier's")


def injected_charge(time, current):
    """Charge carried by a current over the whole run, by the trapezoid rule."""
    return float(numpy.trapezoid(current, time))


def rise_error(model_rise, transistor_rise):
    """Model rise over transistor rise, less one, in percent."""
    if transistor_rise <= 0 or model_rise <= 0:
        raise MeasureError("a rise time must be positive")
    return 100 * (model_rise / transistor_rise - 1)


# runs

class Runner:
    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = Path(folder), Path(header), Path(netlist)

    def run(self, source, params=None, cells=True, card=None):
        """Writes a deck into the run folder with the corner's header, and runs it."""
        source = Path(source)
        text = source.read_text().replace("$ROOT", str(ROOT))
        title, _, body = text.partition("\n")
        lines = [title, f".include {self.header}"]
        if cells:
            lines.append(f".include {self.netlist}")
        for name, value in (params or {}).items():
            lines.append(f".param {name}={value:.9g}")
        if card:
            lines.append(card)
        deck = self.folder / source.name
        deck.write_text("\n".join(lines) + "\n" + body)
        log = deck.with_suffix(".log")
        with open(log, "w") as output:
            status = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=output,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
        text = log.read_text()
        failed = [line for line in text.split("\n") if line.lower().startswith(("error", "fatal"))
                  or "aborted" in line.lower() or "timestep too small" in line.lower()]
        if status != 0 or failed:
            raise MeasureError(f"{deck.name}: ngspice failed ({status}): {' | '.join(failed[:3])}")
        return log

    def below(self, name):
        """A runner in a folder of its own under this one, so that a second run of a deck keeps its files apart."""
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        spice_init(folder)
        return Runner(folder, self.header, self.netlist)


def spice_init(folder):
    """The kit's ngspice start-up settings (libs.tech/ngspice/spinit), and the model."""
    (Path(folder) / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nosdi {OSDI}\n")


def model_card(values, name="channel"):
    words = [f"{key}={values[key]:.9g}" for key, _, _ in PARAMETERS]
    return f".model {name} aegcsa_channel_model " + " ".join(words)


def check(values):
    """Every parameter present, finite and within the range that the model declares."""
    for key, _, _ in PARAMETERS:
        value = values.get(key)
        if value is None or not math.isfinite(value):
            raise MeasureError(f"no value for {key}")
        if key not in SIGNED and (value < 0 or value == 0 and key not in MAY_BE_ZERO):
            raise MeasureError(f"{key} = {value:g} lies outside the model's range")


def defaults_text(values, corner):
    check(values)
    lines = [f"// written by model/fit.py from the block runs at {corner}; make model-defaults rewrites it"]
    for key, unit, about in PARAMETERS:
        bounds = "(-inf:inf)" if key in SIGNED else "[0:inf)" if key in MAY_BE_ZERO else "(0:inf)"
        lines.append(f"  parameter real {key} = {values[key]:.6g} from {bounds};  // {about}" + (f", {unit}" if unit else ""))
    return "\n".join(lines) + "\n"


def feedback_fit(folder):
    """Cf, Rf at small signal, the current limit and knee of its return, and the capacitance from IN to
    ground, from the feedback block's runs in folder."""
    table = read_table(folder / "feedback_ac.txt")
    result = {"cf": capacitance(table["frequency"], table["across"], 10e6)}
    leak = conductance(table["frequency"], table["across"], 10)
    if leak <= 0:
        raise MeasureError(f"rf conducts {leak:g} S at small signal")
    result["rf"] = 1 / leak
    result["ground"] = capacitance(table["frequency"], table["near"], 10e6) - result["cf"]
    if result["cf"] <= 0 or result["ground"] < 0:
        raise MeasureError(f"cf {result['cf']:g} F and {result['ground']:g} F from in to ground")
    table = read_table(folder / "feedback_dc.txt")
    sweep, current = table["v-sweep"], table["current"]
    below = [(v, i) for v, i in zip(sweep, current) if v <= 0]
    above = [(v, i) for v, i in zip(sweep, current) if v >= 0]
    result["ilim_fall"] = limited_fit(*zip(*below), leak)
    result["vrise"] = exponential_fit(*zip(*above), result["rf"])
    return result


def amplifier_slew(runner, params, setting):
    """Falling and rising 20-80 % rates of the amplifier's slew bench in one range."""
    runner.run(BLOCKS / "amp_slew.sp", dict(params, **setting))
    table = read_table(runner.folder / "amp_slew.txt")
    return slew_rates(table["time"], table["v(out)"], 20e-9, 220.1e-9)


def matched_slew(runner, values, params, alone, keys, target):
    """Scales the slews named by keys from their values together until the model's own slew bench falls
    at the target rate, with the model's capacitances at IN replaced by those of alone, and returns the
    model's falling and rising rates."""
    start = {key: values[key] for key in keys}

    def falling(scale):
        values.update((key, scale * start[key]) for key in keys)
        runner.run(BLOCKS / "amp_slew_model.sp", params, cells=False, card=model_card(dict(values, **alone)))
        table = read_table(runner.folder / "amp_slew_model.txt")
        falling.reached = slew_rates(table["time"], table["v(out)"], 20e-9, 220.1e-9)
        return falling.reached[0] / target

    falling(slew_scale(falling))
    return falling.reached


def fit_blocks(runner, high, vdd):
    """Parameters from the block runs, the quarter range's in high's folder, and the slew rates reached."""
    values = {}
    folder = runner.folder

    runner.run(BLOCKS / "bias.sp")
    bias = {name: read_value(folder / "bias.txt", name) for name in ("vcm", "vrf", "iamp", "ibuf", "isupply")}
    if not 0.5 < bias["vcm"] < 1.5 or bias["iamp"] <= 0 or bias["ibuf"] <= 0:
        raise MeasureError(f"bias block out of range: {bias}")
    values["vcm"] = bias["vcm"]
    params = {"vcm": bias["vcm"], "vrf": bias["vrf"], "iamp": bias["iamp"], "ibuf": bias["ibuf"]}

    runner.run(BLOCKS / "amp.sp", params)
    table = read_table(folder / "amp_gain.txt")
    amplifier = amplifier_fit(table["frequency"], table["gain"])
    values.update((key, amplifier[key]) for key in ("a0", "f1", "fz", "f2", "f3"))
    table = read_table(folder / "amp_input.txt")
    amp_input = capacitance(table["frequency"], table["current"], 1e6)
    amp_supply = read_value(folder / "amp_supply.txt", "isupply")

    runner.run(BLOCKS / "amp_range.sp", params)
    table = read_table(folder / "amp_range.txt")
    values["out_low"], values["out_high"] = min(table["v(out)"]), max(table["v(out)"])
    if not values["out_low"] < values["vcm"] - 0.3 < values["vcm"] + 0.3 < values["out_high"]:
        raise MeasureError(f"output range {values['out_low']:.3f} to {values['out_high']:.3f} V does not hold vcm")
    values["soft"] = SOFT

    runner.run(BLOCKS / "feedback.sp", dict(params, gain_lo=0))
    feedback = feedback_fit(folder)
    values.update((key, feedback[key]) for key in ("cf", "rf", "ilim_fall", "vrise"))
    high.run(BLOCKS / "feedback.sp", dict(params, gain_lo=1))
    quarter = feedback_fit(high.folder)
    values.update((f"{key}_lo", quarter[key]) for key in ("cf", "rf", "ilim_fall"))

    runner.run(BLOCKS / "buffer.sp", params)
    table = read_table(folder / "buffer_dc.txt")
    values["gmb"] = slope_at_zero(table["v-sweep"], table["current"])
    values["ibuf"] = limited_fit(table["v-sweep"], table["current"], values["gmb"])
    table = read_table(folder / "buffer_ac.txt")
    values["gob"] = conductance(table["frequency"], table["output"], 1e6)
    values["ca"] = capacitance(table["frequency"], table["held"], 1e6) - capacitance(table["frequency"], table["follow"], 1e6)
    values["cfar"] = capacitance(table["frequency"], table["output"], 1e6) - values["ca"]
    buffer_input = capacitance(table["frequency"], table["follow"], 1e6)
    buffer_supply = read_value(folder / "buffer_supply.txt", "isupply")

    runner.run(BLOCKS / "inject.sp", params)
    table = read_table(folder / "inject_ac.txt")
    inject_input = capacitance(table["frequency"], table["near"], 1e6)
    table = read_table(folder / "inject_charge.txt")
    values["cunit"] = injected_charge(table["time"], table["current"]) / (15 * vdd)

    values["cin"] = amp_input + buffer_input + inject_input + feedback["ground"]
    values["cin_lo"] = amp_input + buffer_input + inject_input + quarter["ground"]
    values["idd"] = bias["isupply"] + amp_supply + buffer_supply

    # slew at the first pole, for each range scaled until the model's own slew bench falls at the
    # amplifier's rate. The rising step is mostly set by the poles, so it takes the low range's scale.
    target = amplifier_slew(runner, params, SLEW)
    target_lo = amplifier_slew(high, params, SLEW_LO)
    values.update(slew_fall=target[0], slew_rise=target[1], slew_fall_lo=target_lo[0])
    alone = {"cin": amp_input + feedback["ground"], "cin_lo": amp_input + quarter["ground"], "ca": 0.0}
    reached = matched_slew(runner, values, dict(params, **SLEW), alone, ("slew_fall", "slew_rise"), target[0])
    reached_lo = matched_slew(high, values, dict(params, **SLEW_LO), alone, ("slew_fall_lo",), target_lo[0])

    check(values)
    return values, {"slew_fall": target[0], "slew_rise": target[1], "model_slew_fall": reached[0],
                    "model_slew_rise": reached[1], "slew_fall_lo": target_lo[0], "model_slew_fall_lo": reached_lo[0],
                    "vrise_lo": quarter["vrise"]}


def pulse_rise(path, charge):
    """10-90 % rise and charge gain in mV/fC of a pulse deck's OUT, its edge at 20 ns."""
    table = read_table(path)
    step = step_response(table["time"], table["v(out)"], 20e-9, table["time"][-1])
    if not step["falling"]:
        raise MeasureError(f"{path.name}: OUT rises, the channel must invert")
    return step["rise"], step["amplitude"] / charge * 1e-12


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"model: {missing} is not set; run this through signoff", file=sys.stderr)
        return 2
    if not OSDI.is_file():
        print(f"model: {OSDI} is missing; make model builds it", file=sys.stderr)
        return 1
    spice_init(folder)

    try:
        high = runner.below("gain_lo")
        values, rates = fit_blocks(runner, high, vdd)
        runner.run(ROOT / "model" / "pulse_channel.sp", PULSE)
        transistor_rise, transistor_gain = pulse_rise(folder / "pulse_channel.txt", PULSE["charge"])
        runner.run(ROOT / "model" / "pulse_model.sp", PULSE, cells=False, card=model_card(values))
        model_rise, model_gain = pulse_rise(folder / "pulse_model.txt", PULSE["charge"])
        high.run(ROOT / "model" / "pulse_channel.sp", PULSE_LO)
        transistor_rise_lo, transistor_gain_lo = pulse_rise(high.folder / "pulse_channel.txt", PULSE_LO["charge"])
        high.run(ROOT / "model" / "pulse_model.sp", PULSE_LO, cells=False, card=model_card(values))
        model_rise_lo, model_gain_lo = pulse_rise(high.folder / "pulse_model.txt", PULSE_LO["charge"])
        error = rise_error(model_rise, transistor_rise)
        error_lo = rise_error(model_rise_lo, transistor_rise_lo)
    except MeasureError as problem:
        print(f"model error: {problem}", file=sys.stderr)
        return 1

    (folder / DEFAULTS).write_text(defaults_text(values, corner))
    figures = [("rise_error_pct", error), ("rise_ns", model_rise * 1e9), ("gain_mv_fc", model_gain),
               ("transistor_rise_ns", transistor_rise * 1e9), ("transistor_gain_mv_fc", transistor_gain),
               ("rise_error_lo_pct", error_lo), ("rise_lo_ns", model_rise_lo * 1e9), ("gain_lo_mv_fc", model_gain_lo),
               ("transistor_rise_lo_ns", transistor_rise_lo * 1e9), ("transistor_gain_lo_mv_fc", transistor_gain_lo),
               ("amp_slew_fall_v_us", rates["slew_fall"] * 1e-6), ("amp_slew_rise_v_us", rates["slew_rise"] * 1e-6),
               ("model_slew_fall_v_us", rates["model_slew_fall"] * 1e-6),
               ("model_slew_rise_v_us", rates["model_slew_rise"] * 1e-6),
               ("amp_slew_fall_lo_v_us", rates["slew_fall_lo"] * 1e-6),
               ("model_slew_fall_lo_v_us", rates["model_slew_fall_lo"] * 1e-6),
               ("vrise_lo_mv", rates["vrise_lo"] * 1e3)]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    for key, unit, _ in PARAMETERS:
        print(f"param_{key} = {values[key]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
