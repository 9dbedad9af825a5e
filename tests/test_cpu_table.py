from cpu_table import runs


def test_runs_reads_bench_and_loop_figures(tmp_path):
    bench = tmp_path / "spec" / "div" / "tt"
    bench.mkdir(parents=True)
    (bench / "command.log").write_text("wrong = 0\ncpu_min = 11.9\nbudget_cpu_min = 7.0\n")
    loop = tmp_path / "spec" / "loop" / "ff"
    loop.mkdir(parents=True)
    (loop / "command.log").write_text("settle_budget_cpu_min = 40.0\nsettle_cpu_min = 31.5\nxtor_cpu_min = 6.0\n")
    silent = tmp_path / "spec" / "outbuf" / "tt"
    silent.mkdir(parents=True)
    (silent / "command.log").write_text("delay_ps = 3\n")

    table = runs(tmp_path)
    assert table["spec/div/tt"] == {"cpu": 11.9, "budget": 7.0}
    assert table["spec/loop/ff settle"] == {"cpu": 31.5, "budget": 40.0}
    assert table["spec/loop/ff xtor"] == {"cpu": 6.0}
    assert table["spec/outbuf/tt"] == {}
