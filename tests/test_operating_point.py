import shutil
from pathlib import Path

import pytest

import op_post
import rfmeasure

from postrun import assert_fails, measure

CASES = Path(__file__).resolve().parent / "cases"

SCHEMATIC = """\
.subckt cutlna_core RFIN RFOUT VDD VSS IBIAS EN GL G1
XMB nbias nbias mb_source VSS sg13_lv_nmos w=6.5u l=0.13u ng=1
XINVN en_b EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XINVP en_b EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XTGP IBIAS en_b nbias VDD sg13_lv_pmos w=16u l=0.13u ng=2
XPDBIAS nbias en_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM1 D1 G1 S1 VSS sg13_lv_nmos
+ w=676u l=0.13u ng=104
XRB nbias G1 VSS rppd w=1u l=22u
.ends cutlna_core
"""

# Extracted form: renumbered fingers, an unnamed inverter output, rsil terminals reversed
EXTRACTED = """\
.subckt cutlna_core RFIN RFOUT VDD VSS IBIAS EN GL G1
X0 D1 G1 S1 VSS sg13_lv_nmos w=6.5u l=0.13u ad=1p as=1p
X1 S1 G1 D1 VSS sg13_lv_nmos w=6.5u l=0.13u ad=1p as=1p
X2 a_10_20# EN VSS VSS sg13_lv_nmos w=1u l=0.13u
X3 VDD EN a_10_20# VDD sg13_lv_pmos w=2u l=0.13u
X4 nbias a_10_20# VSS VSS sg13_lv_nmos w=1u l=0.13u
X5 nbias nbias a_5_5# VSS sg13_lv_nmos w=6.5u l=0.13u
X6 VSS a_5_5# VSS rsil w=1u l=50u
X7 VSS VSS VSS VSS sg13_lv_nmos w=6.5u l=0.13u ad=1p as=1p
C0 G1 VSS 1f
.ends cutlna_core
"""


# The gain step in schematic form: M2 split at S2, and the GAIN inverters that drive g2c and g2d
GAIN_SCHEMATIC = """\
.subckt cutlna_core RFIN RFOUT VDD VSS IBIAS EN GAIN GL G1 S1 D1 S2 TAP TE
XINVN en_b EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XINVP en_b EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XTGN IBIAS EN nbias VSS sg13_lv_nmos w=4u l=0.13u ng=1
XPDBIAS nbias en_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM1 D1 G1 S1 VSS sg13_lv_nmos w=676u l=0.13u ng=104
XM2A TE g2 S2 VSS sg13_lv_nmos w=71.5u l=0.13u ng=11
XM2C TE g2c S2 VSS sg13_lv_nmos w=149.5u l=0.13u ng=23
XM2D VDD g2d S2 VSS sg13_lv_nmos w=149.5u l=0.13u ng=23
XGAINN gain_b GAIN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGAINP gain_b GAIN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XDRVCN g2c gain_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDRVCP g2c gain_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XDRVDN g2d GAIN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDRVDP g2d GAIN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XCG2C g2c VSS cap_cmim w=36.5u l=36.5u
.ends cutlna_core
"""

GAIN_INVERTERS = {"xgainn", "xgainp", "xdrvcn", "xdrvcp", "xdrvdn", "xdrvdp"}

# Extracted form of the same: two fingers each of M2a, M2c and M2d, some drawn the other way
# round, the inverter outputs unnamed, and a switch from VSS to S2 gated by gain_b
GAIN_EXTRACTED = """\
.subckt cutlna_core RFIN RFOUT VDD VSS IBIAS EN GAIN GL G1 S1 D1 S2 TAP TE
X0 D1 G1 S1 VSS sg13_lv_nmos w=6.5u l=0.13u ad=1p as=1p
X1 TE g2 S2 VSS sg13_lv_nmos w=6.5u l=0.13u ad=1p as=1p
X2 S2 g2 TE VSS sg13_lv_nmos w=6.5u l=0.13u ad=1p as=1p
X3 TE a_30_40# S2 VSS sg13_lv_nmos w=6.5u l=0.13u ad=1p as=1p
X4 S2 a_30_40# TE VSS sg13_lv_nmos w=6.5u l=0.13u ad=1p as=1p
X5 S2 a_50_40# VDD VSS sg13_lv_nmos w=6.5u l=0.13u ad=1p as=1p
X6 VDD a_50_40# S2 VSS sg13_lv_nmos w=6.5u l=0.13u ad=1p as=1p
X7 a_20_40# GAIN VSS VSS sg13_lv_nmos w=1u l=0.13u
X8 VDD GAIN a_20_40# VDD sg13_lv_pmos w=2u l=0.13u
X9 VSS a_20_40# a_30_40# VSS sg13_lv_nmos w=1u l=0.13u
X10 a_30_40# a_20_40# VDD VDD sg13_lv_pmos w=2u l=0.13u
X11 a_50_40# GAIN VSS VSS sg13_lv_nmos w=1u l=0.13u
X12 VDD GAIN a_50_40# VDD sg13_lv_pmos w=2u l=0.13u
X13 VSS a_20_40# S2 VSS sg13_lv_nmos w=1u l=0.13u
X14 VSS VSS VSS VSS sg13_lv_nmos w=6.5u l=0.13u ad=1p as=1p
X15 a_60_10# EN VSS VSS sg13_lv_nmos w=1u l=0.13u
X16 VDD EN a_60_10# VDD sg13_lv_pmos w=2u l=0.13u
X17 nbias a_60_10# VSS VSS sg13_lv_nmos w=1u l=0.13u
C0 a_30_40# VSS 2p
.ends cutlna_core
"""

