import pytest

from snorx.docgen import datasheet


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def test_worst_sample_follows_the_bound(tmp_path):
    values = write_values(tmp_path / "values.csv", [
        "offset_trimmed,slow sample 1,1.5,mV,schematic",
        "offset_trimmed,slow sample 2,4.5,mV,schematic",
        "offset_trimmed,slow_cold sample 1,3.0,mV,schematic",
        "offset_trimmed,slow_cold sample 2,0.5,mV,schematic",
        "eye_width,slow,0.9,UI,schematic",
        "eye_width,slow_cold,0.7,UI,schematic",
    ])
    text = "\n".join(datasheet.table("signoff/snorx.toml", datasheet.read_values([("run A", values)]), {}))
    trimmed = next(line for line in text.splitlines() if line.startswith("| offset_trimmed "))
    assert "| 4.5 (2 samples) | 3 (2 samples) |" in trimmed
    width = next(line for line in text.splitlines() if line.startswith("| eye_width "))
    assert "| 0.9 | 0.7 |" in width and "| met | run A |" in width


def test_worse_in_both_orders():
    row_min, row_max = {"min": 0}, {"max": 0}
    assert datasheet.worse(row_min, 2.0, 1.0) == datasheet.worse(row_min, 1.0, 2.0) == 1.0
    assert datasheet.worse(row_max, 2.0, 1.0) == datasheet.worse(row_max, 1.0, 2.0) == 2.0


def test_later_run_replaces_earlier(tmp_path):
    first = write_values(tmp_path / "a.csv", ["return_loss,typ,12.0,dB,schematic"])
    second = write_values(tmp_path / "b.csv", ["return_loss,typ,9.0,dB,schematic"])
    values = datasheet.read_values([("first", first), ("second", second)])
    line = next(line for line in datasheet.table("signoff/snorx.toml", values, {})
                if line.startswith("| return_loss "))
    assert "| 9 |" in line and "| missed | second |" in line


def test_pending_row_and_sources():
    pending = {"snorx:spec:acquisition": "reason"}
    lines = datasheet.table("signoff/snorx.toml", {("acquisition", "typ"): ([99.8], "run")}, pending)
    acquisition = next(line for line in lines if line.startswith("| acquisition "))
    assert "| model |" in acquisition and "missed, pending" in acquisition
    lane = next(line for line in lines if line.startswith("| lane "))
    assert "| extracted |" in lane and "not measured" in lane
    assert "| schematic |" in next(line for line in lines if line.startswith("| return_loss "))


def test_missing_or_garbled_tables_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values([("gone", tmp_path / "none.csv")])
    garbled = write_values(tmp_path / "bad.csv", ["lane,typ,zero,bits,schematic"])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values([("bad", garbled)])
    headless = tmp_path / "headless.csv"
    headless.write_text("lane,typ,0\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values([("headless", headless)])


def test_splice_needs_one_pair_of_markers():
    text = f"intro\n{datasheet.BEGIN}\nold\n{datasheet.END}\nplots\n"
    assert datasheet.splice(text, "new") == "intro\nnew\nplots\n"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.splice("no markers", "new")


def test_power_table(tmp_path):
    split = tmp_path / "power_split.csv"
    split.write_text("block,vcc_mw,vdd_mw,share_pct,part_of\nsampler bank,68.689,0.000,11.17,\n")
    lines = datasheet.power_table("run P", split)
    assert "| sampler bank | 68.689 | 0.000 | 11.17 |" in lines and any("run P" in line for line in lines)
    split.write_text("block,mw\nsampler bank,68.689\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.power_table("run P", split)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.power_table("run P", tmp_path / "none.csv")


def test_headline_keeps_its_order_and_names_real_rows():
    values = {("power", "typ"): ([0.6], "run"), ("lane", "typ"): ([0.0], "run")}
    lines = datasheet.table("signoff/snorx.toml", values, {}, ["power", "lane"])
    assert lines[2].startswith("| power ") and lines[3].startswith("| lane ") and len(lines) == 4
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table("signoff/snorx.toml", values, {}, ["power", "no_such_row"])


def test_release_table_reads_each_verdict(tmp_path):
    (tmp_path / "snorx.log").write_text("checks\nSIGNOFF FAIL\n")
    (tmp_path / "sampler_bank.log").write_text("checks\nSIGNOFF PASS\n")
    lines = datasheet.release_table("run R", tmp_path)
    assert "| snorx | SIGNOFF FAIL |" in lines and "| sampler_bank | SIGNOFF PASS |" in lines
    assert any("run R" in line for line in lines)
    (tmp_path / "snorx.log").write_text("Traceback\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.release_table("run R", tmp_path)
    (tmp_path / "snorx.log").unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.release_table("run R", tmp_path)


def test_power_table_kept_without_a_new_split():
    text = "#### Configuration a\n\n| x |\n\n#### Power by block at typ\n\nfrom run P.\n\n| bias | 1 |\n\n#### Open items\n"
    assert datasheet.kept_power_table(text) == ["#### Power by block at typ", "", "from run P.", "", "| bias | 1 |"]
    assert datasheet.kept_power_table("#### Configuration a\n") == []


def test_release_table_of_an_earlier_datasheet_is_kept(tmp_path):
    text = "#### Release verdicts\n\nfrom run R.\n\n| snorx | SIGNOFF OPEN |\n\n#### Power by block at typ\n"
    assert datasheet.kept_table(text, datasheet.RELEASE_HEADING) == [
        "#### Release verdicts", "", "from run R.", "", "| snorx | SIGNOFF OPEN |"]
