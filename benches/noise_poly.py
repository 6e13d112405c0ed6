"""Share of the kit's poly resistors in the noise bench's ENC.

Run by signoff as the command bench noise_poly (make noise-poly), once a corner. Every poly resistor of the
netlist is measured alone at the corner by a DC run, and the noise deck runs on the netlist as it is, on a copy
with a plain resistor of that value in place of each, and on a copy whose plain resistors are made silent
(noisy=0). Any failed run, unread line or netlist without a poly resistor fails.
"""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
from fit import Runner  # noqa: E402
from measure import MeasureError  # noqa: E402

POLY = re.compile(r"sky130_fd_pr__res_x?high_po(_\w+)?$", re.IGNORECASE)

# the kit's combined models leave the poly's voltage coefficient out, so any small drive reads the same value
PROBE_VOLTS = 0.1


@dataclass
class Resistor:
    scope: str
    name: str
    nodes: list
    model: str
    parameters: str
    lines: list

    @property
    def label(self):
        return re.sub(r"\W", "_", f"r_{self.scope}_{self.name}" if self.scope else f"r_{self.name}").lower()


# netlist reading

def statements(lines):
    """Physical line numbers of each statement, with continuation lines joined to the last statement."""
    groups = []
    for number, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("+"):
            statement = next((group for group in reversed(groups) if not is_comment(lines[group[0]])), None)
            if statement is None:
                raise MeasureError(f"line {number + 1}: continuation with nothing to continue")
            statement.append(number)
        else:
            groups.append([number])
    return groups


def is_comment(line):
    stripped = line.strip()
    return not stripped or stripped.startswith("*")


def joined(lines, group):
    return " ".join([lines[group[0]].strip()] + [lines[number].strip()[1:].strip() for number in group[1:]])


def split_words(text):
    """Words of a statement; quotes and braces keep their spaces."""
    words, word, depth, quote = [], "", 0, None
    for character in text:
        if quote:
            quote = None if character == quote else quote
        elif character in "'\"":
            quote = character
        elif character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        elif character.isspace() and depth == 0:
            if word:
                words.append(word)
            word = ""
            continue
        word += character
    if quote or depth:
        raise MeasureError(f"unbalanced quote or brace in {text[:80]!r}")
    if word:
        words.append(word)
    return words


def poly_resistors(text):
    """Every res_high_po instance of a netlist, with the subcircuit that holds it.

    A subcircuit call (schematic or Magic's rsubcircuit extraction) has three nodes, the last the body, and
    a resistor line naming the model has two.
    """
    lines = text.split("\n")
    scopes, found, names = [], [], set()
    for group in statements(lines):
        if is_comment(lines[group[0]]):
            continue
        words = split_words(joined(lines, group))
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise MeasureError(f"line {group[0] + 1}: .subckt without a name")
            scopes.append(words[1])
            continue
        if keyword == ".ends":
            if not scopes:
                raise MeasureError(f"line {group[0] + 1}: .ends outside a subcircuit")
            scopes.pop()
            continue
        if keyword.startswith("."):
            continue
        scope = scopes[-1] if scopes else ""
        models = [index for index, word in enumerate(words[1:], 1) if POLY.match(word)]
        if not models:
            names.add((scope, keyword))
            continue
        if keyword[0] not in "xr":
            raise MeasureError(f"line {group[0] + 1}: {words[0]} names a poly resistor but is neither a call nor a resistor")
        index = models[0]
        wanted = 3 if keyword[0] == "x" else 2
        nodes = words[1:index]
        if len(nodes) != wanted or any("=" in node for node in nodes):
            raise MeasureError(f"line {group[0] + 1}: {words[0]} has nodes {nodes}, not {wanted}")
        parameters = " ".join(words[index + 1:])
        if any("=" not in word for word in words[index + 1:]):
            raise MeasureError(f"line {group[0] + 1}: {words[0]} has a parameter without a value: {parameters!r}")
        found.append(Resistor(scope, words[0], nodes, words[index], parameters, group))
    if scopes:
        raise MeasureError(f"subcircuit {scopes[-1]} has no .ends")
    if not found:
        raise MeasureError("the netlist holds no poly resistor")
    for resistor in found:
        name = (resistor.scope, plain_name(resistor).lower())
        if name in names:
            raise MeasureError(f"{plain_name(resistor)} is taken in {resistor.scope or 'the top level'}")
        names.add(name)
    return found


def plain_name(resistor):
    return resistor.name if resistor.name[0] in "rR" else "R" + resistor.name


# resistance at the corner

def resistance_deck(resistors):
    """Body of a deck that drives each poly resistor alone with PROBE_VOLTS, body and far end at ground."""
    lines = ["* poly resistors, each alone at the corner"]
    for index, resistor in enumerate(resistors):
        lines.append(f"* {resistor.label}")
        lines.append(f"vprobe{index} probe{index} 0 {PROBE_VOLTS}")
        lines.append(f"xprobe{index} probe{index} 0 0 {resistor.model} {resistor.parameters}".rstrip())
    lines += [".control", "op"]
    for index in range(len(resistors)):
        lines.append(f"let resistance{index} = -{PROBE_VOLTS} / i(vprobe{index})")
        lines.append(f"print resistance{index} {'>' if index == 0 else '>>'} poly_resistance.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistances(path, count):
    values = [measure.read_value(path, f"resistance{index}") for index in range(count)]
    for index, value in enumerate(values):
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"resistance{index} reads {value:g} Ohm")
    return values