EXTRACTED_INVERTERS = {"x7", "x8", "x9", "x10", "x11", "x12"}

# Branch currents of a low-gain run, unequal so that a swapped term shows: M1 11.3 mA, the T-coil
# 3.5 mA, the supply 14.6 mA and the reference 0.1 mA
LOW_GAIN_CURRENTS = {"m1_a": 11.3e-3, "tcoil_a": 3.5e-3, "supply_a": 14.6e-3, "reference_a": 0.1e-3}


def listing(devices):
    """A 'show' listing in ngspice's layout: devices as (name, vds, vdss, vsat, ids)."""
    names = " ".join(f"{name[:21]:>21}" for name, *_ in devices)
    lines = [" PSP103VA: A simulator independent device loaded with OSDI",
             f"     device {names}",
             "      model " + " ".join(f"{'sg13g2':>21}" for _ in devices)]
    for column, key in enumerate(("vds", "vdss", "vsat", "ids"), 1):
        lines.append(f"{key:>11} " + " ".join(f"{entry[column]:>21g}" for entry in devices))
    lines += ["", " r3_cmc: A simulator independent device loaded with OSDI",
              "     device n.xdut.xcore.xrb.nr1", "      model res", "        vds ?????????", ""]
    return "\n".join(lines) + "\n"


def device(name, vsat, kind="nmos"):
    return (f"n.xdut.xcore.{name}.n{'sg13_lv_' + kind}", 0.5, 0.5 - vsat, vsat, 1e-3)


def currents_text(currents):
    return "".join(f"{name} = {value:.10e}\n" for name, value in currents.items())


def write_case(folder, netlist, devices, currents=LOW_GAIN_CURRENTS):
    (folder / "cells.spice").write_text(netlist)
    (folder / "mos_listing.txt").write_text(listing(devices))
    (folder / "branch_currents.txt").write_text(currents_text(currents))


# SWITCHES BY TERMINALS

def test_switches_of_the_schematic():
    devices = op_post.read_core_mos_text(SCHEMATIC)
    assert op_post.enable_switches(devices) == {"xinvn", "xinvp", "xtgp", "xpdbias"}


def test_switches_of_an_extracted_core():
    devices = op_post.read_core_mos_text(EXTRACTED)
    assert set(devices) == {"x0", "x1", "x2", "x3", "x4", "x5", "x7"}
    assert op_post.enable_switches(devices) == {"x2", "x3", "x4"}
    assert op_post.shorted_dummies(devices) == {"x7"}


# LOGIC BY TERMINALS

def test_logic_of_the_gain_schematic():
    devices = op_post.read_core_mos_text(GAIN_SCHEMATIC)
    assert op_post.logic_nets(devices) == {"en", "gain", "pad", "en_b", "gain_b", "g2c", "g2d"}
    assert op_post.logic_devices(devices) == GAIN_INVERTERS | {"xinvn", "xinvp"}

    # The EN inverter is counted with the switches, and M2a, M2c and M2d stay
    reasons = op_post.left_out(devices)
    assert {name for name, reason in reasons.items() if reason == "logic"} == GAIN_INVERTERS
    assert {name for name, reason in reasons.items() if reason == "switches"} == {
        "xinvn", "xinvp", "xtgn", "xpdbias"}
    assert set(devices) - set(reasons) == {"xm1", "xm2a", "xm2c", "xm2d"}


