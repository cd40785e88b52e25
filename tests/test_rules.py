import subprocess
import sys

import pytest

from cases import rule_layouts as cases
from ocadet import rules


def measured(tmp_path, shapes, **options):
    path = cases.write(tmp_path / "case.gds", shapes, **options)
    return rules.measure(str(path), "top")


def figures(lines):
    values = {}
    for line in lines:
        name, separator, value = line.partition(" = ")
        if separator:
            values[name] = float(value)
    return values


def lu_figures(tmp_path, shapes, **options):
    return figures(rules.report(*measured(tmp_path, shapes, **options)))


def metal_figures(tmp_path, shapes):
    regions, found = measured(tmp_path, shapes)
    return figures(rules.report(regions, found)), found


# LU.b

def test_lu_b_holds_with_the_tie_in_a_placed_subcell(tmp_path):
    values = lu_figures(tmp_path, cases.lu_holds(), subcell=cases.lu_holds_subcell(), offset=(10, 0))
    assert values["lu_b_worst_um"] == pytest.approx(15.0, abs=1e-3)
    assert values["lu_b_violations"] == 0
    assert values["lu_b_regions"] == 1


def test_lu_b_takes_the_far_end_and_no_tap_inside_a_well(tmp_path):
    values = lu_figures(tmp_path, cases.lu_breaks())
    assert values["lu_b_worst_um"] == pytest.approx(25.0, abs=1e-3)
    assert values["lu_b_violations"] == 1


def test_lu_b_finds_the_worst_point_between_two_ties(tmp_path):
    values = lu_figures(tmp_path, cases.lu_between_ties())
    assert values["lu_b_worst_um"] == pytest.approx(15.0, abs=1e-3)


def test_lu_b_measures_straight_line_distance(tmp_path):
    values = lu_figures(tmp_path, cases.lu_diagonal())
    assert values["lu_b_worst_um"] == pytest.approx(200 ** 0.5, abs=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_lu_b_worst_region_in_either_order(tmp_path, swap):
    regions, _ = measured(tmp_path, cases.lu_two_regions(swap))
    assert sorted(region.distance_um for region in regions) == pytest.approx([12.0, 23.0], abs=1e-3)
    worst = rules.worst_region(regions)
    assert (worst.x_um, worst.distance_um) == pytest.approx((25.0, 23.0), abs=1e-3)
    assert 100 <= worst.y_um <= 102
    values = figures(rules.report(regions, []))
    assert values["lu_b_worst_um"] == pytest.approx(23.0, abs=1e-3)
    assert values["lu_b_violations"] == 1


def test_lu_b_without_a_tie_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="no substrate tie"):
        measured(tmp_path, cases.lu_no_tie())


def test_lu_b_without_n_plus_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="no N\\+ active"):
        measured(tmp_path, cases.lu_no_n_plus())


# wide metal

