# Guard ring and tie row policy

import gdstk
import klayout.db as db
import pytest

from clatchgen import guard, template
from clatchgen.rules import RuleTable
from conftest import clatchgen
from spice import ROOT

PITCH = 340
CUT = 160


@pytest.fixture(scope="module")
def table(table_data):
    return RuleTable(table_data)


@pytest.fixture(scope="module")
def policy():
    return template.load(ROOT / "template/cml.yaml")["guard"]


# a small cell in nm that keeps the policy: a 6 um wide tie row and one ring of 0.6 um around one npn13G2

def case_boxes():
    boxes = {"Activ": [(200, 200, 5800, 1300), (500, 1300, 1100, 5000), (4900, 1300, 5500, 5000),
                       (500, 4400, 5500, 5000)],
             "pSD": [(0, 0, 6000, 1500), (500, 1300, 1100, 5000), (4900, 1300, 5500, 5000), (500, 4400, 5500, 5000)],
             "Metal1": [(0, -1500, 6000, 1500), (500, 1300, 1100, 5000), (4900, 1300, 5500, 5000),
                        (500, 4400, 5500, 5000)],
             "prBoundary": [(0, 0, 6000, 6000)]}
    tie = [(500 + PITCH * index, 670) for index in range(15)]
    left = [(720, 1600 + PITCH * index) for index in range(10)]
    right = [(5120, y) for _, y in left]
    top = [(720 + PITCH * index, 4660) for index in range(1, 13)]
    below = [(x, 330) for x, _ in tie]
    above = [(x, 1010) for x, _ in tie]
    return boxes, {"tie": tie, "below": below, "above": above, "left": left, "right": right, "top": top}