def test_logic_of_an_extracted_core():
    devices = op_post.read_core_mos_text(GAIN_EXTRACTED)
    assert op_post.logic_nets(devices) == {"en", "gain", "pad", "a_20_40#", "a_30_40#", "a_50_40#", "a_60_10#"}
    reasons = op_post.left_out(devices)
    assert {name for name, reason in reasons.items() if reason == "logic"} == EXTRACTED_INVERTERS
    assert {name for name, reason in reasons.items() if reason == "switches"} == {"x15", "x16", "x17"}
    assert {name for name, reason in reasons.items() if reason == "dummies"} == {"x14"}

    # Every finger of M2a, M2c and M2d stays, and so does the switch from VSS to S2
    assert set(devices) - set(reasons) == {"x0", "x1", "x2", "x3", "x4", "x5", "x6", "x13"}


def test_switch_with_its_source_on_an_analog_net_stays():
    # The same inverter output drives a gate that only switches between supplies
    text = GAIN_SCHEMATIC.replace(".ends", "XSW VSS gain_b S2 VSS sg13_lv_nmos w=1u l=0.13u ng=1\n"
                                           "XTIE VSS gain_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1\n.ends")
    devices = op_post.read_core_mos_text(text)
    assert "xsw" not in op_post.left_out(devices)
    assert op_post.left_out(devices)["xtie"] == "logic"


def test_inverter_needs_both_rails():
    # A single NMOS from GAIN to VSS drives no logic net, so what it feeds stays analog
    text = GAIN_SCHEMATIC.replace("XGAINP gain_b GAIN VDD VDD", "XGAINP gain_b GAIN TE VDD")
    devices = op_post.read_core_mos_text(text)
    assert "gain_b" not in op_post.logic_nets(devices)
    assert op_post.logic_devices(devices) == {"xdrvdn", "xdrvdp", "xinvn", "xinvp"}


GAIN_ENTRIES = {
    # The inverters sit in triode at Vds near zero and must not count
    "inverters": [device("xgainn", -0.50), device("xgainp", -0.60, "pmos"), device("xdrvcn", 1.07),
                  device("xdrvcp", -0.50, "pmos"), device("xdrvdn", -0.45), device("xdrvdp", 1.06, "pmos"),
                  device("xinvn", -0.50), device("xinvp", 1.06, "pmos"), device("xtgn", -0.10),
                  device("xpdbias", 0.46)],
    # High gain: M2d is off with the least margin. Low gain: M2c is
    1: [device("xm1", 0.25), device("xm2a", 0.36), device("xm2c", 0.30), device("xm2d", 0.14)],
    0: [device("xm1", 0.25), device("xm2a", 0.36), device("xm2c", 0.12), device("xm2d", 0.48)],
}


@pytest.mark.parametrize("gain, expected_mv", [(1, 140.0), (0, 120.0)])
@pytest.mark.parametrize("order", [1, -1])
def test_off_device_counts_in_both_states(tmp_path, gain, expected_mv, order):
    entries = GAIN_ENTRIES["inverters"] + GAIN_ENTRIES[gain]
    write_case(tmp_path, GAIN_SCHEMATIC, entries[::order])
    measured = measure("op_post.py", tmp_path)
    assert measured["sat_margin_mv"] == pytest.approx(expected_mv)
    assert measured["sat_devices"] == 4
    assert measured["sat_logic"] == 6
    assert measured["sat_switches"] == 4


def test_extracted_fingers_in_both_states(tmp_path):
    # The least finger of M2d (X6) in one run, of M2c (X4) in the other
    inverters = [device(name, -0.6) for name in sorted(EXTRACTED_INVERTERS)]
    switches = [device("x15", -0.5), device("x16", 1.0, "pmos"), device("x17", 0.4), device("x14", -0.13)]
    for least, expected in (("x6", 0.131), ("x4", 0.117)):
        kept = [device(f"x{number}", 0.2 + 0.01 * number) for number in (0, 1, 2, 3, 4, 5, 6, 13)]
        kept = [entry if entry[0] != device(least, 0)[0] else device(least, expected) for entry in kept]
        write_case(tmp_path, GAIN_EXTRACTED, inverters + switches + kept)
        measured = measure("op_post.py", tmp_path)
        assert measured["sat_margin_mv"] == pytest.approx(expected * 1e3)
        assert measured["sat_devices"] == 8
        assert measured["sat_logic"] == 6
        assert measured["sat_dummies"] == 1


# BRANCH CURRENTS

