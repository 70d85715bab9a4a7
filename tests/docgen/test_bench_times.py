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