def substituted(text, resistors, values, quiet=False):
    """The netlist with a plain resistor of the measured value in place of each poly resistor."""
    lines = text.split("\n")
    replaced = {}
    for resistor, value in zip(resistors, values):
        first, *rest = resistor.lines
        replaced[first] = f"{plain_name(resistor)} {resistor.nodes[0]} {resistor.nodes[1]} {value:.9g}" \
            + (" noisy=0" if quiet else "")
        replaced.update((number, None) for number in rest)
    output = [replaced.get(number, line) for number, line in enumerate(lines)]
    return "\n".join(line for line in output if line is not None)


# runs

def spice_init(folder):
    """The noise bench's own ngspice settings, with the project on the source path for its includes."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       f"set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")


def noise_enc(folder, header, netlist):
    spice_init(folder)
    Runner(folder, header, netlist).run(ROOT / "benches" / "noise.sp")
    return dict(measure.noise(folder))


def bound(folder, header, netlist):
    text = netlist.read_text()
    resistors = poly_resistors(text)

    # Runner writes its deck into the run folder under the source's name, so the source sits apart
    spice_init(folder)
    source = folder / "source"
    source.mkdir(exist_ok=True)
    (source / "poly_resistance.sp").write_text(resistance_deck(resistors))
    Runner(folder, header, netlist).run(source / "poly_resistance.sp")
    values = resistances(folder / "poly_resistance.txt", len(resistors))

    runs = {"kit": netlist}
    for name, quiet in (("plain", False), ("quiet", True)):
        runs[name] = folder / f"cells_{name}.spice"
        runs[name].write_text(substituted(text, resistors, values, quiet))
    enc = {name: noise_enc(folder / name, header, path) for name, path in runs.items()}

    kit, plain, quiet = (enc[name]["enc_e"] for name in runs)
    figures = [("enc_kit_e", kit), ("enc_plain_e", plain), ("enc_difference_e", plain - kit), ("enc_quiet_e", quiet),
               ("enc_poly_added_e", plain - quiet), ("enc_poly_alone_e", alone(plain, quiet))]
    figures += [(f"gain_{name}_mv_fc", enc[name]["gain_v_pc"]) for name in runs]
    figures += [(f"{resistor.label}_kohm", value / 1e3) for resistor, value in zip(resistors, values)]
    return figures


def alone(total, without):
    """ENC of the sources that make the difference between two runs, as uncorrelated noise adds in power."""
    power = total ** 2 - without ** 2
    return math.copysign(math.sqrt(abs(power)), power)


# record

HEAD = ("# written by benches/noise_poly.py through make noise-poly (signoff sim benches/noise_poly.toml noise_poly"
        " --corner tt,ss_hot,ss_cold,ff_cold --samples 0). ENC of the noise bench with the kit's poly resistors (kit),"
        " with plain resistors of their values at the corner in their place (plain), and with those plain resistors"
        " silent (quiet). Each block is simulated as signoff/aegcsa.toml lists it, extracted by Magic (capacitance"
        " only) where it has a layout key, and the plain resistors leave out the kit's poly-to-body capacitance.")


def record(path, folders):
    """One CSV of the corners' rows, in the order given."""
    header, rows = None, []
    for folder in folders:
        source = Path(folder) / "noise_poly.csv"
        if not source.is_file():
            raise MeasureError(f"{source}: no such file")
        lines = [line for line in source.read_text().split("\n") if line]
        if len(lines) != 2:
            raise MeasureError(f"{folder}: no header and row in noise_poly.csv")
        if header not in (None, lines[0]):
            raise MeasureError(f"{folder}: other columns than the corners before it")
        header = lines[0]
        rows.append(lines[1])
    if not rows:
        raise MeasureError("no corner to record")
    Path(path).write_text("\n".join([HEAD, header] + rows) + "\n")


def main(argv):
    if len(argv) >= 3 and argv[1] == "record":
        try:
            record(argv[2], argv[3:])
        except MeasureError as problem:
            print(f"noise_poly error: {problem}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 1:
        print("usage: noise_poly.py, or noise_poly.py record CSV FOLDER...", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"noise_poly: {missing} is not set; run this through signoff", file=sys.stderr)
        return 2
    try:
        figures = bound(folder, header, netlist)
    except MeasureError as problem:
        print(f"noise_poly error: {problem}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    columns = ",".join(["corner"] + [name for name, _ in figures])
    row = ",".join([corner] + [f"{value:.6g}" for _, value in figures])
    (folder / "noise_poly.csv").write_text(f"{columns}\n{row}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
