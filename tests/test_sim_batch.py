# ----------------------------------------------------------------------
# test_sim_batch.py  batch ngspice runner on tiny kit decks
# ----------------------------------------------------------------------

import re
import shutil
import threading

import pytest

from arcsize.sim import batch, ngspice

# ==== decks ============================================================

DIVIDER = """\
* resistor divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
echo "half_v = $&v(b)"
{extra}
.endc
.end
"""

DEVICE = """\
* one hv nmos at {corner}
.lib cornerMOShv.lib mos_{corner}
vg g 0 1.5
vd d 0 1.5
xn d g 0 0 sg13_hv_nmos w=1u l=1u ng=1
.control
op
let id_op = -i(vd)
echo "id_op_a = $&id_op"
dc vg 0.5 1.5 0.5
let id_dc = -i(vd)[2]
echo "id_dc_a = $&id_dc"
.endc
.end
"""

# no solution: the source current grows faster than the resistor's
NO_CONVERGENCE = """\
* no operating point
r1 a 0 1k
b1 0 a i = 1e-3*exp(100*v(a))
.control
op
echo "a_v = $&v(a)"
.endc
.end
"""

FAILED_MEASURE = """\
* divider step that never reaches 2 V
v1 a 0 pulse(0 1 1n 1n 1n 5n 20n)
r1 a b 1k
r2 b 0 1k
.control
tran 0.1n 20n
meas tran cross when v(b)=2 rise=1
echo "cross_s = $&cross"
.endc
.end
"""

MISSING_MODEL = """\
* instance of a cell no kit holds
.lib cornerMOShv.lib mos_{corner}
vd d 0 1
xn d d 0 0 nokit_nmos w=1u l=1u
.control
op
echo "id_a = $&i(vd)"
.endc
.end
"""

# one resistor drawn from the netlist random source
RANDOM = """\
* random resistor
.param rvalue={agauss(1k, 100, 1)}
v1 a 0 1
r1 a 0 {rvalue}
.control
op
echo "current_a = $&i(v1)"
.endc
.end
"""


def divider(extra=""):
    return DIVIDER.format(extra=extra)


@pytest.fixture(autouse=True)
def simulator():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not on PATH: the runner tests cannot run")


@pytest.fixture
def launches(monkeypatch):
    """Working folders of the ngspice processes started, and the most at once."""
    record = {"folders": [], "running": 0, "most": 0}
    lock = threading.Lock()
    launch = ngspice.subprocess.run

    def counted(command, *arguments, **options):
        if not (command and command[0] == "ngspice"):
            return launch(command, *arguments, **options)
        with lock:
            record["folders"].append(options.get("cwd"))
            record["running"] += 1
            record["most"] = max(record["most"], record["running"])
        try:
            return launch(command, *arguments, **options)
        finally:
            with lock:
                record["running"] -= 1
    monkeypatch.setattr(ngspice.subprocess, "run", counted)
    return record


# ==== failing jobs =====================================================

@pytest.mark.parametrize("deck, sign", [
    (NO_CONVERGENCE, "operating point could not be simulated"),
    (FAILED_MEASURE, "out of interval"),
    (MISSING_MODEL,  "unknown subckt"),
])
def test_failing_deck_fails_its_job_and_names_the_corner(tmp_path, deck, sign):
    job = batch.Job("broken", deck.format(corner="ss"), "ss", sample=3, expect=("a_v",))
    result, = batch.run_jobs([job], root=tmp_path)
    assert not result.ok and result.figures is None
    assert (result.corner, result.sample) == ("ss", 3)
    assert f"{tmp_path / 'ss_s3' / 'broken.sp'} at corner ss" in result.error
    assert sign in result.error
    with pytest.raises(batch.BatchError, match=r"(?s)1 of 1 jobs failed\njob broken ss s3 failed: .*at corner ss"):
        batch.check([result])


def test_check_names_every_failed_job(tmp_path):
    jobs = [batch.Job("divider", divider(), "tt", expect=("half_v",)),
            batch.Job("divider", NO_CONVERGENCE, "ss"),
            batch.Job("divider", MISSING_MODEL.format(corner="ff"), "ff")]
    results = batch.run_jobs(jobs, root=tmp_path)
    assert [result.ok for result in results] == [True, False, False]
    assert results[0].figures["half_v"] == pytest.approx(0.5)
    with pytest.raises(batch.BatchError) as failure:
        batch.check(results)
    text = str(failure.value)
    assert text.startswith("2 of 3 jobs failed")
    assert "job divider ss failed" in text and "job divider ff failed" in text
    assert "job divider tt" not in text


