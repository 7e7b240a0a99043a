import os

import pytest

from ztc import ZtcError
from ztc.pool import cores, pool_map


def square(value):
    return value * value


def process(_):
    return os.getpid()


def test_results_keep_their_order():
    assert pool_map(square, [3, 1, 2], 2) == [9, 1, 4]
    assert pool_map(square, [], 2) == []


def test_never_more_workers_than_cores():
    # many more jobs than cores are asked, and the pool holds no more processes than the cores
    workers = set(pool_map(process, range(200), cores() + 8))
    assert 1 <= len(workers) <= cores()
    assert os.getpid() not in workers


@pytest.mark.parametrize("jobs", [0, -1, 1.5, True, "2", None])
def test_bad_jobs_fail(jobs):
    with pytest.raises(ZtcError, match="jobs"):
        pool_map(square, [1, 2], jobs)