def write_case(path, table, boxes, cuts, device=(2500, 2500), label="VEE"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("guard_case")
    for name, rectangles in boxes.items():
        purpose = "boundary" if name == "prBoundary" else "drawing"
        layer, datatype = table.layer(f"{name}.{purpose}")
        for x1, y1, x2, y2 in rectangles:
            top.add(gdstk.rectangle((x1 / 1000, y1 / 1000), (x2 / 1000, y2 / 1000), layer=layer, datatype=datatype))
    layer, datatype = table.layer("Cont.drawing")
    for x, y in (point for run in cuts.values() for point in run):
        top.add(gdstk.rectangle((x / 1000, y / 1000), ((x + CUT) / 1000, (y + CUT) / 1000), layer=layer,
                                datatype=datatype))
    layer, texttype = table.layer("Metal1.text")
    top.add(gdstk.Label(label, (3.0, 0.0), layer=layer, texttype=texttype))
    if device:
        npn = library.new_cell("npn13G2")
        layer, datatype = table.layer("Activ.drawing")
        npn.add(gdstk.rectangle((0, 0), (1, 1), layer=layer, datatype=datatype))
        top.add(gdstk.Reference(npn, (device[0] / 1000, device[1] / 1000)))
    library.write_gds(str(path))
    return path


def run_case(tmp_path, table, policy, boxes, cuts, **options):
    rows, violations = guard.check(write_case(tmp_path / "case.gds", table, boxes, cuts, **options), table, policy)
    for violation in violations:
        print(violation)
    return {row["run"]: row for row in rows}, violations


def shifted(points, after, offset, axis=0):
    return [tuple(value + (offset if index >= after and number == axis else 0) for number, value in enumerate(point))
            for index, point in enumerate(points)]


def test_case_keeps_the_policy(table, policy, tmp_path):
    rows, violations = run_case(tmp_path, table, policy, *case_boxes())
    assert violations == []
    assert rows["tie row under VEE"]["largest_gap_um"] == "0.18"
    assert rows["tie row under VEE"]["furthest_end_um"] == "0.38"
    assert rows["ring 1 top side"]["cuts"] == "14"


@pytest.mark.parametrize("closer, fails", [(5, False), (0, True)])
def test_gap_at_the_limit_and_one_grid_past(table, policy, tmp_path, closer, fails):
    # one tie cut taken out leaves 0.52 um, room for one more cut with its space
    boxes, cuts = case_boxes()
    cuts["tie"] = cuts["tie"][:7] + shifted(cuts["tie"][8:], 0, -closer)
    rows, violations = run_case(tmp_path, table, policy, boxes, cuts)
    assert rows["tie row under VEE"]["largest_gap_um"] == f"{(520 - closer) / 1000:g}"
    assert bool(violations) == fails
    if fails:
        assert "tie row under VEE: gap of 0.52 um between cuts, over 0.515 um at x 2.7 to 3.22 um" \
            in str(violations[0])


@pytest.mark.parametrize("offset, fails", [(105, False), (110, True)])
def test_end_at_the_limit_and_one_grid_past(table, policy, tmp_path, offset, fails):
    boxes, cuts = case_boxes()
    cuts["tie"] = shifted(cuts["tie"], 0, offset)
    rows, violations = run_case(tmp_path, table, policy, boxes, cuts)
    assert rows["tie row under VEE"]["furthest_end_um"] == f"{(300 + offset) / 1000:g}"
    assert bool(violations) == fails
    if fails:
        assert "first cut 0.41 um from the row's end at the cell edge" in str(violations[0])


@pytest.mark.parametrize("gaps", [(10, 20), (20, 10)])
def test_largest_gap_in_both_orders(table, policy, tmp_path, gaps):
    boxes, cuts = case_boxes()
    cuts["tie"] = shifted(shifted(cuts["tie"], 3, gaps[0]), 9, gaps[1])
    rows, _ = run_case(tmp_path, table, policy, boxes, cuts)
    assert rows["tie row under VEE"]["largest_gap_um"] == "0.2"


@pytest.mark.parametrize("offset", [0, 80])
def test_furthest_end_in_both_orders(table, policy, tmp_path, offset):
    # the tie row's ends stand at 0.3 and 0.38 um, then at 0.38 and 0.3 um
    boxes, cuts = case_boxes()
    cuts["tie"] = shifted(cuts["tie"], 0, offset)
    rows, _ = run_case(tmp_path, table, policy, boxes, cuts)
    assert rows["tie row under VEE"]["furthest_end_um"] == "0.38"


def test_ring_side_one_grid_narrow_fails(table, policy, tmp_path):
    boxes, cuts = case_boxes()
    boxes["Activ"][1] = (505, 1300, 1100, 5000)
    _, violations = run_case(tmp_path, table, policy, boxes, cuts)
    assert [str(violation) for violation in violations] == [
        "guard_case: ring 1 left side: ptap1 narrower than the ring width of 0.6 um at x 0.5 to 0.505 um, "
        "y 1.3 to 4.4 um"]


def test_tie_row_inset_one_grid_past_fails(table, policy, tmp_path):
    boxes, cuts = case_boxes()
    boxes["Activ"][0] = (205, 200, 5800, 1300)
    _, violations = run_case(tmp_path, table, policy, boxes, cuts)
    assert [str(violation) for violation in violations] == [
        "guard_case: tie row under VEE: no ptap1 under the rail at x 0.2 to 0.205 um, y 0 to 1.5 um"]


def test_uncovered_side_and_open_ring_fail(table, policy, tmp_path):
    boxes, cuts = case_boxes()
    del boxes["Metal1"][1]
    _, violations = run_case(tmp_path, table, policy, boxes, cuts)
    assert "ring 1 left side: ptap1 not covered by Metal1 at x 0.5 to 1.1 um, y 1.5 to 4.4 um" in str(violations[0])

    boxes, cuts = case_boxes()
    boxes["Activ"][3] = (500, 4400, 4000, 5000)
    _, violations = run_case(tmp_path, table, policy, boxes, cuts)
    assert "npn13G2 npn13G2: the device lies inside no closed ptap1 ring at x 2.5 to 3.5 um" in str(violations[-1])


def test_corner_cut_of_the_crossing_side_is_not_judged_in_the_side(table, policy, tmp_path):
    # a cut in the top left corner square, in line with the top side's row but not with the left side's column
    boxes, cuts = case_boxes()
    cuts["top"].append((540, 4800))
    rows, violations = run_case(tmp_path, table, policy, boxes, cuts)
    assert violations == []
    assert (rows["ring 1 left side"]["cuts"], rows["ring 1 top side"]["cuts"]) == ("10", "15")


def test_missing_inputs_fail(table, policy, tmp_path):
    boxes, cuts = case_boxes()
    with pytest.raises(guard.GuardError, match="holds no npn13G2"):
        guard.check(write_case(tmp_path / "none.gds", table, boxes, cuts, device=None), table, policy)
    with pytest.raises(guard.GuardError, match="no Metal1 carries a VEE label"):
        guard.check(write_case(tmp_path / "label.gds", table, boxes, cuts, label="VCC"), table, policy)
    with pytest.raises(guard.GuardError, match="GDS not found"):
        guard.check(tmp_path / "missing.gds", table, policy)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is not a stream file")
    with pytest.raises(guard.GuardError, match="not readable GDS"):
        guard.check(garbled, table, policy)
    library = gdstk.Library()
    library.new_cell("empty")
    library.write_gds(str(tmp_path / "empty.gds"))
    with pytest.raises(guard.GuardError, match="is empty"):
        guard.check(tmp_path / "empty.gds", table, policy)


# the built buffer

@pytest.fixture
def buffer(project):
    result = clatchgen(project, "layout", "clatch_buf_1")
    assert result.returncode == 0, result.stderr
    return project / "build/gds/clatch_buf_1.gds"


def cuts_of(path, table):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*table.layer("Cont.drawing"))
    return [shape.bbox() for shape in layout.top_cell().shapes(index).each()]


