import os
from concurrent.futures import ProcessPoolExecutor

from ztc import ZtcError


def cores():
    """Cores this process may run on, which under taskset or a cpuset is fewer than the machine has."""
    return len(os.sched_getaffinity(0))


def pool_map(function, items, jobs):
    """function over items in a process pool of at most jobs workers, and never more than the cores."""
    items = list(items)
    if not isinstance(jobs, int) or isinstance(jobs, bool) or jobs < 1:
        raise ZtcError(f"jobs must be a whole number of at least 1, got {jobs!r}")
    if not items:
        return []
    workers = max(1, min(jobs, cores(), len(items)))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(function, items))
