"""Writes xschem/aegcsa_shaper.sch from the device table below.

Run `make shaper-schematic` after a change to the table, and commit the script and
the schematic together. Edits made in xschem are lost at the next run.
"""

import sys

SYMBOLS = {"nfet_01v8": "sky130_fd_pr/nfet_01v8.sym", "nfet_01v8_lvt": "sky130_fd_pr/nfet_01v8_lvt.sym",
           "pfet_01v8_lvt": "sky130_fd_pr/pfet_01v8_lvt.sym", "res": "sky130_fd_pr/res_high_po_0p35.sym",
           "cap": "sky130_fd_pr/cap_mim_m3_1.sym"}

# sizes in um; the bias block sources 6.7 uA into IBIAS, which the 4 um fingers copy
SIZES = dict(pair_w=40, pair_l=1, pair_nf=4, mirror_w=8, mirror_l=2, mirror_nf=2, tail_w=36, bias_l=2, tail_nf=9,
             stage_w=32, stage_nf=8, sink_w=72, sink_nf=18, zero_l=4, miller=35, diode_w=8, diode_nf=2,
             cs=22.4, rs_segments=4, rs_l=51.7, r2i_l=36.1, r2f_l=38.1, ro_l=20, co=50)


def fet(name, kind, drain, gate, source, body, width, length, fingers):
    return dict(name=name, kind=kind, pins=(drain, gate, source, body), W=width, L=length, nf=fingers)


def res(name, plus, minus, length):
    return dict(name=name, kind="res", pins=(plus, minus), L=length)


def cap(name, top, bottom, width):
    return dict(name=name, kind="cap", pins=(top, bottom), W=width, L=width)


def amplifier(n, inverting, out, s):
    tail, x, y, z = f"T{n}", f"X{n}", f"Y{n}", f"Z{n}"
    return [
        fet(f"M{n}1", "nfet_01v8_lvt", x, inverting, tail, "VSS", s["pair_w"], s["pair_l"], s["pair_nf"]),
        fet(f"M{n}2", "nfet_01v8_lvt", y, "VCM", tail, "VSS", s["pair_w"], s["pair_l"], s["pair_nf"]),
        fet(f"M{n}3", "pfet_01v8_lvt", x, x, "VDD", "VDD", s["mirror_w"], s["mirror_l"], s["mirror_nf"]),
        fet(f"M{n}4", "pfet_01v8_lvt", y, x, "VDD", "VDD", s["mirror_w"], s["mirror_l"], s["mirror_nf"]),
        fet(f"M{n}5", "nfet_01v8", tail, "IBIAS", "VSS", "VSS", s["tail_w"], s["bias_l"], s["tail_nf"]),
        fet(f"M{n}6", "pfet_01v8_lvt", out, y, "VDD", "VDD", s["stage_w"], s["mirror_l"], s["stage_nf"]),
        fet(f"M{n}7", "nfet_01v8", out, "IBIAS", "VSS", "VSS", s["sink_w"], s["bias_l"], s["sink_nf"]),
        res(f"RZ{n}", y, z, s["zero_l"]),
        cap(f"CC{n}", z, out, s["miller"]),
    ]


def devices(s):
    table = [
        fet("MB0", "nfet_01v8", "IBIAS", "IBIAS", "VSS", "VSS", s["diode_w"], s["bias_l"], s["diode_nf"]),
        cap("CDA", "VG", "OUT", 21.25),
        cap("CDB", "VG", "OUT", 21.25),
        fet("MRPZA", "pfet_01v8_lvt", "OUT", "VRF", "VG", "VDD", 2, 2, 1),
        fet("MRPZB", "pfet_01v8_lvt", "OUT", "VRF", "VG", "VDD", 2, 2, 1),
    ]
    table += [cap(f"CS{c}", "VG", "V1", s["cs"]) for c in "ABCD"]
    rs = ["VG"] + [f"RS{i}" for i in range(1, s["rs_segments"])] + ["V1"]
    table += [res(f"RS{i + 1}", rs[i], rs[i + 1], s["rs_l"]) for i in range(s["rs_segments"])]
    table += amplifier(1, "VG", "V1", s)
    table.append(res("R2I", "V1", "VI", s["r2i_l"]))
    r2 = ["VI"] + [f"RF{i}" for i in range(1, 6)] + ["V2"]
    table += [res(f"R2F{i + 1}", r2[i], r2[i + 1], s["r2f_l"]) for i in range(6)]
    table += [cap(f"C2F{c}", "VI", "V2", 21.25) for c in "ABCD"]
    table += amplifier(2, "VI", "V2", s)
    table.append(res("RO", "V2", "SHAPED", s["ro_l"]))
    table.append(cap("CO", "SHAPED", "VSS", s["co"]))
    return table


