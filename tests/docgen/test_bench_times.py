import pytest

from snorx.docgen import bench_times


def write_run(out):
    (out / "typ.txt").write_text(
        "lane typ 500.00 s user 3.00 s system 420.00 s wall exit 0\n"
        "Command exited with non-zero status 1\n"
        "blocks typ 190.00 s user 2.00 s system 140.00 s wall exit 1\n")
    folder = out / "lane.typ" / "spec" / "lane" / "typ"
    folder.mkdir(parents=True)
    (folder / "cpu_times.tsv").write_text("steps\t70.00\t70.50\nlane\t350.00\t350.20\n")
    (out / "blocks.typ").mkdir()


def test_table_sums_each_bench_and_its_ngspice_runs(tmp_path):
    write_run(tmp_path)
    text = bench_times.table(tmp_path, ["typ"])
    assert "| lane | typ | 503 | 420 | 0 | steps 1 x, 70; lane 1 x, 350 |" in text
    assert "| blocks | typ | 192 | 140 | 1 | none |" in text
    assert "| all | typ | 695 | 560 | | |" in text
    assert (tmp_path / "table.md").read_text() == text


def test_a_line_not_understood_stops_the_table(tmp_path):
    write_run(tmp_path)
    with open(tmp_path / "typ.txt", "a") as times:
        times.write("walk typ killed\n")
    with pytest.raises(bench_times.TimesError):
        bench_times.table(tmp_path, ["typ"])


def test_a_corner_with_no_times_stops_the_table(tmp_path):
    write_run(tmp_path)
    assert bench_times.main([str(tmp_path), "typ", "slow"]) == 1


def write_signoff_run(run):
    lane = run / "spec" / "lane" / "typ"
    lane.mkdir(parents=True)
    (lane / "bench_cpu.tsv").write_text("600.00\t640.00\n")
    (lane / "cpu_times.tsv").write_text("steps\t130.00\t150.00\nlane\t450.00\t470.00\n")
    for sample in (1, 2):
        offset = run / "spec" / "offset" / f"slow_sample_{sample}"
        offset.mkdir(parents=True)
        (offset / "bench_cpu.tsv").write_text(f"{10 * sample:.2f}\t{12 * sample:.2f}\n")
        (offset / "cpu_times.tsv").write_text(f"offset\t{9 * sample:.2f}\t{11 * sample:.2f}\n")


def test_run_table_sums_the_corners_and_samples_of_each_bench(tmp_path):
    write_signoff_run(tmp_path)
    text = bench_times.run_table(tmp_path)
    assert "| spec | lane | 1 | 600 | 640 | 580 |" in text
    assert "| spec | offset | 2 | 30 | 24 | 27 |" in text
    assert "| all | | | 630 | | 607 |" in text
    assert (tmp_path / "table.md").read_text() == text


def test_run_table_marks_a_run_that_left_no_bench_record(tmp_path):
    write_signoff_run(tmp_path)
    stopped = tmp_path / "spec" / "walk" / "fast"
    stopped.mkdir(parents=True)
    (stopped / "cpu_times.tsv").write_text("walk\t200.00\t210.00\n")
    assert "| spec | walk | 1 (1 without a bench record) | 0 | 0 | 200 |" in bench_times.run_table(tmp_path)


def test_run_table_refuses_a_garbled_record(tmp_path):
    write_signoff_run(tmp_path)
    (tmp_path / "spec" / "lane" / "typ" / "bench_cpu.tsv").write_text("600\n")
    with pytest.raises(bench_times.TimesError):
        bench_times.run_table(tmp_path)
    assert bench_times.main([str(tmp_path), "--run"]) == 1


def test_run_table_refuses_a_folder_with_no_runs(tmp_path):
    assert bench_times.main([str(tmp_path), "--run"]) == 1
    assert bench_times.main([str(tmp_path)]) == 1