@pytest.mark.parametrize("gap, margin, violations", [(0.25, 0.03, 0), (0.20, -0.02, 1)])
def test_metal1_wide_line_spacing(tmp_path, gap, margin, violations):
    values, found = metal_figures(tmp_path, cases.metal1_pair(gap))
    assert values["wide_metal_worst_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert values["wide_metal_violations"] == violations
    assert [(case.rule, case.layer, case.run_um) for case in found] == [("M1.e", "Metal1", pytest.approx(5.0))]


@pytest.mark.parametrize("width, margin", [(0.30, 0.03), (0.31, -0.02)])
def test_metal1_narrow_pair_is_no_wide_line_case(tmp_path, width, margin):
    values, _ = metal_figures(tmp_path, cases.metal1_narrow(width))
    assert values["wide_metal_worst_margin_um"] == pytest.approx(margin, abs=1e-6)


@pytest.mark.parametrize("run, margin", [(0.9, 0.03), (1.0, 0.03), (1.01, -0.02)])
def test_metal1_run_of_1_um_or_less_is_not_judged(tmp_path, run, margin):
    values, _ = metal_figures(tmp_path, cases.metal1_run(run))
    assert values["wide_metal_worst_margin_um"] == pytest.approx(margin, abs=1e-6)


def test_bump_on_a_wide_line_keeps_its_run(tmp_path):
    values, found = metal_figures(tmp_path, cases.metal1_bump())
    assert values["wide_metal_worst_margin_um"] == pytest.approx(-0.02, abs=1e-6)
    assert rules.worst_case(found).run_um == pytest.approx(1.2)


def test_two_wide_lines_count_once(tmp_path):
    values, found = metal_figures(tmp_path, cases.metal1_both_wide())
    assert values["wide_metal_violations"] == 1
    assert values["wide_metal_worst_margin_um"] == pytest.approx(-0.02, abs=1e-6)


def test_notch_inside_one_shape_is_judged(tmp_path):
    values, found = metal_figures(tmp_path, cases.metal1_notch())
    assert values["wide_metal_violations"] == 1
    assert found[0].box_um == pytest.approx((0.5, 0.5, 0.7, 3.5))


@pytest.mark.parametrize("gap, width, margin, violations", [
    (0.24, 0.5, 0.0, 0),
    (0.23, 0.5, -0.01, 1),
])
def test_metal3_needs_0_24_um(tmp_path, gap, width, margin, violations):
    values, found = metal_figures(tmp_path, cases.metal3_pair(gap, width))
    assert values["wide_metal_worst_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert values["wide_metal_violations"] == violations
    assert found[0].rule == "M3.e"


def test_metal3_line_of_0_35_um_is_not_wide(tmp_path):
    values, found = metal_figures(tmp_path, cases.metal3_pair(0.22, width=0.35))
    assert found == []
    assert "wide_metal_worst_margin_um" not in values


@pytest.mark.parametrize("gap, run, margin, rule", [
    (0.6, 15, 0.0, "M1.f"),
    (0.5, 15, -0.1, "M1.f"),
    (0.5, 10, 0.28, "M1.e"),
])
def test_metal1_ten_micron_rule(tmp_path, gap, run, margin, rule):
    values, found = metal_figures(tmp_path, cases.metal1_ten(gap, run))
    assert values["wide_metal_worst_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert rules.worst_case(found).rule == rule


@pytest.mark.parametrize("gap, run, margin", [(4.0, 55, -1.0), (5.5, 55, 0.5)])
def test_topmetal2_needs_5_um(tmp_path, gap, run, margin):
    values, found = metal_figures(tmp_path, cases.topmetal2(gap, run))
    assert values["wide_metal_worst_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert [case.rule for case in found] == ["TM2.bR"]


def test_topmetal2_short_run_and_inductor_are_not_judged(tmp_path):
    _, short = metal_figures(tmp_path, cases.topmetal2(4.0, 50))
    _, inductor = metal_figures(tmp_path, cases.topmetal2(4.0, 55, inductor=True))
    assert short == [] and inductor == []


@pytest.mark.parametrize("swap", [False, True])
def test_wide_metal_worst_case_in_either_order(tmp_path, swap):
    values, found = metal_figures(tmp_path, cases.two_layers(swap))
    assert sorted(case.margin_um for case in found) == pytest.approx([-0.01, 0.03])
    assert values["wide_metal_worst_margin_um"] == pytest.approx(-0.01, abs=1e-6)
    assert rules.worst_case(found).layer == "Metal3"


def test_angled_metal_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="at an angle"):
        measured(tmp_path, cases.metal1_bent())


def test_no_metal_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="no shapes on Metal1"):
        measured(tmp_path, cases.quiet_lu())


# command line

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "ocadet.rules", *map(str, arguments)],
                          capture_output=True, text=True)


def test_command_prints_figures_and_a_place_line(tmp_path):
    path = cases.write(tmp_path / "rectifier.gds", cases.metal1_pair(0.20), top="rectifier")
    result = run(path, "rectifier")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    values = figures(lines)
    assert values["wide_metal_worst_margin_um"] == pytest.approx(-0.02, abs=1e-6)
    assert values["lu_b_worst_um"] == pytest.approx(1.0, abs=1e-3)
    places = [line for line in lines if "=" not in line]
    assert any("Metal1" in line and "(0.000, 0.500)" in line for line in places)
    assert any(line.startswith("worst LU.b") for line in places)


def test_command_without_wide_line_case_leaves_the_margin_out(tmp_path):
    path = cases.write(tmp_path / "case.gds", cases.lu_holds(), subcell=cases.lu_holds_subcell(), offset=(10, 0))
    result = run(path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout.splitlines())
    assert values["wide_metal_cases"] == 0
    assert "wide_metal_worst_margin_um" not in values


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert result.stdout == ""


def test_garbled_file_fails(tmp_path):
    path = cases.write(tmp_path / "case.gds", cases.metal1_pair(0.25))
    whole = path.read_bytes()
    path.write_bytes(whole[: len(whole) // 2])
    result = run(path)
    assert result.returncode != 0
    assert "not a readable layout" in result.stderr
    (tmp_path / "text.gds").write_text("not a layout\n")
    assert run(tmp_path / "text.gds").returncode != 0


def test_empty_layout_fails(tmp_path):
    result = run(cases.write_empty(tmp_path / "empty.gds"))
    assert result.returncode != 0
    assert "holds no shapes" in result.stderr
    result = run(cases.write_empty(tmp_path / "none.gds", with_cell=False))
    assert result.returncode != 0
    assert "0 top cells" in result.stderr


def test_missing_top_cell_fails(tmp_path):
    path = cases.write(tmp_path / "case.gds", cases.metal1_pair(0.25))
    result = run(path, "rectifier")
    assert result.returncode != 0
    assert "no cell named rectifier" in result.stderr


def test_usage_without_arguments_fails():
    assert run().returncode == 2