def test_low_gain_currents(tmp_path):
    # M2d takes 7.8 mA of M1's 11.3 mA, and none of it is the buffer's 3.2 mA
    write_case(tmp_path, GAIN_SCHEMATIC, GAIN_ENTRIES["inverters"] + GAIN_ENTRIES[0])
    measured = measure("op_post.py", tmp_path)
    assert measured["m1_ma"] == pytest.approx(11.3)
    assert measured["tcoil_ma"] == pytest.approx(3.5)
    assert measured["m2d_ma"] == pytest.approx(7.8)
    assert measured["buffer_ma"] == pytest.approx(3.2)


def test_high_gain_currents():
    figures = op_post.branch_figures({"m1_a": 11.2e-3, "tcoil_a": 11.2e-3, "supply_a": 14.5e-3,
                                      "reference_a": 0.1e-3})
    assert figures["m2d_ma"] == pytest.approx(0.0, abs=1e-9)
    assert figures["buffer_ma"] == pytest.approx(3.2)


# LEAST MARGIN

@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_both_orders(tmp_path, order):
    # A switch deep in triode must not count, and the least of the rest is M1's 0.09 V
    entries = [device("xmb", 0.38), device("xm1", 0.09), device("xinvn", -0.50),
               device("xinvp", 1.06, "pmos"), device("xtgp", -0.12, "pmos"), device("xpdbias", 0.46)]
    write_case(tmp_path, SCHEMATIC, entries[::order])
    measured = measure("op_post.py", tmp_path)
    assert measured["sat_margin_mv"] == pytest.approx(90.0)
    assert measured["sat_devices"] == 2
    assert measured["sat_switches"] == 4


def test_least_margin_on_renumbered_fingers(tmp_path):
    # The dummy beside MB sits at Vds = 0 and must not count
    entries = [device("x0", 0.21), device("x1", 0.20), device("x2", -0.5), device("x3", 1.0, "pmos"),
               device("x4", -0.3), device("x5", 0.37), device("x7", -0.13)]
    write_case(tmp_path, EXTRACTED, entries)
    measured = measure("op_post.py", tmp_path)
    assert measured["sat_margin_mv"] == pytest.approx(200.0)
    assert measured["sat_devices"] == 3
    assert measured["sat_dummies"] == 1


# BAD INPUT

