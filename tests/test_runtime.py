import os

from measure.runtime import collect, main, run_seconds, table, total


def make_run(folder, start, stop, middle=None):
    """A run folder whose first file was written at start and last at stop, in seconds."""
    folder.mkdir(parents=True)
    stamps = [("run.sp", start), ("run.log", stop)]
    if middle is not None:
        (folder / "inner").mkdir()
        stamps.append(("inner/run.log", middle))
    for name, stamp in stamps:
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (1e9 + stamp, 1e9 + stamp))


def test_run_time_spans_first_to_last_file(tmp_path):
    make_run(tmp_path / "a", 10, 130, middle=400)
    assert run_seconds(tmp_path / "a") == 390


def test_sums_benches_and_faults_in_both_orders(tmp_path):
    make_run(tmp_path / "iglisma/spec/int1/tt", 0, 100)
    make_run(tmp_path / "iglisma/spec/int1/ss_hot", 0, 300)
    make_run(tmp_path / "iglisma/spec/offset/tt_sample_2", 0, 20)
    make_run(tmp_path / "iglisma/spec/offset/tt_sample_10", 5, 15)
    make_run(tmp_path / "iglisma/faults/bias/run/spec/int1/tt", 0, 50)
    rows, faults = collect(tmp_path / "iglisma")
    assert total(rows) == 430
    assert total(faults["bias"]) == 50
    text = table("iglisma", rows, faults)
    assert "| int1 | 2 | tt 100, ss_hot 300 | 400 |" in text
    assert "| offset | 2 | tt_sample_2 20, tt_sample_10 10 | 30 |" in text
    assert text.index("| int1 |") < text.index("| offset |")
    assert "| bias | 1 | int1 tt 50 | 50 |" in text


def test_missing_or_empty_folder_fails(tmp_path):
    assert main([str(tmp_path / "none")]) == 1
    (tmp_path / "iglisma/spec/int1/tt").mkdir(parents=True)
    assert main([str(tmp_path / "iglisma")]) == 1
