import pytest

from corspin import budget

GROUPS = ["design", "plate", "switches", "dda", "sampler", "summer", "matched"]


def write_variant(folder, name, values):
    for sample, value in values.items():
        run = folder / name / "spec" / "budget" / f"typical_sample_{sample}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"signed_uv = {value}\nerror_uv = {abs(value)}\n")


def test_share_is_base_less_the_run_without():
    assert budget.shares({1: 30.0, 2: -10.0}, {1: 20.0, 2: -25.0}) == {1: 10.0, 2: 15.0}


def test_worst_is_the_largest_magnitude_in_both_orders():
    assert budget.worst({1: -40.0, 2: 12.0}) == 40.0
    assert budget.worst({1: 12.0, 2: -40.0}) == 40.0


def test_offset_shares_from_runs(tmp_path):
    write_variant(tmp_path, "design", {1: 50.0, 2: -20.0})
    write_variant(tmp_path, "plate", {1: 30.0, 2: -5.0})
    for group in GROUPS[2:]:
        write_variant(tmp_path, group, {1: 50.0, 2: -20.0})
    design, matched, rows = budget.offset_budget(tmp_path)
    assert design == {1: 50.0, 2: -20.0}
    assert matched == {1: 50.0, 2: -20.0}
    assert rows["plate"] == {1: 20.0, 2: -15.0}
    assert rows["dda"] == {1: 0.0, 2: 0.0}


def test_different_samples_fail(tmp_path):
    write_variant(tmp_path, "design", {1: 50.0, 2: -20.0})
    write_variant(tmp_path, "plate", {1: 30.0})
    with pytest.raises(budget.BudgetError, match="different samples"):
        budget.shares(budget.signed_by_sample(tmp_path / "design"),
                      budget.signed_by_sample(tmp_path / "plate"))


def test_missing_variant_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="no sample"):
        budget.signed_by_sample(tmp_path / "dda")


def test_garbled_log_fails(tmp_path):
    run = tmp_path / "dda" / "spec" / "budget" / "typical_sample_1"
    run.mkdir(parents=True)
    (run / "post.log").write_text("signed_uv = twelve\n")
    with pytest.raises(budget.BudgetError, match="no signed_uv"):
        budget.signed_by_sample(tmp_path / "dda")


def test_sum_row_adds_each_sample_before_taking_the_worst():
    rows = {"dda": {1: 10.0, 2: -30.0}, "summer": {1: 5.0, 2: 20.0}}
    lines = budget.share_lines({1: 1.0, 2: 1.0}, rows, "total", {1: 16.0, 2: -9.0})
    assert "| sum of the rows above, sample by sample | 16.0 |" in lines[-2]
    assert lines[-1].startswith("| total | 16.0 |")


def test_dirty_stamp_fails(tmp_path):
    (tmp_path / "commit").write_text("abc1234-dirty\n")
    with pytest.raises(budget.BudgetError, match="uncommitted"):
        budget.commit_stamp(tmp_path)


def test_clean_stamp_is_read(tmp_path):
    (tmp_path / "commit").write_text("abc1234\n")
    assert budget.commit_stamp(tmp_path) == "abc1234"


def test_missing_corner_fails(tmp_path):
    (tmp_path / "commit").write_text("abc1234\n")
    for group in GROUPS + [f"ripple_{g}" for g in GROUPS if g != "plate"]:
        write_variant(tmp_path / "typical", group, {1: 10.0})
    with pytest.raises(budget.BudgetError, match="slow_cold/design holds no sample"):
        budget.report(tmp_path)