def test_garbled_listing_fails(tmp_path):
    write_case(tmp_path, GAIN_SCHEMATIC, GAIN_ENTRIES["inverters"] + GAIN_ENTRIES[1])
    path = tmp_path / "mos_listing.txt"
    lines = path.read_text().splitlines()
    lines[4] = " ".join(lines[4].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    assert_fails("op_post.py", tmp_path, "values for 14 devices")


def test_listing_without_a_psp_device_fails(tmp_path):
    write_case(tmp_path, GAIN_SCHEMATIC, [])
    path = tmp_path / "mos_listing.txt"
    path.write_text(path.read_text().split("\n\n", 1)[1])
    assert_fails("op_post.py", tmp_path, "no PSP device listed")


def test_missing_branch_currents_fail(tmp_path):
    write_case(tmp_path, GAIN_SCHEMATIC, GAIN_ENTRIES["inverters"] + GAIN_ENTRIES[1])
    (tmp_path / "branch_currents.txt").unlink()
    assert_fails("op_post.py", tmp_path, "no such file of branch currents")


@pytest.mark.parametrize("text, message", [
    ("m1_a = 1.1e-02\ntcoil_a = 1.1e-02\nsupply_a = 1.4e-02\n", "no reference_a"),
    ("m1_a = 1.1e-02\ntcoil_a = about 11 mA\nsupply_a = 1.4e-02\nreference_a = 1e-4\n", "txt:2"),
    ("m1_a 1.1e-02\n", "txt:1"),
], ids=["missing current", "garbled value", "no equals sign"])
def test_bad_branch_currents_fail(tmp_path, text, message):
    write_case(tmp_path, GAIN_SCHEMATIC, GAIN_ENTRIES["inverters"] + GAIN_ENTRIES[1])
    (tmp_path / "branch_currents.txt").write_text(text)
    assert_fails("op_post.py", tmp_path, message)


def test_missing_listing_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    assert_fails("op_post.py", tmp_path, "no such listing")


def test_device_missing_from_listing_fails(tmp_path):
    write_case(tmp_path, SCHEMATIC, [device("xmb", 0.38)])
    assert_fails("op_post.py", tmp_path, "xm1: 0 devices")


def test_garbled_value_fails(tmp_path):
    write_case(tmp_path, SCHEMATIC, [device("xmb", 0.38), device("xm1", 0.09)])
    path = tmp_path / "mos_listing.txt"
    path.write_text(path.read_text().replace("0.09", "0.0x9", 1))
    assert_fails("op_post.py", tmp_path, "not a number")


def test_netlist_without_core_fails():
    with pytest.raises(rfmeasure.MeasureError, match="no subcircuit cutlna_core"):
        op_post.read_core_mos_text(SCHEMATIC.replace("cutlna_core", "other"))


# LOW-GAIN DAMPING SWITCH

DAMPING = ("XSWLG lgc g2d VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2\n"
           "XCLG lgd lgc cap_cmim w=14u l=14u\n")


def test_damping_switch_behind_its_cmim_is_left_out():
    devices = op_post.read_core_mos_text(GAIN_SCHEMATIC.replace(".ends", DAMPING + ".ends"))
    assert op_post.left_out(devices)["xswlg"] == "switches"
    assert {"xm2a", "xm2c", "xm2d"}.isdisjoint(op_post.left_out(devices))


def test_damping_switch_fingers_of_an_extracted_core_are_left_out():
    # Two fingers in either orientation on an unnamed node, gated by the g2d inverter's output
    fingers = ("X40 a_70_70# a_50_40# VSS VSS sg13_lv_nmos w=5u l=0.13u\n"
               "X41 VSS a_50_40# a_70_70# VSS sg13_lv_nmos w=5u l=0.13u\n")
    devices = op_post.read_core_mos_text(GAIN_EXTRACTED.replace(".ends", fingers + ".ends"))
    reasons = op_post.left_out(devices)
    if "a_50_40#" not in op_post.logic_nets(devices):
        pytest.fail("the extracted case has no inverter output a_50_40#")
    assert reasons["x40"] == "switches" and reasons["x41"] == "switches"


def test_switch_sharing_its_node_with_an_amplifying_device_stays():
    # The same switch on TE, which M2a drives, is no damping switch
    devices = op_post.read_core_mos_text(GAIN_SCHEMATIC.replace(
        ".ends", "XSWLG TE g2d VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2\n.ends"))
    assert "xswlg" not in op_post.left_out(devices)


# PAD SETTING

# The sink in two sections behind the GAIN case. PAD drives two inverters, and the second one's
# output gates the switch that ties M4b's source rsil to VSS
PAD_SCHEMATIC = GAIN_SCHEMATIC.replace("EN GAIN GL", "EN GAIN PAD GL").replace(".ends", """\
XPDSINK nsink en_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPADN pad_b PAD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPADP pad_b PAD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XDRVSN pad_on pad_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDRVSP pad_on pad_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XM3 VDD g3s buf VSS sg13_lv_nmos w=71.5u l=0.13u ng=11
XM4A buf nsink m4a_source VSS sg13_lv_nmos w=195u l=0.13u ng=30
XRM4A m4a_source VSS VSS rsil w=6.7u l=6u
XM4B buf nsink m4b_source VSS sg13_lv_nmos w=97.5u l=0.13u ng=15
XRM4B m4b_source m4b_switch VSS rsil w=5u l=6u
XSWM4B m4b_switch pad_on VSS VSS sg13_lv_nmos w=120u l=0.13u ng=12
XRM4BLEED m4b_source VSS VSS rppd w=1u l=38.4u
.ends""")

PAD_INVERTERS = {"xpadn", "xpadp", "xdrvsn", "xdrvsp"}

# Extracted form of the PAD section: unnamed inverter outputs, switch and M4b fingers either way round
PAD_EXTRACTED = GAIN_EXTRACTED.replace("EN GAIN GL", "EN GAIN PAD GL").replace(".ends", """\
X20 a_80_10# PAD VSS VSS sg13_lv_nmos w=1u l=0.13u
X21 VDD PAD a_80_10# VDD sg13_lv_pmos w=2u l=0.13u
X22 VSS a_80_10# a_90_10# VSS sg13_lv_nmos w=1u l=0.13u
X23 a_90_10# a_80_10# VDD VDD sg13_lv_pmos w=2u l=0.13u
X24 a_95_20# a_90_10# VSS VSS sg13_lv_nmos w=10u l=0.13u
X25 VSS a_90_10# a_95_20# VSS sg13_lv_nmos w=10u l=0.13u
X26 buf nsink a_97_30# VSS sg13_lv_nmos w=6.5u l=0.13u ad=1p as=1p
X27 a_97_30# nsink buf VSS sg13_lv_nmos w=6.5u l=0.13u ad=1p as=1p
X28 a_95_20# a_97_30# VSS rsil w=5u l=6u
.ends""")

PAD_ENTRIES = {
    "inverters": GAIN_ENTRIES["inverters"] + [device("xpdsink", 0.46)],
    # PAD high: the switch conducts at Vds near zero, deep in triode
    1: [device("xpadn", -0.50), device("xpadp", 1.07, "pmos"), device("xdrvsn", 1.07),
        device("xdrvsp", -0.60, "pmos"), device("xswm4b", -0.51), device("xm3", 0.49),
        device("xm4a", 0.27), device("xm4b", 0.27)],
    # PAD low at 1.08 V and -40 C: the open section idles on its bleed resistor in weak inversion
    # and holds the least margin of the core
    0: [device("xpadn", 0.97), device("xpadp", -0.48, "pmos"), device("xdrvsn", -0.42),
        device("xdrvsp", 0.97, "pmos"), device("xswm4b", 0.0836), device("xm3", 0.50),
        device("xm4a", 0.20), device("xm4b", 0.0827)],
}


def test_pad_inverters_are_logic_and_the_sink_switch_is_a_rail_switch():
    devices = op_post.read_core_mos_text(PAD_SCHEMATIC)
    assert {"pad", "pad_b", "pad_on"} <= op_post.logic_nets(devices)
    reasons = op_post.left_out(devices)
    assert {name for name, reason in reasons.items() if reason == "logic"} == GAIN_INVERTERS | PAD_INVERTERS
    assert reasons["xswm4b"] == "switches"
    assert set(devices) - set(reasons) == {"xm1", "xm2a", "xm2c", "xm2d", "xm3", "xm4a", "xm4b"}


def test_pad_section_of_an_extracted_core():
    devices = op_post.read_core_mos_text(PAD_EXTRACTED)
    assert {"a_80_10#", "a_90_10#"} <= op_post.logic_nets(devices)
    reasons = op_post.left_out(devices)
    assert {name: reasons.get(name) for name in ("x20", "x21", "x22", "x23", "x24", "x25", "x26", "x27")} == {
        "x20": "logic", "x21": "logic", "x22": "logic", "x23": "logic",
        "x24": "switches", "x25": "switches", "x26": None, "x27": None}


@pytest.mark.parametrize("pad, expected_mv", [(1, 140.0), (0, 82.7)])
@pytest.mark.parametrize("order", [1, -1])
def test_open_sink_section_counts_and_the_switch_does_not(tmp_path, pad, expected_mv, order):
    # High gain, so M2d holds 140 mV. PAD high would read -510 mV if the switch counted, and PAD
    # low must read M4b's own margin
    entries = PAD_ENTRIES["inverters"] + GAIN_ENTRIES[1] + PAD_ENTRIES[pad]
    write_case(tmp_path, PAD_SCHEMATIC, entries[::order])
    measured = measure("op_post.py", tmp_path)
    assert measured["sat_margin_mv"] == pytest.approx(expected_mv)
    assert measured["sat_devices"] == 7
    assert measured["sat_logic"] == 10
    assert measured["sat_switches"] == 6


def test_garbled_pad_low_listing_fails(tmp_path):
    # M4b's vsat reads 0.16B596, with a letter for a digit
    write_case(tmp_path, PAD_SCHEMATIC, PAD_ENTRIES["inverters"] + GAIN_ENTRIES[1] + PAD_ENTRIES[0])
    shutil.copy(CASES / "op_listing_garbled.txt", tmp_path / "mos_listing.txt")
    assert_fails("op_post.py", tmp_path, "n.xdut.xcore.xm4b.nsg vsat is not a number: 0.16B596")


@pytest.mark.parametrize("garble, message", [
    (lambda lines: lines[:1] + lines[3:], "a value line outside a device block"),
    (lambda lines: [line for line in lines if not line.strip().startswith("vsat")], "lacks vsat"),
    (lambda lines: [], "no device listed"),
], ids=["device line lost", "vsat row lost", "empty"])
def test_cut_pad_listing_fails(tmp_path, garble, message):
    write_case(tmp_path, PAD_SCHEMATIC, PAD_ENTRIES["inverters"] + GAIN_ENTRIES[1] + PAD_ENTRIES[0])
    path = tmp_path / "mos_listing.txt"
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
    assert_fails("op_post.py", tmp_path, message)
