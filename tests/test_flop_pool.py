# The flop characteriser's worker pool stops at the first failed job

import multiprocessing
import time

import pytest

from udal.characterise import sequential

JOBS = 24


def made_up_execute(job, setting):
    """Job 0 fails at once; every other job marks its run in the folder of the setting and takes a while."""
    number = int(job.key.split()[1])
    if number == 0:
        raise sequential.SequentialError("job 0 failed")
    time.sleep(0.2)
    (setting["folder"] / f"ran {number}").write_text("")
    return []


def test_a_failed_job_drops_the_jobs_not_yet_started(monkeypatch, tmp_path):
    monkeypatch.setattr(sequential, "execute", made_up_execute)
    jobs = [sequential.Job("ud_tffr_1", "typ_1p20V_25C", f"job {number}", "runs") for number in range(JOBS)]
    with pytest.raises(sequential.SequentialError, match="job 0 failed"):
        sequential.run_pool(jobs, {"folder": tmp_path}, 2, lambda job, result: [], lambda job: None)
    ran = sorted(path.name for path in tmp_path.iterdir())
    print(f"{len(ran)} of {JOBS - 1} other jobs ran: {ran}")
    assert len(ran) < JOBS // 2
    assert not multiprocessing.active_children()
