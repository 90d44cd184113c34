# ----------------------------------------------------------------------------
# pool.py
# Worker pool of single-threaded ngspice runs
# ----------------------------------------------------------------------------

import os
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from typing import Callable


@dataclass
class Job:
    cell: str
    kind: str                # delay or leakage
    arc: str
    corner: str
    work: Callable           # returns (result, cpu seconds)


def default_workers():
    return os.cpu_count() or 1


def run(jobs, workers):
    """Results of every job in the order given.

    Each job runs its own ngspice process, so threads are enough. The first
    failure cancels the jobs not yet started and is raised once the running
    ones end; no result of a failed run is kept.
    """
    if not isinstance(workers, int) or isinstance(workers, bool) or workers < 1:
        raise ValueError(f"the worker count must be a whole number of at least 1, not {workers!r}")
    if not jobs:
        return []
    with ThreadPoolExecutor(max_workers=workers) as executor:
        futures = [executor.submit(job.work) for job in jobs]
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for future in pending:
            future.cancel()
        wait(futures)
    for future in futures:
        if not future.cancelled() and future.exception() is not None:
            raise future.exception()
    return [future.result() for future in futures]
