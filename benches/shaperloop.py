"""Runs benches/shaperloop.sp once for each of the shaper's two amplifiers.

The shaper is a single leaf, so a loop inside it can be broken only in a copy of its
netlist. For each amplifier the copy moves its output stage (every transistor on the
output net, and the Miller capacitor from its Z net) onto DRIVER and leaves the rest of
the output net as LOAD. Run through signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER and
SIGNOFF_NETLIST; the figures are those of `measure.py shaperloop` on the folder.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "shaperloop.sp"
CELL = "aegcsa_shaper"
AMPLIFIERS = {"a1": ("V1", "Z1"), "a2": ("V2", "Z2")}
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_")


def subcircuit(netlist, name):
    """The lines of one .subckt, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", netlist)
    lines = joined.split("\n")
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            for stop in range(start + 1, len(lines)):
                if lines[stop].split()[:1] and lines[stop].split()[0].lower() == ".ends":
                    return lines[start:stop + 1]
    raise ValueError(f"no subcircuit {name} in the netlist")


def opened(lines, net, miller):
    """The subcircuit renamed aegcsa_shaper_open, with net split into DRIVER and LOAD.

    A port that was net stays a port and is tied to LOAD inside, so the bench sees it as before.
    """
    header = lines[0].split()
    ports = header[2:]
    body, moved = [], 0
    for line in lines[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*") or net not in words:
            body.append(line)
            continue
        terminals = [index for index, word in enumerate(words) if word == net]
        driver = TRANSISTOR.search(line) or miller in words
        for index in terminals:
            words[index] = "DRIVER" if driver else "LOAD"
        moved += bool(driver)
        body.append(" ".join(words))
    if moved < 3:
        raise ValueError(f"only {moved} devices of the output stage found on {net}")
    top = [".subckt aegcsa_shaper_open " + " ".join(ports + ["DRIVER", "LOAD"])]
    if net in ports:
        top.append(f"vtie {net} LOAD 0")
    return "\n".join(top + body + [".ends"]) + "\n"


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"shaperloop: {missing} is not set; run this through signoff", file=sys.stderr)
        return 2

    lines = subcircuit(netlist.read_text(), CELL)
    title, _, body = DECK.read_text().partition("\n")
    for name, (net, miller) in AMPLIFIERS.items():
        run = folder / name
        run.mkdir(exist_ok=True)
        (run / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        (run / "shaper_open.spice").write_text(opened(lines, net, miller))
        deck = "\n".join([title, f".include {header}", f".include {netlist}", ".include shaper_open.spice"]) + "\n" + body
        (run / "shaperloop.sp").write_text(deck)
        with open(run / "shaperloop.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", "shaperloop.sp"], cwd=run, stdout=log,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
        text = (run / "shaperloop.log").read_text()
        failed = [line for line in text.split("\n") if line.lower().startswith(("error", "fatal"))]
        if status != 0 or failed:
            print(f"shaperloop {name}: ngspice failed ({status}): {' | '.join(failed[:3])}", file=sys.stderr)
            return 1
        for suffix in ("voltage", "current"):
            (run / f"shaperloop_{suffix}.txt").rename(folder / f"shaperloop_{name}_{suffix}.txt")

    return measure.main(["measure.py", "shaperloop", str(folder)])


if __name__ == "__main__":
    sys.exit(main())