@pytest.mark.parametrize("line, expect, message", [
    ('echo "gain = 1.2.3"',  ("half_v",),          "garbled figure line 'gain = 1.2.3'"),
    ('echo "gain = 4.1e-3x"', ("half_v",),         "garbled figure line"),
    ('echo "gain = "',       ("half_v",),          "garbled figure line 'gain ='"),
    ("",                     ("half_v", "gain"),   "missing gain"),
])
def test_garbled_or_missing_figure_fails(tmp_path, line, expect, message):
    result, = batch.run_jobs([batch.Job("divider", divider(line), "tt", expect=expect)], root=tmp_path)
    assert not result.ok and result.figures is None
    assert message in result.error and "at corner tt" in result.error
    assert "half_v = 0.5" in result.error


def test_post_failure_fails_the_job_with_the_log(tmp_path):
    def broken(figures, folder):
        raise KeyError("gain")
    result, = batch.run_jobs([batch.Job("divider", divider(), "tt", post=broken)], root=tmp_path)
    assert not result.ok and result.figures is None
    assert "divider.sp at corner tt: post failed: KeyError: 'gain'" in result.error
    assert "half_v = 0.5" in result.error


def test_post_forms_the_figures(tmp_path):
    def doubled(figures, folder):
        assert (folder / "divider.log").is_file()
        return {"full_v": 2 * figures["half_v"]}
    result, = batch.run_jobs([batch.Job("divider", divider(), "tt", post=doubled)], root=tmp_path)
    assert result.ok and result.figures == {"full_v": pytest.approx(1.0)}


# ==== processes and folders ============================================

def test_sweep_of_three_corners_starts_one_ngspice_a_corner(tmp_path, launches):
    # Count at the launch: wrap the subprocess.run that ngspice.run calls.
    # A split deck or a second run shows as a second launch whatever the
    # deck does, while a counter the deck appends to counts control passes
    # and relies on the deck that is under test.
    corners = ("tt", "ss", "ff")
    jobs = [batch.Job("device", DEVICE.format(corner=corner), corner, expect=("id_op_a", "id_dc_a"))
            for corner in corners]
    results = batch.check(batch.run_jobs(jobs, root=tmp_path, workers=3))
    assert len(launches["folders"]) == len(corners)
    assert sorted(launches["folders"]) == sorted(tmp_path / corner for corner in corners)
    current = {result.corner: result.figures["id_op_a"] for result in results}
    assert current["ss"] < current["tt"] < current["ff"]
    for result in results:
        assert result.figures["id_dc_a"] == pytest.approx(result.figures["id_op_a"], rel=1e-6)


def test_jobs_sharing_a_folder_are_refused(tmp_path, launches):
    jobs = [batch.Job("first", divider(), "tt", sample=2), batch.Job("second", divider(), "tt", sample=2)]
    with pytest.raises(batch.BatchError, match=r"job second tt s2: shares folder .*tt_s2 with job first tt s2"):
        batch.run_jobs(jobs, root=tmp_path)
    assert launches["folders"] == [] and list(tmp_path.iterdir()) == []


def test_two_workers_give_each_job_its_own_folder_and_spiceinit(tmp_path, launches):
    kit = ngspice.kit_spiceinit().read_bytes()
    jobs = [batch.Job("divider", divider(), corner, sample=sample, expect=("half_v",))
            for corner, sample in (("tt", 0), ("tt", 1), ("tt", 2), ("ss", 0), ("ss", 1))]
    results = batch.check(batch.run_jobs(jobs, root=tmp_path, workers=2))
    folders = [result.folder for result in results]
    assert [folder.name for folder in folders] == ["tt", "tt_s1", "tt_s2", "ss", "ss_s1"]
    assert sorted(launches["folders"]) == sorted(folders)
    assert launches["most"] <= 2
    for folder in folders:
        spiceinit = folder / ".spiceinit"
        assert not spiceinit.is_symlink() and spiceinit.read_bytes() == kit
        assert (folder / "divider.sp").is_file() and (folder / "divider.log").is_file()


def test_default_root_is_the_batch_folder(monkeypatch, tmp_path):
    monkeypatch.setattr(batch, "RUNS", tmp_path)
    result, = batch.run_jobs([batch.Job("divider", divider(), "tt", sample=4)], batch="check")
    assert result.ok and result.folder == tmp_path / "check" / "tt_s4"


