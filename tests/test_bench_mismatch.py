# ----------------------------------------------------------------------
# test_bench_mismatch.py  run folders, bench table, worst mismatch sample
# ----------------------------------------------------------------------

import pytest

from arcsize.bench import mismatch, runs

FIGURES = "settle_ns = {value}\nsettle_rise_ns = 60.1\nstart_common_mv = 0.2\n"
START   = "bench failed: settled start: output common mode -33.1 mV from VCM, more than 1 mV\n"


def sample(bench, seed, log=None, value=None, header=True, corner="ss_hot_low"):
    """One run folder as signoff sim writes it for a mismatch sample."""
    folder = bench / f"{corner}_sample_{seed}"
    folder.mkdir(parents=True)
    if header:
        (folder / "header.spice").write_text(f"* {corner} sample {seed}\n.option seed={seed} \n.temp 85\n")
    if log is None and value is not None:
        log = FIGURES.format(value=value)
    if log is not None:
        (folder / "command.log").write_text(log)
    return folder


def summary(bench, count):
    return mismatch.summarise(mismatch.read_samples(bench, count), "settle_ns")


# ==== worst sample =====================================================

@pytest.mark.parametrize("values, seed", [((70.5, 72.25), 2), ((72.25, 70.5), 1)])
def test_worst_is_the_largest_in_either_order(tmp_path, values, seed):
    for number, value in enumerate(values, 1):
        sample(tmp_path, number, value=value)
    result = summary(tmp_path, 2)
    assert result.ok
    assert (result.worst.seed, result.worst.number) == (seed, seed)
    assert result.worst.run.figures["settle_ns"] == 72.25


def test_sample_number_follows_the_seed_order(tmp_path):
    # seed 10 sorts after seed 9, not before it as text
    for seed, value in ((10, 71.0), (9, 70.0), (2, 69.0)):
        sample(tmp_path, seed, value=value)
    result = summary(tmp_path, 3)
    assert [item.seed for item in result.samples] == [2, 9, 10]
    assert (result.worst.number, result.worst.seed) == (3, 10)


def test_nominal_run_beside_the_samples_is_not_a_sample(tmp_path):
    (tmp_path / "ss_hot_low").mkdir()
    (tmp_path / "ss_hot_low" / "command.log").write_text(FIGURES.format(value=99.0))
    sample(tmp_path, 1, value=70.0)
    sample(tmp_path, 2, value=71.0)
    assert summary(tmp_path, 2).worst.run.figures["settle_ns"] == 71.0


# ==== failed samples ===================================================

def test_failed_sample_is_counted_and_named(tmp_path, capsys):
    sample(tmp_path, 1, value=70.0)
    sample(tmp_path, 2, log=START)
    sample(tmp_path, 3, value=69.0)
    result = summary(tmp_path, 3)
    assert [item.seed for item in result.failed] == [2]
    assert not result.ok
    assert mismatch.main([str(tmp_path), "--samples", "3"]) == 1
    printed = capsys.readouterr().out
    assert printed.startswith("settle_ns over 3 mismatch samples at ss_hot_low\n")
    assert "failed  1 of 3 samples" in printed
    assert "sample 2 (seed 2, ss_hot_low_sample_2): settled start: output common mode -33.1 mV" in printed
    assert "worst   sample 1 (seed 1" in printed


def test_failure_running_over_lines_is_one_failed_sample(tmp_path):
    log = ("bench failed: settle.sp at corner ss_hot_low: Error: no such device\n"
           "Error: RHS invalid\nNote: vphi2: dc value used for op\n")
    sample(tmp_path, 1, value=70.0)
    sample(tmp_path, 2, log=log)
    result = summary(tmp_path, 2)
    assert result.failed[0].run.fault == ("settle.sp at corner ss_hot_low: Error: no such device "
                                          "(2 more lines in command.log)")
    assert not result.unread


def test_every_sample_failed_has_no_worst(tmp_path, capsys):
    sample(tmp_path, 1, log=START)
    sample(tmp_path, 2, log=START)
    assert mismatch.main([str(tmp_path), "--samples", "2"]) == 1
    printed = capsys.readouterr().out
    assert "worst   none, no sample ran" in printed
    assert "failed  2 of 2 samples" in printed


