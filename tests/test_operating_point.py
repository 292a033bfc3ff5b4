import pytest

import op_post
import rfmeasure

from postrun import assert_fails, measure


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


def write_case(folder, netlist, devices):
    (folder / "cells.spice").write_text(netlist)
    (folder / "mos_listing.txt").write_text(listing(devices))


# SWITCHES BY TERMINALS

def test_switches_of_the_schematic():
    devices = op_post.read_core_mos_text(SCHEMATIC)
    assert op_post.enable_switches(devices) == {"xinvn", "xinvp", "xtgp", "xpdbias"}


def test_switches_of_an_extracted_core():
    devices = op_post.read_core_mos_text(EXTRACTED)
    assert set(devices) == {"x0", "x1", "x2", "x3", "x4", "x5", "x7"}
    assert op_post.enable_switches(devices) == {"x2", "x3", "x4"}
    assert op_post.shorted_dummies(devices) == {"x7"}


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