def test_stale_output_is_cleared(tmp_path):
    stale = tmp_path / "tt" / "sweep0.txt"
    stale.parent.mkdir()
    stale.write_text("old\n")
    result, = batch.run_jobs([batch.Job("divider", divider(), "tt")], root=tmp_path)
    assert result.ok and not stale.exists()


# ==== thread and seed ==================================================

def test_thread_and_seed_are_inserted_in_the_written_deck(tmp_path):
    result, = batch.run_jobs([batch.Job("divider", divider(), "tt", seed=7)], root=tmp_path)
    lines = result.deck.read_text().splitlines()
    control = lines.index(".control")
    assert lines[control - 1] == ".option seed=7"
    assert lines[control + 1:control + 3] == ["set num_threads=1", "set rndseed=7"]
    assert result.ok


def test_deck_holding_thread_and_seed_is_written_unchanged(tmp_path):
    deck = divider().replace(".control\n", ".option seed=7\n.control\nset num_threads=1\nset rndseed=7\n")
    result, = batch.run_jobs([batch.Job("divider", deck, "tt", seed=7)], root=tmp_path)
    assert result.ok and result.deck.read_text() == deck


def test_seed_fixes_netlist_random_values(tmp_path):
    jobs = [batch.Job("random", RANDOM, "tt", sample=sample, seed=seed, expect=("current_a",))
            for sample, seed in ((1, 5), (2, 5), (3, 6))]
    first, again, other = (result.figures["current_a"] for result in batch.check(batch.run_jobs(jobs, root=tmp_path)))
    assert first == again and first != other


@pytest.mark.parametrize("changes, message", [
    ({"seed": batch.SEED_LEAST - 1},           "seed 0 is not a whole number 1 to 2147483647"),
    ({"seed": batch.SEED_MOST + 1},            "seed 2147483648 is not"),
    ({"sample": -1},                           "sample -1 is not a whole number 0 or above"),
    ({"deck": divider("set num_threads=2")},   "num_threads 2, expected 1"),
    ({"deck": divider("set rndseed=2")},       "deck seed 2, job seed 1"),
    ({"deck": divider().replace("op\n", "op\n.endc\n.option seed=random\n.control\n")},
                                               "deck seed random, job seed 1"),
    ({"deck": divider().replace(".control", "* control")}, "no .control block"),
    ({"corner": "../tt"},                      "corner '../tt' is not a plain file name"),
    ({"expect": "half_v"},                     "is not a sequence of figure names"),
])
def test_job_past_a_limit_is_refused(tmp_path, launches, changes, message):
    job = batch.Job(**{"name": "divider", "deck": divider(), "corner": "tt", **changes})
    with pytest.raises(batch.BatchError, match=re.escape(message)):
        batch.run_jobs([job], root=tmp_path)
    assert launches["folders"] == []


def test_seed_on_either_limit_runs(tmp_path):
    jobs = [batch.Job("random", RANDOM, "tt", sample=sample, seed=seed, expect=("current_a",))
            for sample, seed in ((1, batch.SEED_LEAST), (2, batch.SEED_MOST))]
    assert all(result.ok for result in batch.run_jobs(jobs, root=tmp_path))


@pytest.mark.parametrize("workers", [0, -1, 1.0, True, None])
def test_workers_past_the_limit_are_refused(tmp_path, launches, workers):
    with pytest.raises(batch.BatchError, match="workers must be a whole number 1 or above"):
        batch.run_jobs([batch.Job("divider", divider(), "tt")], root=tmp_path, workers=workers)
    assert launches["folders"] == []


def test_missing_root_and_batch_is_refused():
    with pytest.raises(batch.BatchError, match="no root is given"):
        batch.run_jobs([batch.Job("divider", divider(), "tt")])


# ==== progress =========================================================

def test_progress_line_a_job_past_one_job(tmp_path, capsys):
    batch.run_jobs([batch.Job("divider", divider(), "tt")], root=tmp_path / "one")
    assert capsys.readouterr().err == ""
    jobs = [batch.Job("divider", divider(), "tt", sample=4), batch.Job("divider", NO_CONVERGENCE, "ss")]
    batch.run_jobs(jobs, root=tmp_path / "two")
    lines = sorted(capsys.readouterr().err.splitlines(), key=lambda line: line.split()[1])
    assert len(lines) == 2
    assert re.fullmatch(r"\[[12]/2\] ss failed \d+\.\d s", lines[0])
    assert re.fullmatch(r"\[[12]/2\] tt s4 done \d+\.\d s", lines[1])
