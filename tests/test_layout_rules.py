import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "check_rules.py"
TOP = "cutlna_core"

sys.path.insert(0, str(ROOT / "layout"))
import check_rules  # noqa: E402

# The script's own table, checked against the kit below, and one layer that it does not read
LAYER = {**check_rules.LAYERS, "TopMetal1": (126, 0)}

RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f",
         "M5.e", "M5.f", "TM2.bR", "MOS.ng"]


# LAYOUT AND SCHEMATIC BUILDERS

def add(cell, layout, shapes):
    for layer, box in shapes:
        cell.shapes(layout.layer(*LAYER[layer])).insert(db.DBox(*box))


def write_gds(folder, shapes=(), cells=None, top=TOP):
    """cells maps a name to (x, y, shapes, children), children being names placed at 0, 0."""
    layout = db.Layout()
    layout.dbu = 0.001
    top_cell = layout.create_cell(top)
    add(top_cell, layout, shapes)
    made = {}
    for name, (_, _, cell_shapes, _) in (cells or {}).items():
        made[name] = layout.create_cell(name)
        add(made[name], layout, cell_shapes)
    for name, (x, y, _, children) in (cells or {}).items():
        for child in children:
            made[name].insert(db.DCellInstArray(made[child].cell_index(), db.DTrans()))
        if x is not None:
            top_cell.insert(db.DCellInstArray(made[name].cell_index(), db.DTrans(db.DVector(x, y))))
    path = folder / "core.gds"
    layout.write(str(path))
    return path


def write_schematic(folder, lines=()):
    path = folder / "core.sp"
    body = "\n".join(lines)
    path.write_text(f"* test core\n.subckt {TOP} D G S B\n{body}\n.ends {TOP}\n")
    return path


def run(gds, schematic):
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), str(schematic)],
                            capture_output=True, text=True, timeout=300)
    findings = []
    counts = {}
    for line in result.stdout.splitlines():
        found = re.match(r"(\S+)\s+at \((-?[\d.]+), (-?[\d.]+)\) um: (.*)", line)
        if found:
            findings.append((found[1], float(found[2]), float(found[3]), found[4]))
            continue
        found = re.match(r"(\S+)\s+at line (\d+) of .*?: (.*)", line)
        if found:
            findings.append((found[1], None, None, found[3]))
            continue
        found = re.fullmatch(r"(\S+)\s+(\d+)", line)
        if found and found[1] in RULES:
            counts[found[1]] = int(found[2])
    return result, findings, counts


def check_only(result, findings, counts, rule, number=1):
    assert set(counts) == set(RULES), result.stdout + result.stderr
    expected = {name: 0 for name in RULES}
    expected[rule] = number
    assert counts == expected, result.stdout
    assert len(findings) == number and all(found[0] == rule for found in findings), result.stdout
    assert result.returncode == 1
    assert result.stdout.rstrip().endswith(f"FAIL, {number} violations")


def check_clean(result, counts):
    assert result.returncode == 0, result.stdout + result.stderr
    assert counts == {name: 0 for name in RULES}, result.stdout
    assert result.stdout.rstrip().endswith("PASS")


def scenario(tmp_path, shapes=(), cells=None, lines=()):
    return run(write_gds(tmp_path, shapes, cells), write_schematic(tmp_path, lines))


def flagged_once(tmp_path, rule, where, tolerance, *layout, **options):
    """A scenario with exactly one violation, of rule, found at where (um)."""
    result, findings, counts = scenario(tmp_path, *layout, **options)
    check_only(result, findings, counts, rule)
    assert findings[0][1:3] == pytest.approx(where, abs=tolerance)
    return result, findings


def clean(tmp_path, *layout, **options):
    result, _, counts = scenario(tmp_path, *layout, **options)
    check_clean(result, counts)


# LAYER TABLE

def test_layer_numbers_match_the_kit():
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set, so the kit's layer table cannot be read")
    table = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    kit = dict(re.findall(r"<name>(\w+\.\w+)</name>\s*<source>(\d+/\d+)</source>", table.read_text()))
    for name, (layer, datatype) in LAYER.items():
        full_name = name if "." in name else name + ".drawing"
        assert kit[full_name] == f"{layer}/{datatype}", name


# LATCH-UP

TIE = [("Activ", (0, 0, 2, 2)), ("pSD", (-0.2, -0.2, 2.2, 2.2))]


def test_n_plus_25um_from_the_only_tie_fails(tmp_path):
    flagged_once(tmp_path, "LU.b", (28, 1), 0.01, TIE + [("Activ", (27, 0, 29, 2))])


def test_n_plus_reaching_19um_passes(tmp_path):
    clean(tmp_path, TIE + [("Activ", (17, 0, 21, 2))])


