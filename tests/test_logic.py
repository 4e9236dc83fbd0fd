"""Groups and merge of the logic bench."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "bench" / "logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)

TESTS = logic.cocotb_tests()


def write_group(folder, lines, tests, failed=()):
    folder.mkdir(parents=True)
    (folder / "cases.txt").write_text("".join(line + "\n" for line in lines))
    entries = "".join(f"<testcase name='{test}'>{'<failure/>' if test in failed else ''}</testcase>"
                      for test in tests)
    (folder / "results.xml").write_text(f"<testsuites><testsuite>{entries}</testsuite></testsuites>")
    return tests, folder


def test_cases_module_lists_its_tests_in_order():
    assert TESTS[:2] == ["cold_start_at_scaling_points", "target_sweep_tt"]
    assert "damping_spread" in TESTS and "sweep" not in TESTS


def test_tests_found_only_under_the_cocotb_decorator(tmp_path):
    module = tmp_path / "cases.py"
    module.write_text("import cocotb\n\n@cocotb.test()\nasync def first(dut):\n    pass\n\n"
                      "@cocotb.test\nasync def second(dut):\n    pass\n\nasync def helper(dut):\n    pass\n")
    assert logic.cocotb_tests(module) == ["first", "second"]


def test_weight_table_names_only_tests_that_exist():
    assert set(logic.WEIGHTS) <= set(TESTS)


@pytest.mark.parametrize("jobs", range(1, 9))
def test_every_test_lands_in_exactly_one_group(jobs):
    groups = logic.split(TESTS, jobs)
    placed = [test for group in groups for test in group]
    assert sorted(placed) == sorted(TESTS)
    assert len(groups) == min(jobs, len(TESTS))
    for group in groups:
        assert group == [test for test in TESTS if test in group]


def test_split_is_fixed():
    assert logic.split(TESTS, 4) == logic.split(list(TESTS), 4)
    loads = [sum(logic.WEIGHTS[test] for test in group) for group in logic.split(TESTS, 4)]
    assert max(loads) < 1.2 * sum(loads) / 4


def test_unknown_test_goes_to_the_lightest_group():
    known = logic.split(TESTS, 4)
    loads = [sum(logic.WEIGHTS[test] for test in group) for group in known]
    groups = logic.split(TESTS + ["new_case"], 4)
    holding = [group for group in groups if "new_case" in group]
    assert len(holding) == 1
    assert groups.index(holding[0]) == loads.index(min(loads))
    assert sorted(test for group in groups for test in group) == sorted(TESTS + ["new_case"])


def test_two_unknown_tests_are_spread():
    groups = logic.split(["first_new", "second_new"], 4)
    assert groups == [["first_new"], ["second_new"]]


def test_groups_merge(tmp_path):
    runs = [write_group(tmp_path / "group1", ["case a: pass band 3", "case b: fail f_out 1 MHz"], ["one"]),
            write_group(tmp_path / "group2", ["case c: pass band 4"], ["two", "three"], failed=["three"])]
    cases, broken = logic.merge(runs)
    assert [name for name, _, _ in cases] == ["a", "b", "c"]
    assert [name for name, passed, _ in cases if not passed] == ["b"]
    assert broken == ["three"]


@pytest.mark.parametrize("missing", ["cases.txt", "results.xml"])
def test_missing_results_file_fails(tmp_path, missing):
    runs = [write_group(tmp_path / "group1", ["case a: pass"], ["one"]),
            write_group(tmp_path / "group2", ["case b: pass"], ["two"])]
    (tmp_path / "group2" / missing).unlink()
    with pytest.raises(logic.BenchError, match="wrote no results"):
        logic.merge(runs)


def test_unparsed_line_fails(tmp_path):
    runs = [write_group(tmp_path / "group1", ["case a: pass", "Segmentation fault"], ["one"])]
    with pytest.raises(logic.BenchError, match="unparsed"):
        logic.merge(runs)


def test_empty_group_fails(tmp_path):
    runs = [write_group(tmp_path / "group1", [], ["one"])]
    with pytest.raises(logic.BenchError, match="no cases"):
        logic.merge(runs)


def test_test_that_did_not_run_fails(tmp_path):
    tests, folder = write_group(tmp_path / "group1", ["case a: pass"], ["one"])
    with pytest.raises(logic.BenchError, match="no result for two"):
        logic.merge([(["one", "two"], folder)])
