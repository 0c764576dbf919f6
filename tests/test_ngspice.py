import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from serac_miller import ngspice

CASES = Path(__file__).parent / "cases"
DIVIDER = (CASES / "ngspice_divider.sp").read_text()
BROKEN = "broken deck\nr1 a\n.end\n"


def divider(top):
    return DIVIDER.replace(".param top=1", f".param top={top}")


def batch():
    return [ngspice.Job(divider(top), f"c{top}", seed=top, name=f"divider{top}.sp") for top in (1, 2, 3, 4, 5)]


# batch runs

def test_one_and_two_workers_agree_in_order(tmp_path):
    single = ngspice.run_all(batch(), tmp_path / "one", workers=1)
    double = ngspice.run_all(batch(), tmp_path / "two", workers=2)
    assert [result.figures for result in single] == [result.figures for result in double]
    assert [result.figures["middle"] for result in single] == [[0.5], [1.0], [1.5], [2.0], [2.5]]
    assert [result.corner for result in double] == ["c1", "c2", "c3", "c4", "c5"]


def test_every_run_has_its_folder_seed_and_one_thread(tmp_path):
    results = ngspice.run_all(batch()[:2], tmp_path, workers=2)
    assert len({result.folder for result in results}) == 2
    for result, seed in zip(results, (1, 2)):
        init = (result.folder / ".spiceinit").read_text().splitlines()
        assert "set num_threads=1" in init
        assert f"set rndseed={seed}" in init
        assert "set ngbehavior=hsa" in init


def test_jobs_may_be_plain_tuples_and_deck_paths(tmp_path):
    results = ngspice.run_all([(CASES / "ngspice_divider.sp", "tt", 3)], tmp_path, workers=1)
    assert results[0].figures == {"middle": [0.5]}
    assert results[0].deck == "ngspice_divider.sp"


@pytest.mark.parametrize("workers", [1, 2])
def test_a_failure_in_the_middle_names_its_deck_and_corner(tmp_path, workers):
    jobs = batch()
    jobs[2] = ngspice.Job(BROKEN, "ss_m40_1v08", name="broken.sp")
    with pytest.raises(ngspice.NgspiceError, match="broken.sp at ss_m40_1v08"):
        ngspice.run_all(jobs, tmp_path, workers=workers)
    if workers == 1:
        assert not list(tmp_path.glob("004_*/run.out"))


def test_the_earliest_of_two_failures_is_raised(tmp_path):
    jobs = batch()
    jobs[1] = ngspice.Job(BROKEN, "first", name="broken1.sp")
    jobs[3] = ngspice.Job(BROKEN, "second", name="broken3.sp")
    with pytest.raises(ngspice.NgspiceError, match="broken1.sp at first"):
        ngspice.run_all(jobs, tmp_path, workers=2)


@pytest.mark.parametrize(
    "line, message",
    [
        ('echo "middle = 0.5V"', "cannot read"),
        ('echo "middle = "', "cannot read"),
        ('echo "Error: no such vector"', "reported"),
        ("echo nothing here", "printed no result"),
    ],
)
def test_unreadable_or_missing_output_fails(tmp_path, line, message):
    deck = DIVIDER.replace('echo "middle = $&middle"', line)
    with pytest.raises(ngspice.NgspiceError, match=f"odd.sp at tt.*{message}"):
        ngspice.run_all([ngspice.Job(deck, "tt", name="odd.sp")], tmp_path, workers=1)


def test_a_failed_measure_that_may_fail_reads_as_no_value(tmp_path):
    deck = DIVIDER.replace('echo "middle = $&middle"', 'echo "middle = $&middle"\necho "middle = failed"')
    job = ngspice.Job(deck, "tt", name="failed.sp", may_fail=("middle",))
    figures = ngspice.run_all([job], tmp_path, workers=1)[0].figures
    assert len(figures["middle"]) == 2
    assert math.isfinite(figures["middle"][0]) and math.isnan(figures["middle"][1])


def test_a_failed_measure_that_may_not_fail_is_refused(tmp_path):
    deck = DIVIDER.replace('echo "middle = $&middle"', 'echo "middle = $&middle"\necho "middle = failed"')
    with pytest.raises(ngspice.NgspiceError, match="cannot read 'middle = failed'"):
        ngspice.run_all([ngspice.Job(deck, "tt", name="failed.sp", may_fail=("other",))], tmp_path, workers=1)


@pytest.mark.parametrize("value", ["failed!", "Failed", "fail"])
def test_only_the_word_failed_reads_as_no_value(tmp_path, value):
    deck = DIVIDER.replace('echo "middle = $&middle"', f'echo "middle = {value}"')
    with pytest.raises(ngspice.NgspiceError, match="cannot read"):
        ngspice.run_all([ngspice.Job(deck, "tt", name="odd.sp", may_fail=("middle",))], tmp_path, workers=1)