def test_far_part_of_a_near_n_plus_area_fails(tmp_path):
    _, findings = flagged_once(tmp_path, "LU.b", (27, 1), 0.02, TIE + [("Activ", (12, 0, 32, 2))])
    assert re.search(r"from \(22\.0\d\d, 0\.000\) to \(32\.000, 2\.000\)", findings[0][3])


def test_diagonal_distance_is_euclidean(tmp_path):
    # 15 um in x and y is 21.2 um away, 13 um in x and y is 18.4 um away
    flagged_once(tmp_path, "LU.b", (17.5, 17.5), 0.01, TIE + [("Activ", (17, 17, 18, 18))])
    clean(tmp_path, TIE + [("Activ", (14, 14, 15, 15))])


def test_tie_ring_does_not_cover_its_far_inside(tmp_path):
    sides = [(0, 0, 100, 2), (0, 98, 100, 100), (0, 2, 2, 98), (98, 2, 100, 98)]
    ring = [("Activ", box) for box in sides]
    ring += [("pSD", (box[0] - 0.2, box[1] - 0.2, box[2] + 0.2, box[3] + 0.2)) for box in sides]
    flagged_once(tmp_path, "LU.b", (50, 50), 0.01, ring + [("Activ", (49, 49, 51, 51))])
    clean(tmp_path, ring + [("Activ", (10, 49, 12, 51))])


def test_p_plus_inside_nwell_is_no_tie(tmp_path):
    pmos_diffusion = [("Activ", (15, 0, 17, 2)), ("pSD", (14.8, -0.2, 17.2, 2.2)), ("NWell", (14, -1, 18, 3))]
    flagged_once(tmp_path, "LU.b", (28, 1), 0.01, TIE + pmos_diffusion + [("Activ", (27, 0, 29, 2))])


def test_p_plus_in_pwell_block_is_no_tie(tmp_path):
    # P+ that is no tie is no N+ either, so only the N+ box is flagged
    blocked = [("Activ", (25, 0, 27, 2)), ("pSD", (24.8, -0.2, 27.2, 2.2)), ("PWell.block", (24, -1, 28, 3))]
    flagged_once(tmp_path, "LU.b", (36, 1), 0.01, TIE + blocked + [("Activ", (35, 0, 37, 2))])


def test_activ_under_nsd_block_needs_no_tie(tmp_path):
    clean(tmp_path, TIE + [("Activ", (60, 0, 62, 2)), ("nSD.block", (59, -1, 63, 3))])


def test_n_plus_inside_nwell_needs_no_tie(tmp_path):
    clean(tmp_path, TIE + [("Activ", (60, 0, 62, 2)), ("NWell", (59, -1, 63, 3))])


# WIDE-METAL SPACING

def pair(layer, width, length, space, offset=0.0):
    return [(layer, (0, 0, length, width)), (layer, (offset, width + space, offset + length, 2 * width + space))]


def test_wide_metal1_at_0u20_fails(tmp_path):
    _, findings = flagged_once(tmp_path, "M1.e", (1, 1.1), 0.001, pair("Metal1", 1, 2, 0.2))
    assert "space 0.200 um over a 2.000 um run" in findings[0][3]


def test_wide_metal1_at_0u22_passes(tmp_path):
    clean(tmp_path, pair("Metal1", 1, 2, 0.22))


def test_run_of_0u9_passes_and_1u1_fails(tmp_path):
    long_line = [("Metal1", (0, 0, 10, 1))]
    clean(tmp_path, long_line + [("Metal1", (3, 1.2, 3.9, 2.2))])
    flagged_once(tmp_path, "M1.e", (3.55, 1.1), 0.001, long_line + [("Metal1", (3, 1.2, 4.1, 2.2))])


def test_narrow_metal1_at_0u20_passes(tmp_path):
    clean(tmp_path, pair("Metal1", 0.3, 2, 0.2))
    result, findings, counts = scenario(tmp_path, [("Metal1", (0, 0, 2, 0.3)), ("Metal1", (0, 0.5, 2, 0.82))])
    check_only(result, findings, counts, "M1.e")


UPPER_METALS = [("Metal2", "M2"), ("Metal3", "M3"), ("Metal4", "M4"), ("Metal5", "M5")]


@pytest.mark.parametrize("layer, rule", UPPER_METALS)
def test_upper_metal_at_0u23_fails(tmp_path, layer, rule):
    result, findings, counts = scenario(tmp_path, pair(layer, 0.42, 2, 0.23))
    check_only(result, findings, counts, rule + ".e")
    assert findings[0][1:3] == pytest.approx((1, 0.535), abs=0.001)


