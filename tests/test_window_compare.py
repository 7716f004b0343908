"""sweeps/window_compare.py on calibrate logs that the test writes."""

import pytest

from sweeps import window_compare


def write_run(folder, name, mean_mv, seed, log=None):
    run = folder / "spec" / "calibrate" / name
    run.mkdir(parents=True)
    (run / "run.sp").write_text(f"calibrate\n.option seed={seed}\n.end\n")
    (run / "run.log").write_text(log if log is not None else f"trim_code = 30\nmean_after_mv = {mean_mv}\n")


def two_folders(tmp_path, first, second, at="_noise_end_1.0_window_delay_0.0_window_length_190u"):
    folders = tmp_path / "first", tmp_path / "second"
    for (corner, number), mean in first.items():
        write_run(folders[0], f"{corner}_sample_{number}", mean, 10000 + number)
    for (corner, number), mean in second.items():
        write_run(folders[1], f"{corner}{at}_sample_{number}", mean, 10000 + number)
    return folders


def test_difference_and_worst_in_both_orders(tmp_path):
    first = {("tt", 1): 3.0, ("tt", 2): -7.0, ("fast_hot", 1): 1.0, ("fast_hot", 2): 2.0}
    second = {("tt", 1): 1.0, ("tt", 2): -6.5, ("fast_hot", 1): 4.0, ("fast_hot", 2): 2.5}
    rows = window_compare.compare(*map(window_compare.collect, two_folders(tmp_path, first, second)))
    by_corner = {row["corner"]: row for row in rows}
    assert list(by_corner) == ["tt", "fast_hot"]
    assert by_corner["tt"]["first"][0] == pytest.approx(-2.0)
    assert by_corner["tt"]["first"][2] == pytest.approx(-7.0)
    assert by_corner["tt"]["difference"] == pytest.approx((0.75, 2.0))
    assert by_corner["fast_hot"]["second"][2] == pytest.approx(4.0)
    assert by_corner["fast_hot"]["difference"] == pytest.approx((-1.75, -3.0))


def test_sample_in_one_folder_fails(tmp_path):
    first = {("tt", 1): 3.0, ("tt", 2): -7.0}
    second = {("tt", 1): 1.0, ("tt", 3): -6.5}
    with pytest.raises(ValueError, match="one folder only"):
        window_compare.compare(*map(window_compare.collect, two_folders(tmp_path, first, second)))


def test_garbled_figure_fails(tmp_path):
    folder = tmp_path / "runs"
    write_run(folder, "tt_sample_1", 0, 10001, log="mean_after_mv = nan\n")
    with pytest.raises(ValueError, match="mean_after_mv is nan"):
        window_compare.collect(folder)


def test_missing_figure_and_folder_fail(tmp_path):
    folder = tmp_path / "runs"
    write_run(folder, "slow_cold_sample_1", 0, 10001, log="trim_code = 30\n")
    with pytest.raises(ValueError, match="no mean_after_mv"):
        window_compare.collect(folder)
    with pytest.raises(ValueError, match="holds no calibrate runs"):
        window_compare.collect(tmp_path / "absent")


def test_main_exits_non_zero_on_bad_input(tmp_path, capsys):
    assert window_compare.main([str(tmp_path / "a"), str(tmp_path / "b")]) == 1
    assert "window_compare:" in capsys.readouterr().err