# groups of devices, their place and the comment beside them
GROUPS = [
    (["MB0"], 0, -200, ["ibias diode, 6.7 ua sourced in by the bias block;", "w 8 l 2 keeps its 1/f noise out of the enc"]),
    (["CDA", "CDB"], 400, -200, ["cd, two plates equal to the feedback's extracted cf", "(0.916 pf at tt), bottom plates on out"]),
    (["MRPZA", "MRPZB"], 400, -600, ["rpz, two devices equal to rf on vrf with their wells at vdd,",
                                     "so rpz cd = rf cf and the tail of out cancels at any amplitude"]),
    (["CSA", "CSB", "CSC", "CSD"], 900, -200, ["cs, four 22.4 um plates, cd / cs = 0.45,", "so v1 moves 0.27 v at full scale"]),
    (["RS1", "RS2", "RS3", "RS4"], 900, -650, ["rs, 210 kohm, rs cs = 0.85 us, so that ro co and the corners",
                                               "keep the peak within 0.7 to 1.4 us"]),
    (["M11", "M12", "M13", "M14", "M15", "M16", "M17", "RZ1", "CC1"], 1700, -200,
     ["a1, nmos lvt pair with a pmos mirror; a pmos pair left the tail 0.09 v at ss_cold,",
      "where vdd - vcm is 0.8 v. pair w 40 l 1 at 15 ua a side for its 1/f noise, which reaches",
      "shaped at the gain of a2. 30 ua tail and 60 ua output stage, 0.1 ma in all, for v1's",
      "swing of about 0.3 v either side of vcm at full scale.",
      "miller 2.5 pf with 4.9 kohm: 75 deg or more in the shaper loop at every corner"]),
    (["R2I"], 3300, -200, ["r2i, r2f / r2i = 6.3 puts shaped near 1 mv/fc at tt"]),
    (["R2F1", "R2F2", "R2F3", "R2F4", "R2F5", "R2F6"], 3300, -800, ["r2f, 233 kohm in six segments, r2f c2f = rs cs"]),
    (["C2FA", "C2FB", "C2FC", "C2FD"], 3700, -200, ["c2f, four plates equal to cd's;", "one plate would double the kT/C of r2i and r2f"]),
    (["M21", "M22", "M23", "M24", "M25", "M26", "M27", "RZ2", "CC2"], 4300, -200,
     ["a2, the same amplifier; its 60 ua sink takes v2 from vcm down towards 0.2 v",
      "(code 15 at ss_cold) with 0.2 pf of gate load on shaped"]),
    (["RO", "CO"], 5900, -200,
     ["ro co, 100 ns low-pass outside a2's loop. a2's output noise runs flat to its",
      "crossover near 15 mhz, and without this pole it set most of the enc at shaped"]),
]

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "IBIAS"), ("ipin", "VCM"), ("ipin", "VRF"), ("ipin", "OUT"),
         ("opin", "SHAPED")]


def place(device, x, y, labels, components):
    kind, name = device["kind"], device["name"]
    if kind == "res":
        props = f"name={name}\nL={device['L']}\nmodel=res_high_po_0p35\nspiceprefix=X\nmult=1\n"
        pins = [(x, y - 30, device["pins"][0]), (x, y + 30, device["pins"][1]), (x - 20, y, "VSS")]
    elif kind == "cap":
        props = f"name={name} model=cap_mim_m3_1 W={device['W']} L={device['L']} MF=1 spiceprefix=X"
        pins = [(x, y - 30, device["pins"][0]), (x, y + 30, device["pins"][1])]
    else:
        drain, gate, source, body = device["pins"]
        props = f"name={name}\nL={device['L']}\nW={device['W']}\nnf={device['nf']}\nmult=1\nmodel={kind}\nspiceprefix=X\n"
        top, bottom = (drain, source) if kind.startswith("n") else (source, drain)
        pins = [(x + 20, y - 30, top), (x - 20, y, gate), (x + 20, y + 30, bottom), (x + 20, y, body)]
    components.append(f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{{props}}}")
    for px, py, net in pins:
        labels.append((px, py, net, 0 if px < x else 1))


def main(path):
    table = {device["name"]: device for device in devices(SIZES)}
    used, components, labels, texts = set(), [], [], []
    for names, x0, y0, comment in GROUPS:
        for index, name in enumerate(names):
            place(table[name], x0 + index % 5 * 150, y0 + index // 5 * 200, labels, components)
            used.add(name)
        texts.append((x0 - 40, y0 - 110 - 20 * (len(comment) - 1), "\n".join(comment)))
    if set(table) - used:
        sys.exit(f"devices placed in no group: {sorted(set(table) - used)}")
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append("T {written by xschem/aegcsa_shaper.py} -300 -500 0 0 0.2 0.2 {}")
    lines += [f"T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}" for x, y, text in texts]
    lines += components
    lines += [f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{index + 1} lab={net}}}"
              for index, (x, y, net, flip) in enumerate(labels)]
    lines += [f"C {{devices/{kind}.sym}} -300 {-400 + 40 * index} 0 {1 if kind != 'opin' else 0} "
              f"{{name=p{index + 1} lab={net}}}" for index, (kind, net) in enumerate(PORTS)]
    with open(path, "w") as output:
        output.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1])