def test_upper_metal_limits(tmp_path):
    for shapes in (pair("Metal3", 1, 2, 0.24), pair("Metal1", 1, 2, 0.23), pair("Metal3", 0.39, 2, 0.22),
                   pair("TopMetal1", 1, 2, 0.2)):
        result, _, counts = scenario(tmp_path, shapes)
        check_clean(result, counts)


@pytest.mark.parametrize("layer, rule", [("Metal1", "M1")] + UPPER_METALS)
def test_12um_pair_at_0u5_fails(tmp_path, layer, rule):
    result, findings, counts = scenario(tmp_path, pair(layer, 12, 12, 0.5))
    check_only(result, findings, counts, rule + ".f")
    assert findings[0][1:3] == pytest.approx((6, 12.25), abs=0.001)


@pytest.mark.parametrize("layer", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"])
def test_wide_rule_needs_both_width_and_run(tmp_path, layer):
    for shapes in (pair(layer, 12, 12, 0.5, offset=3), pair(layer, 9.5, 20, 0.5), pair(layer, 12, 12, 0.6)):
        result, _, counts = scenario(tmp_path, shapes)
        check_clean(result, counts)


def test_topmetal2_at_4um_over_60um_fails(tmp_path):
    _, findings = flagged_once(tmp_path, "TM2.bR", (30, 8), 0.001, pair("TopMetal2", 6, 60, 4))
    assert "space 4.000 um over a 60.000 um run" in findings[0][3]


def test_topmetal2_limits(tmp_path):
    for shapes in (pair("TopMetal2", 6, 60, 4, offset=20), pair("TopMetal2", 5, 60, 4), pair("TopMetal2", 6, 60, 5),
                   pair("TopMetal1", 6, 60, 4)):
        result, _, counts = scenario(tmp_path, shapes)
        check_clean(result, counts)


# FINGER COUNT

def device(fingers, x=0.0):
    shapes = [("Activ", (x, 0, x + 0.5 + 0.6 * fingers, 2))]
    for finger in range(fingers):
        left = x + 0.4 + 0.6 * finger
        shapes.append(("GatPoly", (left, -0.2, left + 0.13, 2.2)))
    return shapes


MOS_LINES = ["XM1 D G S B sg13_lv_nmos w=4u l=0.13u ng=4",
             "XM2 D G S B sg13_lv_nmos w=2u l=0.13u   ; default ng"]


def finger_cells(first=4, second=1):
    # XM1 holds its device as a PCell subcell and its dummies, XM2 draws the device itself
    return {
        "XM1": (6, 0, [], ["nmos_pcell", "DUMMY_XM1"]),
        "nmos_pcell": (None, None, device(first), []),
        "DUMMY_XM1": (None, None, device(2, x=5), ["dummy_pcell"]),
        "dummy_pcell": (None, None, device(1, x=9), []),
        "XM2": (6, 6, device(second), []),
        "XC1": (6, 20, [("Metal1", (0, 0, 1, 1))], []),
    }


def test_wrapper_one_stripe_short_fails(tmp_path):
    _, findings = flagged_once(tmp_path, "MOS.ng", (7.065, 1), 0.001, TIE, finger_cells(first=3), MOS_LINES)
    assert "XM1 has 3 gate stripes" in findings[0][3] and "asks for 4" in findings[0][3]


def test_wrappers_with_right_counts_pass(tmp_path):
    clean(tmp_path, TIE, finger_cells(), MOS_LINES)


def test_schematic_mos_without_wrapper_fails(tmp_path):
    lines = MOS_LINES + ["XM3 D G S B sg13_lv_pmos w=2u l=0.13u ng=2"]
    shapes = TIE + [("NWell", (0, -30, 5, -25)), ("pSD", (0, -30, 5, -25))]
    result, findings, counts = scenario(tmp_path, shapes, finger_cells(), lines)
    check_only(result, findings, counts, "MOS.ng")
    assert findings[0][1] is None and "XM3" in findings[0][3] and "no wrapper cell" in findings[0][3]


def test_wrapper_without_schematic_mos_fails(tmp_path):
    cells = finger_cells()
    cells["XM9"] = (6, 12, device(2), [])
    _, findings = flagged_once(tmp_path, "MOS.ng", (6.765, 13), 0.001, TIE, cells, MOS_LINES)
    assert "XM9" in findings[0][3]


def test_stripe_outside_wrappers_fails(tmp_path):
    flagged_once(tmp_path, "MOS.ng", (14.465, 1), 0.001, TIE + device(1, x=14), finger_cells(), MOS_LINES)


def grouped_gds(folder, copies):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    add(top, layout, TIE)
    group = layout.create_cell("INPUT_STAGE")
    wrapper = layout.create_cell("XM1")
    pcell = layout.create_cell("nmos_pcell")
    add(pcell, layout, device(4))
    wrapper.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans()))
    group.insert(db.DCellInstArray(wrapper.cell_index(), db.DTrans(db.DVector(0, 0)),
                                   db.DVector(6, 0), db.DVector(0, 0), copies, 1))
    top.insert(db.DCellInstArray(group.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(6, 4))))
    path = folder / "core.gds"
    layout.write(str(path))
    return path