def edited(path, table, layer, old, new=None):
    """PATH with the top cell's box OLD on LAYER removed, or replaced by NEW."""
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*table.layer(f"{layer}.drawing"))
    shapes = layout.top_cell().shapes(index)
    found = [shape for shape in shapes.each() if shape.bbox() == old]
    assert len(found) == 1, f"{layer} {old} not found"
    print(f"editing {layer} {old} -> {new}")
    shapes.erase(found[0])
    if new is not None:
        shapes.insert(new)
    layout.write(str(path))
    return path


def violations_at(path, table, policy, removed):
    _, violations = guard.check(path, table, policy)
    for violation in violations:
        print(violation)
    return [violation for violation in violations if violation.place.contains(removed.center())]


def test_built_buffer_keeps_the_policy(buffer, table, policy):
    _, violations = guard.check(buffer, table, policy)
    for violation in violations:
        print(violation)
    assert violations == []


def test_removed_tie_contact_fails(buffer, table, policy):
    cuts = cuts_of(buffer, table)
    removed = db.Box(17520, 670, 17680, 830)
    if removed not in cuts:
        removed = min(cuts, key=lambda cut: cut.center().sq_distance(tie_row(buffer, table, policy).center()))
    found = violations_at(edited(buffer, table, "Cont", removed), table, policy, removed)
    assert [violation.run for violation in found] == ["tie row under VEE"]
    assert "gap of 0.52 um between cuts" in found[0].problem


def tie_row(buffer, table, policy):
    rows, _ = guard.check(buffer, table, policy)
    row = next(row for row in rows if row["run"] == "tie row under VEE")
    return db.Box(*(round(float(row[key]) * 1000) for key in ("x1_um", "y1_um", "x2_um", "y2_um")))


def left_column(buffer, table, policy):
    floor = tie_row(buffer, table, policy).top
    cuts = [cut for cut in cuts_of(buffer, table) if cut.bottom > floor]
    left = min(cut.left for cut in cuts)
    return sorted((cut for cut in cuts if cut.left == left), key=lambda cut: cut.bottom)