def test_an_expected_figure_must_be_printed(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="no gain_db"):
        ngspice.run_all([ngspice.Job(divider(1), "tt", expect=("gain_db",), name="d.sp")], tmp_path, workers=1)


def test_a_batch_over_the_count_is_refused_before_anything_runs(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="5 runs asked for, more than the limit of 4"):
        ngspice.run_all(batch(), tmp_path / "runs", workers=1, max_runs=4)
    assert not (tmp_path / "runs").exists()


def test_a_batch_at_the_count_runs(tmp_path):
    assert len(ngspice.run_all(batch(), tmp_path, workers=2, max_runs=5)) == 5


def test_a_missing_extra_file_fails_before_anything_runs(tmp_path):
    jobs = batch()
    jobs[4] = ngspice.Job(divider(5), "tt", files=(tmp_path / "absent.spice",), name="last.sp")
    with pytest.raises(ngspice.NgspiceError, match="last.sp at tt: extra file .*absent.spice is missing"):
        ngspice.run_all(jobs, tmp_path / "runs", workers=1)
    assert not list((tmp_path / "runs").glob("*/run.out"))


def test_extra_files_reach_the_run_folder(tmp_path):
    deck = DIVIDER.replace(".param top=1", ".include top.spice")
    results = ngspice.run_all([ngspice.Job(deck, "tt", files=(("top.spice", ".param top=3\n"),), name="d.sp")], tmp_path, workers=1)
    assert results[0].figures["middle"] == [1.5]


@pytest.mark.parametrize("text", ["0", "-1", "two", "1.5", ""])
def test_a_bad_worker_count_is_refused(tmp_path, monkeypatch, text):
    monkeypatch.setenv("SERAC_WORKERS", text)
    with pytest.raises(ngspice.NgspiceError, match="SERAC_WORKERS|workers"):
        ngspice.run_all(batch(), tmp_path)


def test_worker_count_follows_the_environment(monkeypatch):
    monkeypatch.setenv("SERAC_WORKERS", "3")
    assert ngspice.workers_wanted(None) == 3
    monkeypatch.delenv("SERAC_WORKERS")
    assert ngspice.workers_wanted(None) == len(os.sched_getaffinity(0))
    assert ngspice.workers_wanted(2) == 2


# model header

def test_header_lists_the_kit_files_of_the_process():
    text = ngspice.header("ss", -40)
    includes = re.findall(r"^\.include (\S+)$", text, re.M)
    assert len(includes) == 13
    assert includes[0].endswith("continuous/parameters_fet_ss.spice")
    assert includes[9].endswith("corners/ss.spice")
    assert includes[10].endswith("corners/ss/specialized_cells.spice")
    assert all(Path(path).is_file() for path in includes)
    assert text.splitlines()[0] == ".param MC_MM_SWITCH=0"
    assert text.splitlines()[-1] == ".temp -40"


def test_header_of_an_unknown_process_fails():
    with pytest.raises(ngspice.NgspiceError, match="nokit.*parameters_fet_nokit.spice"):
        ngspice.header("nokit", 27)


def test_header_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="missing"):
        ngspice.header("tt", 27)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ngspice.NgspiceError, match="PDK_ROOT is not set"):
        ngspice.header("tt", 27)


# raw files

def raw_file(path, names, rows, flags="real"):
    lines = ["Title: t", "Plotname: DC", f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes())


def test_raw_file_is_read_by_name(tmp_path):
    raw_file(tmp_path / "a.raw", ["v(v-sweep)", "i(va)"], [[0.0, 1e-6], [0.1, 2e-6]])
    vectors = ngspice.read_raw(tmp_path / "a.raw")
    assert vectors["i(va)"].tolist() == [1e-6, 2e-6]


def test_truncated_or_complex_raw_files_fail(tmp_path):
    raw_file(tmp_path / "a.raw", ["v(x)", "i(va)"], [[0.0, 1e-6], [0.1, 2e-6]])
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-8])
    with pytest.raises(ngspice.NgspiceError, match="bytes of data"):
        ngspice.read_raw(tmp_path / "short.raw")
    raw_file(tmp_path / "c.raw", ["v(x)"], [[0.0]], flags="complex")
    with pytest.raises(ngspice.NgspiceError, match="complex"):
        ngspice.read_raw(tmp_path / "c.raw")
    (tmp_path / "text.raw").write_text("Title: t\nValues:\n")
    with pytest.raises(ngspice.NgspiceError, match="not a binary raw file"):
        ngspice.read_raw(tmp_path / "text.raw")
    with pytest.raises(ngspice.NgspiceError, match="cannot be read"):
        ngspice.read_raw(tmp_path / "absent.raw")
