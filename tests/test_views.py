import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
VIEW = ROOT / "rtl" / "aegcsa_channel.v"
NETLIST = ROOT / "spice" / "aegcsa_channel.spice"


class ViewError(Exception):
    pass


def verilog_ports(text, module="aegcsa_channel"):
    """Port names of one module header, in order."""
    text = re.sub(r"//[^\n]*", "", text)
    found = re.search(rf"\bmodule\s+{module}\s*\((.*?)\)\s*;", text, re.S)
    if not found:
        raise ViewError(f"no header of module {module}")
    ports = []
    for item in found.group(1).split(","):
        words = item.split()
        if not words or not re.fullmatch(r"[A-Za-z_]\w*", words[-1]):
            raise ViewError(f"unreadable port {item.strip()!r}")
        ports.append(words[-1])
    return ports


def spice_ports(text, subckt="aegcsa_channel"):
    """Port names of one .subckt line, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == subckt:
            return [word for word in words[2:] if "=" not in word]
    raise ViewError(f"no .subckt {subckt}")


def differences(view, netlist):
    ours, theirs = verilog_ports(view), spice_ports(netlist)
    if ours == theirs:
        return []
    return [f"port {index}: {a} against {b}" for index, (a, b) in enumerate(zip(ours, theirs)) if a != b] + \
        ([f"{len(ours)} ports against {len(theirs)}"] if len(ours) != len(theirs) else [])


def test_view_matches_the_netlist():
    assert differences(VIEW.read_text(), NETLIST.read_text()) == []


# the view with one port renamed, one left out, and two swapped
MUTATIONS = [
    ("    input  wire INJ2,\n", "    input  wire INJ_2,\n"),
    ("    input  wire INJ3,\n    input  wire GAIN_LO,\n", "    input  wire INJ3,\n"),
    ("    input  wire IN,\n    output wire OUT,\n", "    output wire OUT,\n    input  wire IN,\n"),
]


@pytest.mark.parametrize("old, new", MUTATIONS)
def test_a_port_that_differs_is_found(old, new):
    view = VIEW.read_text()
    assert old in view
    assert differences(view.replace(old, new), NETLIST.read_text())


def test_a_view_without_the_module_fails():
    with pytest.raises(ViewError):
        verilog_ports("module other (input a);\nendmodule\n")


def test_a_netlist_without_the_channel_fails():
    with pytest.raises(ViewError):
        spice_ports(".subckt other a b\n.ends\n")


def test_view_compiles():
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    result = subprocess.run(["iverilog", "-o", "/dev/null", str(VIEW)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
