import pytest

from komring import timing


def write(folder, bench, run, text, phase="spec"):
    path = folder / phase / bench / run
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


def test_total_in_closed_loop_runs(tmp_path):
    write(tmp_path, "loop", "tt_wire_1.0", "cpu_min_loop = 30.0\ncpu_min_total = 50.0\nwall_min = 51.0\n")
    write(tmp_path, "loop", "tt_wire_2.0", "cpu_min_loop = 20.0\ncpu_min_total = 40.0\n")
    write(tmp_path, "osc", "tt_wire_1.0", "cpu_min_osc_bands = 5\ncpu_min_total = 10.0\n")
    total, unit, runs = timing.closed_loop_runs(list(timing.rows(tmp_path)))
    assert total == pytest.approx(100.0)
    assert unit == pytest.approx(25.0)
    assert runs == pytest.approx(4.0)


def test_only_the_loop_bench_sets_the_unit(tmp_path):
    write(tmp_path, "loop", "tt_wire_1.0", "cpu_min_loop = 10.0\ncpu_min_total = 20.0\n")
    write(tmp_path, "noise", "tt_wire_1.0", "cpu_min_loop = 90.0\ncpu_min_total = 20.0\n")
    assert timing.closed_loop_runs(list(timing.rows(tmp_path)))[2] == pytest.approx(4.0)


def test_a_run_without_its_total_fails(tmp_path):
    write(tmp_path, "loop", "tt_wire_1.0", "cpu_min_loop = 10.0\ncpu_min_total = 20.0\n")
    write(tmp_path, "osc", "tt_wire_1.0", "cpu_min_osc_bands = 5\nTraceback (most recent call last)\n")
    with pytest.raises(ValueError):
        timing.closed_loop_runs(list(timing.rows(tmp_path)))


def test_no_loop_run_fails(tmp_path):
    write(tmp_path, "osc", "tt_wire_1.0", "cpu_min_total = 10.0\n")
    with pytest.raises(ValueError):
        timing.closed_loop_runs(list(timing.rows(tmp_path)))


def test_garbled_figure_is_not_read(tmp_path):
    write(tmp_path, "loop", "tt_wire_1.0", "cpu_min_loop = 10.0\ncpu_min_total = 2o.0\n")
    with pytest.raises(ValueError):
        timing.closed_loop_runs(list(timing.rows(tmp_path)))


def test_main_prints_the_total(tmp_path, capsys):
    write(tmp_path, "loop", "tt_wire_1.0", "cpu_min_loop = 10.0\ncpu_min_total = 30.0\nwall_min = 31.0\n")
    assert timing.main([str(tmp_path)]) == 0
    assert "3.0 closed-loop runs of 10.00 CPU minutes" in capsys.readouterr().out


def test_main_fails_on_an_empty_folder(tmp_path):
    assert timing.main([str(tmp_path)]) == 1


def test_fault_runs_count_in_the_total_but_not_in_the_unit(tmp_path):
    write(tmp_path, "loop", "tt_wire_1.0", "cpu_min_loop = 10.0\ncpu_min_total = 20.0\n")
    write(tmp_path, "loop", "tt_wire_1.0", "cpu_min_loop = 40.0\ncpu_min_total = 20.0\n", phase="fault-x/spec")
    total, unit, runs = timing.closed_loop_runs(list(timing.rows(tmp_path)))
    assert (total, unit, runs) == pytest.approx((40.0, 10.0, 4.0))
