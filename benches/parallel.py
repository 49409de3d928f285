"""Jobs of a bench run across worker processes, one ngspice session each."""

from concurrent.futures import ProcessPoolExecutor

from sim.spice import SimulationError


def run_all(job, tasks, jobs, describe, what):
    """Results of job(*task) for every task, in order. Every failure is collected and named by
    describe(task), and any failure fails the run."""
    results, failures = [], []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [(task, pool.submit(job, *task)) for task in tasks]
        for task, future in futures:
            try:
                results.append(future.result())
            except SimulationError as error:
                failures.append(f"{describe(task)}: {error}")
    if failures:
        raise SimulationError(f"{what} failed:\n  " + "\n  ".join(failures))
    return results