def test_rotated_wrapper_inside_a_group_passes(tmp_path):
    result, _, counts = run(grouped_gds(tmp_path, 1), write_schematic(tmp_path, MOS_LINES[:1]))
    check_clean(result, counts)


def test_wrapper_placed_twice_fails(tmp_path):
    result, findings, counts = run(grouped_gds(tmp_path, 2), write_schematic(tmp_path, MOS_LINES[:1]))
    check_only(result, findings, counts, "MOS.ng")
    assert findings[0][1:3] == pytest.approx((5, 8.365), abs=0.001)
    assert "XM1 has 8 gate stripes" in findings[0][3]


# CLEAN CORE

def moved(shapes, dx, dy):
    return [(layer, (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)) for layer, box in shapes]


def test_clean_core_passes(tmp_path):
    shapes = (TIE + moved(pair("Metal1", 1, 2, 0.22), 0, 40) + moved(pair("Metal3", 1, 2, 0.24), 0, 50)
              + moved(pair("Metal5", 12, 12, 0.6), 0, 60) + moved(pair("TopMetal2", 6, 60, 5), 0, 100))
    cells = finger_cells()
    cells["XM3"] = (-8, -15, [("Activ", (0, 0, 1.7, 2)), ("pSD", (-0.2, -0.2, 1.9, 2.2)),
                              ("NWell", (-1, -1, 2.7, 3)), ("GatPoly", (0.4, -0.2, 0.53, 2.2)),
                              ("GatPoly", (1.0, -0.2, 1.13, 2.2))], [])
    lines = MOS_LINES + ["XM3 D G S B sg13_lv_pmos w=2u l=0.13u ng=2", "XR1 A B B rsil w=1u l=2u"]
    result, findings, counts = scenario(tmp_path, shapes, cells, lines)
    check_clean(result, counts)
    assert findings == []


# INPUTS THAT CANNOT BE CHECKED

def check_error(result, words):
    assert result.returncode == 2, result.stdout + result.stderr
    assert "check_rules: error:" in result.stderr and words in result.stderr, result.stderr
    assert "PASS" not in result.stdout


def test_missing_gds_is_an_error(tmp_path):
    result, _, _ = run(tmp_path / "none.gds", write_schematic(tmp_path))
    check_error(result, "does not exist")


def test_garbled_gds_is_an_error(tmp_path):
    schematic = write_schematic(tmp_path)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage" * 50)
    result, _, _ = run(garbled, schematic)
    check_error(result, "cannot be read")

    whole = write_gds(tmp_path, TIE).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[:len(whole) // 2])
    result, _, _ = run(cut, schematic)
    check_error(result, "cannot be read")


def test_missing_top_cell_is_an_error(tmp_path):
    layout = db.Layout()
    layout.create_cell("other")
    path = tmp_path / "other.gds"
    layout.write(str(path))
    result, _, _ = run(path, write_schematic(tmp_path))
    check_error(result, f"no cell {TOP}")


def test_missing_schematic_is_an_error(tmp_path):
    result, _, _ = run(write_gds(tmp_path, TIE), tmp_path / "none.sp")
    check_error(result, "does not exist")


@pytest.mark.parametrize("line", [
    "XM1 D G S B sg13_lv_nmos w=4u l=0.13u ng=four",
    "XM1 D G S B sg13_lv_nmos w=4u l=0.13u ng=",
    "XM1 D G S sg13_lv_nmos w=4u l=0.13u ng=4",
    "XM1 D G S B sg13_lv_nmos w=4u l=0.13u ng=4 S",
    "XM1 D G S B sg13_lv_nmos w=4u l=0.13u ng=2.5",
    "M1 D G S B sg13_lv_nmos w=4u l=0.13u ng=4",
])
def test_garbled_mos_line_is_an_error(tmp_path, line):
    result, _, _ = run(write_gds(tmp_path, TIE, finger_cells()), write_schematic(tmp_path, [line]))
    check_error(result, "line 3")


def test_mos_without_gate_layer_is_an_error(tmp_path):
    result, _, _ = scenario(tmp_path, TIE, {"XM1": (0, 0, [("Activ", (0, 0, 1, 1))], [])}, MOS_LINES[:1])
    check_error(result, "GatPoly")