def test_removed_ring_contact_fails(buffer, table, policy):
    # the ring's cuts are spread evenly from end to end, so the gap left follows the neighbours
    column = left_column(buffer, table, policy)
    middle = len(column) // 2
    removed = column[middle]
    left_gap = column[middle + 1].bottom - column[middle - 1].top
    assert left_gap > 515
    found = violations_at(edited(buffer, table, "Cont", removed), table, policy, removed)
    assert [(violation.run, violation.problem) for violation in found] == [
        ("ring 1 left side", f"gap of {left_gap / 1000:g} um between cuts, over 0.515 um")]


def test_removed_corner_contact_fails(buffer, table, policy):
    rows, _ = guard.check(buffer, table, policy)
    outer = round(float(next(row for row in rows if row["run"] == "ring 1 left side")["y2_um"]) * 1000)
    column = left_column(buffer, table, policy)
    removed = column[-1]
    assert outer - removed.top <= round(policy["contact_end"] * 1000)
    found = violations_at(edited(buffer, table, "Cont", removed), table, policy, removed)
    # the corner cut ends both the side and the top
    assert sorted(violation.run for violation in found) == ["ring 1 left side", "ring 1 top side"]
    side = next(violation for violation in found if violation.run == "ring 1 left side")
    assert f"first cut {(outer - column[-2].top) / 1000:g} um from the ring's outer corner, over 0.405 um" \
        in side.problem


def test_ring_side_narrowed_by_one_grid_fails(buffer, table, policy):
    layout = db.Layout()
    layout.read(str(buffer))
    index = layout.find_layer(*table.layer("Activ.drawing"))
    side = min((shape.bbox() for shape in layout.top_cell().shapes(index).each() if shape.bbox().height() > 5000),
               key=lambda box: box.left)
    narrow = db.Box(side.left + 5, side.bottom, side.right, side.top)
    _, violations = guard.check(edited(buffer, table, "Activ", side, narrow), table, policy)
    assert [str(violation) for violation in violations if "narrower" in violation.problem] == [
        f"clatch_buf_1: ring 1 left side: ptap1 narrower than the ring width of 0.6 um at x {side.left / 1000:g} to "
        f"{(side.left + 5) / 1000:g} um, y {side.bottom / 1000:g} to {side.top / 1000 - policy['ring_width']:g} um"]


def test_guard_command(buffer, table, policy, project):
    # take out the tie cut nearest the middle of the row
    row = tie_row(buffer, table, policy)
    middle = (row.left + row.right) // 2
    removed = min((cut for cut in cuts_of(buffer, table) if cut.top <= row.top),
                  key=lambda cut: (abs(cut.center().x - middle), cut.bottom))
    edited(buffer, table, "Cont", removed)
    result = clatchgen(project, "guard", "clatch_buf_1", "--output", project / "guard.csv")
    assert result.returncode == 1
    assert f"clatch_buf_1: tie row under VEE: gap of 0.52 um between cuts, over 0.515 um at x " \
           f"{(removed.left - 180) / 1000:g} to {(removed.right + 180) / 1000:g} um" in result.stderr
    write_case(buffer, table, *case_boxes())
    result = clatchgen(project, "guard", "clatch_buf_1", "--output", project / "guard.csv")
    assert result.returncode == 0, result.stderr
    assert "guard_case,tie row under VEE,0.2,0.2,5.8,1.3,45,0.18,0.515,0.38,0.405,0" in \
        (project / "guard.csv").read_text()


@pytest.mark.parametrize("line, problem", [
    ("tie", "0.52 um across the run without a line of cuts, over 0.515 um"),
    ("below", "0.47 um across the run without a line of cuts, over 0.405 um")])
def test_missing_line_of_tie_cuts_fails(table, policy, tmp_path, line, problem):
    # the tie row holds three lines of cuts, and room for a fourth is a miss
    boxes, cuts = case_boxes()
    del cuts[line]
    _, violations = run_case(tmp_path, table, policy, boxes, cuts)
    assert [violation.problem for violation in violations if "across" in violation.problem] == [problem]
