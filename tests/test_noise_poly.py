import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import noise_poly  # noqa: E402
from measure import MeasureError  # noqa: E402

# one poly resistor in each form: xschem's, Magic's rsubcircuit extraction, Magic's with its
# parameters on a continuation line, and a resistor line that names the generic model
NETLIST = """* cells
.subckt aegcsa_amp VDD VSS IB INP INN OUT
X1 VDD y OUT VDD sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.5
X33 z y VSS sky130_fd_pr__res_high_po_0p35 l=1
X24 z OUT sky130_fd_pr__cap_mim_m3_1 l=25.4 w=25.4
Cw0 IB OUT 5.04786e-15
.ends aegcsa_amp

.subckt aegcsa_bias VDD VSS IREF IBAMP IBBUF VCM VRF
XRC IREF VBN VSS sky130_fd_pr__res_high_po_0p35 L=21 mult=1 m=1
XMN0 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
X7 VDD VCMR VSS
* the extractor's comment
+ sky130_fd_pr__res_high_po w=0.35
+ l=40
R2 VCMR VSS sky130_fd_pr__res_high_po w=0.35 l=46
.ends
"""

PLAIN = """* cells
.subckt aegcsa_amp VDD VSS IB INP INN OUT
X1 VDD y OUT VDD sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.5
RX33 z y 1958.25661
X24 z OUT sky130_fd_pr__cap_mim_m3_1 l=25.4 w=25.4
Cw0 IB OUT 5.04786e-15
.ends aegcsa_amp

.subckt aegcsa_bias VDD VSS IREF IBAMP IBBUF VCM VRF
RXRC IREF VBN 21857.1025
XMN0 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
RX7 VDD VCMR 40761.006
* the extractor's comment
R2 VCMR VSS 46730.6598
.ends
"""

VALUES = [1958.25661, 21857.1025, 40761.006, 46730.6598]


def test_every_form_is_found():
    found = noise_poly.poly_resistors(NETLIST)
    assert [(r.scope, r.name, r.nodes, r.parameters) for r in found] == [
        ("aegcsa_amp", "X33", ["z", "y", "VSS"], "l=1"),
        ("aegcsa_bias", "XRC", ["IREF", "VBN", "VSS"], "L=21 mult=1 m=1"),
        ("aegcsa_bias", "X7", ["VDD", "VCMR", "VSS"], "w=0.35 l=40"),
        ("aegcsa_bias", "R2", ["VCMR", "VSS"], "w=0.35 l=46"),
    ]
    assert [r.label for r in found] == ["r_aegcsa_amp_x33", "r_aegcsa_bias_xrc", "r_aegcsa_bias_x7", "r_aegcsa_bias_r2"]


def test_plain_resistors_take_their_place():
    found = noise_poly.poly_resistors(NETLIST)
    assert noise_poly.substituted(NETLIST, found, VALUES) == PLAIN
    quiet = noise_poly.substituted(NETLIST, found, VALUES, quiet=True)
    assert "RX33 z y 1958.25661 noisy=0\n" in quiet
    assert quiet.count("noisy=0") == 4
    assert "sky130_fd_pr__res_high_po" not in quiet


def test_each_resistor_runs_alone_with_its_own_parameters():
    deck = noise_poly.resistance_deck(noise_poly.poly_resistors(NETLIST))
    assert "xprobe0 probe0 0 0 sky130_fd_pr__res_high_po_0p35 l=1\n" in deck
    assert "xprobe1 probe1 0 0 sky130_fd_pr__res_high_po_0p35 L=21 mult=1 m=1\n" in deck
    assert "xprobe2 probe2 0 0 sky130_fd_pr__res_high_po w=0.35 l=40\n" in deck
    assert "xprobe3 probe3 0 0 sky130_fd_pr__res_high_po w=0.35 l=46\n" in deck
    assert "let resistance3 = -0.1 / i(vprobe3)\n" in deck


