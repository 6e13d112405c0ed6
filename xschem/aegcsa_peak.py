"""Writes xschem/aegcsa_peak.sch from the device table below.

Run `make peak-schematic` after a change to the table, and commit the script and
the schematic together. Edits made in xschem are lost at the next run.
"""

import sys
from pathlib import Path

# pin offsets of the kit's symbols
PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "mim": {"c0": (0, -30), "c1": (0, 30)},
}
SYMBOLS = {"nfet_01v8": "nfet", "nfet_01v8_lvt": "nfet", "pfet_01v8": "pfet", "pfet_01v8_lvt": "pfet"}
COLUMNS = 6


def mos(name, model, width, length, drain, gate, source, body, note=""):
    return {"name": name, "model": model, "W": width, "L": length,
            "nets": {"D": drain, "G": gate, "S": source, "B": body}, "note": note}


DEVICES = [
    # bias
    mos("MN0", "nfet_01v8", 8, 4, "IBIAS", "IBIAS", "VSS", "VSS",
        "ibias diode, 6.7 ua from the bias block,\n8/4 so that its 1/f noise stays small"),
    mos("MN1", "nfet_01v8", 12, 4, "VBP", "IBIAS", "VSS", "VSS", "10 ua to the pmos diode"),
    mos("MP0", "pfet_01v8_lvt", 8, 2, "VBP", "VBP", "VDD", "VDD", "pmos bias diode, 10 ua"),

    # ota
    mos("MP1", "pfet_01v8_lvt", 4, 2, "TAIL", "VBP", "VDD", "VDD", "ota tail, 5 ua, sets the loop crossover near 2.5 mhz"),
    mos("MP2", "pfet_01v8_lvt", 32, 2, "NA", "PEAK", "TAIL", "TAIL",
        "lvt pair in weak inversion, well on the tail\nso that the tail fits under vdd at vcm"),
    mos("MP3", "pfet_01v8_lvt", 32, 2, "X", "SHAPED", "TAIL", "TAIL", "lvt pair, shaped side drives the sink"),
    mos("MN2", "nfet_01v8_lvt", 8, 8, "NA", "NA", "VSS", "VSS", "mirror, 8/8 for output resistance at x"),
    mos("MN3", "nfet_01v8_lvt", 8, 8, "X", "NA", "VSS", "VSS", "mirror, 8/8"),

    # sink and hold
    mos("MN4", "nfet_01v8_lvt", 1, 1, "X", "X", "VSS", "VSS", "sink diode, takes the ota output current"),
    mos("MN5", "nfet_01v8_lvt", 1, 1, "HOLD", "X", "VSS", "VSS",
        "one-way sink, equal to its diode, lvt so that\nx stays under the tail with shaped at 0.15 v"),
    {"name": "CH", "model": "cap_mim_m3_1", "W": 31.6, "L": 31.6, "nets": {"c0": "HOLD", "c1": "VSS"},
     "note": "hold, about 2 pf, bottom plate on vss"},

    # follower
    mos("MP5", "pfet_01v8_lvt", 16, 2, "FTAIL", "VBP", "VDD", "VDD",
        "follower tail, 20 ua, its pole near 20 mhz\nstays clear of the loop crossover"),
    mos("MP6", "pfet_01v8_lvt", 20, 0.5, "FA", "HOLD", "FTAIL", "VDD", "follower pair, well at vdd for headroom at 0.15 v"),
    mos("MP7", "pfet_01v8_lvt", 20, 0.5, "PEAK", "PEAK", "FTAIL", "VDD", "follower pair"),
    mos("MN6", "nfet_01v8_lvt", 16, 2, "FA", "FA", "VSS", "VSS", "follower mirror 16/2"),
    mos("MN7", "nfet_01v8_lvt", 16, 2, "PEAK", "FA", "VSS", "VSS", "follower mirror 16/2"),

    # reset
    mos("MN8", "nfet_01v8", 2.4, 4, "RS", "IBIAS", "VSS", "VSS", "2 ua for the pull-up and its copy"),
    mos("MN9", "nfet_01v8", 1, 0.5, "RP", "PD_RST", "RS", "VSS", "reset switch"),
    mos("MP8", "pfet_01v8", 2, 4, "RP", "RP", "VDD", "VDD", "pull-up diode"),
    mos("MP9", "pfet_01v8", 2, 4, "HOLD", "RP", "VDD", "VDD", "pull-up, 2 ua, recharges ch at 1 v/us"),
    mos("MP11", "pfet_01v8", 1.5, 4, "X", "RP", "VDD", "VDD",
        "copy into the sink diode, 3/4 of the pull-up on purpose.\n"
        "the ota supplies the other 0.5 ua in reset, about two sigma\n"
        "of the mismatch, so once pd_rst falls the sink brings ch down to\n"
        "the level at which the ota current is zero, as at a peak"),
    mos("MP10", "pfet_01v8", 1, 0.5, "RP", "PD_RST", "VDD", "VDD", "keeps the pull-up gates at vdd while armed"),
]

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "IBIAS"), ("ipin", "SHAPED"), ("ipin", "PD_RST"), ("opin", "PEAK")]


def schematic(devices, ports):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {written by xschem/aegcsa_peak.py from its device table, do not edit here} 40 -620 0 0 0.2 0.2 {}"]
    parts = []
    label = 0
    for index, device in enumerate(devices):
        x = 200 + (index % COLUMNS) * 420
        y = -100 - (index // COLUMNS) * 260
        model = device["model"]
        if model in SYMBOLS:
            pins = PINS[SYMBOLS[model]]
            attributes = (f"name={device['name']}\nL={device['L']}\nW={device['W']}\nnf=1\nmult=1\n"
                          f"model={model}\nspiceprefix=X\n")
            parts.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{{attributes}}}")
        else:
            pins = PINS["mim"]
            parts.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={device['name']} model={model} "
                         f"W={device['W']} L={device['L']} MF=1 spiceprefix=X}}")
        for pin, net in device["nets"].items():
            dx, dy = pins[pin]
            label += 1
            parts.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {0 if dx < 0 else 1} {{name=l{label} lab={net}}}")
        if device["note"]:
            lines.append(f"T {{{device['note']}}} {x + 40} {y - 60} 0 0 0.15 0.15 {{}}")
    for number, (kind, net) in enumerate(ports, 1):
        parts.append(f"C {{devices/{kind}.sym}} 40 {-100 - number * 60} 0 {1 if kind == 'iopin' else 0} "
                     f"{{name=p{number} lab={net}}}")
    return "\n".join(lines + parts) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_suffix(".sch")
    target.write_text(schematic(DEVICES, PORTS))
