import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import cpu_by_bench  # noqa: E402

TICKS = cpu_by_bench.TICKS


def stat(name, user_ticks, system_ticks):
    fields = ["S", "1", "1", "1", "0", "-1", "0", "0", "0", "0", "0", str(user_ticks), str(system_ticks)] + ["0"] * 39
    return f"4242 ({name}) " + " ".join(fields)


def test_user_and_system_time_are_added():
    assert cpu_by_bench.cpu_seconds(stat("ngspice", 3 * TICKS, TICKS)) == pytest.approx(4)


def test_a_name_with_spaces_and_brackets_is_skipped():
    assert cpu_by_bench.cpu_seconds(stat("a (b) c", TICKS, 2 * TICKS)) == pytest.approx(3)


def test_run_folders():
    assert cpu_by_bench.where("/x/build/signoff/noowattcapsar/spec/convert/tt/part1") == ("noowattcapsar", "convert", "tt")
    assert cpu_by_bench.where("/x/build/signoff/noowattcapsar_mismatch/spec/detector/tt_sample_3/flag_below") == (
        "noowattcapsar_mismatch", "detector", "tt_sample_3")
    assert cpu_by_bench.where("/x/build/flow/objects") == ("noowattcapsar", "flow", "-")
    assert cpu_by_bench.where("/x/build/core") is None


def test_table_sums_by_bench_and_run(tmp_path):
    samples = tmp_path / "samples.csv"
    samples.write_text("pid,start,folder,cpu_s\n"
                       "1,10,/r/build/signoff/main/spec/convert/tt/part0,120\n"
                       "2,11,/r/build/signoff/main/spec/convert/tt/part1,60\n"
                       "3,12,/r/build/signoff/main/spec/convert/ff_hot/part0,30\n"
                       "4,13,/r/build/flow,6\n")
    by_bench, by_run, total = cpu_by_bench.table(samples)
    assert by_bench[("main", "convert")] == pytest.approx(3.5)
    assert by_run[("main", "convert", "tt")] == pytest.approx(3)
    assert by_run[("main", "convert", "ff_hot")] == pytest.approx(0.5)
    assert total == pytest.approx(3.6)


def test_empty_or_garbled_samples_fail(tmp_path):
    samples = tmp_path / "samples.csv"
    samples.write_text("pid,start,folder,cpu_s\n")
    with pytest.raises(ValueError):
        cpu_by_bench.table(samples)
    samples.write_text("pid,start,folder,cpu_s\n1,2,/r/build/signoff/m/spec/b/tt,lots\n")
    with pytest.raises(ValueError):
        cpu_by_bench.table(samples)