# ==== missing or garbled input =========================================

def test_missing_log_fails(tmp_path, capsys):
    sample(tmp_path, 1, value=70.0)
    sample(tmp_path, 2)
    result = summary(tmp_path, 2)
    assert [item.seed for item in result.unread] == [2]
    assert "no command.log" in result.unread[0].run.error
    assert mismatch.main([str(tmp_path), "--samples", "2"]) == 1
    assert "unread  1 of 2 samples" in capsys.readouterr().out


def test_missing_header_fails(tmp_path):
    sample(tmp_path, 1, value=70.0)
    sample(tmp_path, 2, value=70.0, header=False)
    with pytest.raises(runs.RunError, match="header.spice: not written"):
        summary(tmp_path, 2)


@pytest.mark.parametrize("found", [1, 3])
def test_other_count_of_samples_fails(tmp_path, found):
    for seed in range(1, found + 1):
        sample(tmp_path, seed, value=70.0)
    with pytest.raises(runs.RunError, match=f"{found} sample folders, expected 2"):
        summary(tmp_path, 2)


def test_missing_bench_folder_fails(tmp_path, capsys):
    assert mismatch.main([str(tmp_path / "settle"), "--samples", "2"]) == 1
    assert "no runs of this bench" in capsys.readouterr().err


@pytest.mark.parametrize("log", ["settle_ns = 7o.5\n", "settle_ns = nan\n", "settle_ns 70.5\n",
                                 "Traceback (most recent call last):\n",
                                 FIGURES.format(value=70.5) + "settle_ns = 70.5\n"])
def test_garbled_line_fails(tmp_path, log):
    sample(tmp_path, 1, value=70.0)
    sample(tmp_path, 2, log=log)
    result = summary(tmp_path, 2)
    assert [item.seed for item in result.unread] == [2]
    assert not result.ok


def test_sample_that_ran_without_the_figure_fails(tmp_path):
    sample(tmp_path, 1, value=70.0)
    sample(tmp_path, 2, log="settle_rise_ns = 60.1\n")
    result = summary(tmp_path, 2)
    assert result.unread[0].run.error == "settle_ns not printed"
    assert result.worst.seed == 1


def test_header_seed_against_folder_fails(tmp_path):
    folder = sample(tmp_path, 1, value=70.0)
    sample(tmp_path, 2, value=70.0)
    (folder / "header.spice").write_text(".option seed=7\n")
    with pytest.raises(runs.RunError, match="header seed 7"):
        summary(tmp_path, 2)


def test_empty_log_fails(tmp_path):
    run = runs.read_run(sample(tmp_path, 1, log="\n"))
    assert not run.ran
    assert "no figure and no failure" in run.error


# ==== bench table ======================================================

def test_table_shows_figures_and_the_failure(tmp_path, capsys):
    bench = tmp_path / "spec" / "settle"
    for corner, log in (("tt", FIGURES.format(value=59.3)), ("ss_hot_low", START)):
        (bench / corner).mkdir(parents=True)
        (bench / corner / "command.log").write_text(log)
    assert runs.main([str(tmp_path / "spec"), "settle"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["corner", "settle_ns", "settle_rise_ns", "start_common_mv", "outcome"]
    assert lines[2].startswith("ss_hot_low") and "failed: settled start" in lines[2]
    assert lines[3].split() == ["tt", "59.3", "60.1", "0.2", "ran"]


def test_table_of_runs_that_all_ran_passes(tmp_path):
    (tmp_path / "spec" / "supply" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "supply" / "tt" / "command.log").write_text("idd_ma = 0.52\n")
    assert runs.main([str(tmp_path / "spec"), "supply"]) == 0


def test_table_of_a_bench_not_run_fails(tmp_path, capsys):
    (tmp_path / "spec" / "supply" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "supply" / "tt" / "command.log").write_text("idd_ma = 0.52\n")
    assert runs.main([str(tmp_path / "spec"), "supply", "loop"]) == 1
    assert "loop: no runs of this bench" in capsys.readouterr().err
