from pathlib import Path

import pytest

from namset.kit import Kit
from namset.spice import Job, RunFolder, SpiceError, batch, printed, read_raw

CASES = Path(__file__).resolve().parent / "cases" / "spice"


def job(name, raws=()):
    return Job(name, (CASES / f"{name}.sp").read_text(), raws)


def test_good_deck_gives_its_raw_and_printed_values(tmp_path):
    result = RunFolder(tmp_path, Kit()).run(job("good", ("good.raw",)))
    assert list(result.plots["good.raw"]["v(b)"]) == pytest.approx([0.0, 0.25, 0.5])
    assert result.printed["v(b)[2]"] == pytest.approx(0.5)


def test_run_folder_holds_one_thread_setting(tmp_path):
    RunFolder(tmp_path, Kit())
    assert (tmp_path / ".spiceinit").read_text().splitlines()[-1] == "set num_threads=1"


def test_ngspice_error_names_the_deck(tmp_path):
    with pytest.raises(SpiceError, match=r"ngspice failed on .*error\.sp"):
        RunFolder(tmp_path, Kit()).run(job("error", ("error.raw",)))


def test_write_of_no_vector_is_an_error(tmp_path):
    with pytest.raises(SpiceError, match=r"no_raw\.sp: Error during 'write'"):
        RunFolder(tmp_path, Kit()).run(job("no_raw", ("no_raw.raw",)))


def test_missing_raw_file_is_an_error(tmp_path):
    with pytest.raises(SpiceError, match=r"ngspice wrote no other\.raw for .*good\.sp"):
        RunFolder(tmp_path, Kit()).run(job("good", ("other.raw",)))


def test_stale_raw_file_is_not_taken(tmp_path):
    folder = RunFolder(tmp_path, Kit())
    folder.run(job("good", ("good.raw",)))
    with pytest.raises(SpiceError):
        folder.run(Job("good", (CASES / "no_raw.sp").read_text(), ("good.raw",)))
    assert not (tmp_path / "good.raw").exists()


@pytest.mark.parametrize("name", ["no_points.raw", "garbled.raw", "absent.raw"])
def test_raw_without_data_is_an_error(name):
    with pytest.raises(SpiceError, match=name.replace(".", r"\.")):
        read_raw(CASES / name, "deck.sp")


def test_printed_value_that_is_not_a_number_fails():
    assert printed("x = 1.5e-3\n") == {"x": 1.5e-3}
    with pytest.raises(SpiceError, match="not a number"):
        printed("x = nan-ish\n")


def test_batch_gives_every_job_and_uses_one_folder_a_worker(tmp_path):
    jobs = [Job(f"good{index}", (CASES / "good.sp").read_text(), ("good.raw",), index) for index in range(5)]
    seen = []
    results = list(batch(jobs, Kit(), tmp_path, workers=2, progress=lambda count, total, item: seen.append(count)))
    assert sorted(item.tag for item, _ in results) == list(range(5))
    assert seen == [1, 2, 3, 4, 5]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["worker0", "worker1"]


def test_batch_stops_at_the_first_failure(tmp_path):
    jobs = [job("good", ("good.raw",)), job("error", ("error.raw",))]
    with pytest.raises(SpiceError, match=r"error\.sp"):
        list(batch(jobs, Kit(), tmp_path, workers=1))


def test_batch_gives_results_before_the_last_job_ends(tmp_path):
    jobs = [Job(f"good{index}", (CASES / "good.sp").read_text(), ("good.raw",), index) for index in range(8)]
    results = batch(jobs, Kit(), tmp_path, workers=1)
    next(results)
    results.close()
    assert len(list((tmp_path / "worker0").glob("good*.out"))) < 8