def test_resistances_are_read_in_order(tmp_path):
    path = tmp_path / "poly_resistance.txt"
    path.write_text("resistance0 = 1.9582566132e+03\nresistance1 = 2.1857102458e+04\n")
    assert noise_poly.resistances(path, 2) == [1958.2566132, 21857.102458]
    with pytest.raises(MeasureError):
        noise_poly.resistances(path, 3)
    path.write_text("resistance0 = -1.9582566132e+03\n")
    with pytest.raises(MeasureError):
        noise_poly.resistances(path, 1)


@pytest.mark.parametrize("line", [
    "XRZ Y Z sky130_fd_pr__res_high_po_0p35 L=1",
    "XRZ Y Z W VSS sky130_fd_pr__res_high_po_0p35 L=1",
    "R2 VCMR sky130_fd_pr__res_high_po w=0.35 l=46",
    "XRZ Y Z VSS sky130_fd_pr__res_high_po_0p35 L=1 21",
    "XRZ Y Z VSS sky130_fd_pr__res_high_po_0p35 L='21",
    "MRZ Y Z VSS sky130_fd_pr__res_high_po_0p35 L=1",
])
def test_garbled_resistor_fails(line):
    with pytest.raises(MeasureError):
        noise_poly.poly_resistors(f".subckt cell A B\n{line}\n.ends\n")


def test_netlist_without_poly_resistor_fails():
    with pytest.raises(MeasureError):
        noise_poly.poly_resistors(".subckt cell A B\nR1 A B 10k\nXC A B sky130_fd_pr__cap_mim_m3_1 l=20 w=20\n.ends\n")
    with pytest.raises(MeasureError):
        noise_poly.poly_resistors("")


def test_taken_name_fails():
    with pytest.raises(MeasureError):
        noise_poly.poly_resistors(".subckt cell A B\nRXR A B 10k\nXR A B 0 sky130_fd_pr__res_high_po_0p35 l=21\n.ends\n")
    with pytest.raises(MeasureError):
        noise_poly.poly_resistors(".subckt cell A B\nXR A B 0 sky130_fd_pr__res_high_po_0p35 l=21\n"
                                  "RXR A B sky130_fd_pr__res_high_po w=0.35 l=21\n.ends\n")


def test_poly_share_adds_in_power():
    assert noise_poly.alone(5, 4) == pytest.approx(3, rel=1e-12)
    assert noise_poly.alone(4, 5) == pytest.approx(-3, rel=1e-12)
    assert noise_poly.alone(2796.49, 2791.8) == pytest.approx(math.sqrt(2796.49 ** 2 - 2791.8 ** 2), rel=1e-12)


def test_record_joins_the_corners(tmp_path):
    for corner, enc in (("tt", 2796.5), ("ss_hot", 3101.2)):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "noise_poly.csv").write_text(f"corner,enc_plain_e\n{corner},{enc}\n")
    noise_poly.record(tmp_path / "record.csv", [tmp_path / "tt", tmp_path / "ss_hot"])
    lines = (tmp_path / "record.csv").read_text().strip().split("\n")
    assert lines[0].startswith("# written by benches/noise_poly.py through make noise-poly")
    assert lines[1:] == ["corner,enc_plain_e", "tt,2796.5", "ss_hot,3101.2"]

    (tmp_path / "ss_hot" / "noise_poly.csv").write_text("corner,enc_kit_e\nss_hot,3101.2\n")
    with pytest.raises(MeasureError):
        noise_poly.record(tmp_path / "record.csv", [tmp_path / "tt", tmp_path / "ss_hot"])
    with pytest.raises(MeasureError):
        noise_poly.record(tmp_path / "record.csv", [tmp_path / "tt", tmp_path / "ff_cold"])


def test_command_needs_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert noise_poly.main(["noise_poly.py"]) == 2
    assert "signoff" in capsys.readouterr().err
