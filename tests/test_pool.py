# Worker pool tests
import os
import time
from pathlib import Path

import pytest

from ketline.characterise import pool
from ketline.characterise.pool import Pool, Task


def square(payload):
    return payload["x"] ** 2


def refuse(payload):
    raise ValueError(f"point {payload['x']} does not converge")


def die(payload):
    os._exit(3)


def process_id(payload):
    time.sleep(payload.get("seconds", 0))
    return os.getpid()


def test_every_task_ends_with_its_result_or_error():
    tasks = [Task(f"square {x}", square, {"x": x}) for x in range(5)] + [Task("refuse", refuse, {"x": 7})]
    outcomes = Pool(2).run(tasks, log=print)
    results = {outcome.task.name: outcome.result for outcome in outcomes if outcome.error is None}
    assert results == {f"square {x}": x * x for x in range(5)}
    (failed,) = [outcome for outcome in outcomes if outcome.error]
    assert failed.task.name == "refuse" and failed.error == "point 7 does not converge"


def test_a_worker_that_dies_is_named_and_replaced():
    tasks = [Task("die", die, {}), *[Task(f"square {x}", square, {"x": x}) for x in range(4)]]
    outcomes = Pool(1).run(tasks, log=print)
    (died,) = [outcome for outcome in outcomes if outcome.error]
    assert died.task.name == "die" and "exit code 3" in died.error
    assert sorted(outcome.result for outcome in outcomes if outcome.error is None) == [0, 1, 4, 9]


def partnered_process_id(payload):
    # Wait until the other circuit's task of the same round has started, so that neither worker can
    # run ahead and take the other's circuit however slowly a process starts
    folder = Path(payload["folder"])
    (folder / f"{payload['circuit']}{payload['round']}").touch()
    partner = folder / f"{payload['partner']}{payload['round']}"
    for _ in range(PARTNER_POLLS):
        if partner.exists():
            return os.getpid()
        time.sleep(0.01)
    return f"{payload['partner']}{payload['round']} never started"


PARTNER_POLLS = 30000


def test_tasks_of_one_circuit_stay_on_one_worker(tmp_path):
    # Each worker has a task of its own circuit waiting whenever it comes back
    tasks = [
        Task(f"{circuit} {n}", partnered_process_id, {"folder": str(tmp_path), "round": n, "circuit": circuit, "partner": partner}, (circuit,))
        for n in range(2)
        for circuit, partner in (("a", "b"), ("b", "a"))
    ]
    outcomes = Pool(2).run(tasks, log=print)
    workers = {}
    for outcome in outcomes:
        assert isinstance(outcome.result, int), outcome.result
        workers.setdefault(outcome.task.circuit, set()).add(outcome.result)
    assert len(workers[("a",)]) == 1 and len(workers[("b",)]) == 1 and workers[("a",)] != workers[("b",)]


class Held:
    def __init__(self, circuit):
        self.circuit = circuit


@pytest.mark.parametrize("order", [0, 1])
def test_an_idle_worker_takes_its_own_circuit_first_in_either_order(order):
    pending = [Task("other", square, {}, ("b",)), Task("own", square, {}, ("a",))]
    if order:
        pending.reverse()
    worker = Held(("a",))
    assert pending[pool._choose(pending, worker, [worker, Held(("b",))])].name == "own"


@pytest.mark.parametrize("order", [0, 1])
def test_a_fresh_worker_leaves_a_circuit_that_another_holds(order):
    pending = [Task("held", square, {}, ("b",)), Task("free", square, {}, ("c",))]
    if order:
        pending.reverse()
    worker = Held(None)
    assert pending[pool._choose(pending, worker, [worker, Held(("b",))])].name == "free"
    # With nothing else left, it shares the held circuit
    assert pool._choose([Task("held", square, {}, ("b",))], worker, [worker, Held(("b",))]) == 0


def test_a_worker_that_changes_circuit_is_a_fresh_process():
    tasks = [Task("a 0", process_id, {}, ("a",)), Task("a 1", process_id, {}, ("a",)), Task("b 0", process_id, {}, ("b",))]
    work = Pool(1)
    outcomes = {outcome.task.name: outcome.result for outcome in work.run(tasks, log=print)}
    assert outcomes["a 0"] == outcomes["a 1"] != outcomes["b 0"]
    assert work.replaced == 1


def test_the_default_workers_follow_the_cores_this_process_may_use():
    allowed = os.sched_getaffinity(0)
    assert pool.available_cores() == len(allowed)
    try:
        os.sched_setaffinity(0, {min(allowed)})
        assert pool.available_cores() == 1
    finally:
        os.sched_setaffinity(0, allowed)


def hold_memory(payload):
    import resource

    block = bytearray(payload["megabytes"] * 2**20)
    block[:: 4096] = b"x" * len(block[:: 4096])
    # Linux gives ru_maxrss in kB
    return resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024


def test_the_peak_memory_is_the_worker_s_own_in_megabytes():
    work = Pool(1)
    (outcome,) = work.run([Task("hold 300 MB", hold_memory, {"megabytes": 300})], log=print)
    peak = work.peak_memory_mb[0]
    print(f"peak memory {peak:.1f} MB, the worker's own maximum resident set {outcome.result:.1f} MB")
    assert 300 < peak < 1000
    assert peak == pytest.approx(outcome.result, rel=0.05)


def spin(payload):
    ends = time.process_time() + payload["seconds"]
    while time.process_time() < ends:
        pass


def test_a_task_s_cpu_counts_its_work_and_not_its_waiting():
    tasks = [Task("spin", spin, {"seconds": 0.4}), Task("sleep", process_id, {"seconds": 0.4})]
    outcomes = {outcome.task.name: outcome for outcome in Pool(1).run(tasks, log=print)}
    for name, outcome in outcomes.items():
        print(f"{name}: {outcome.seconds:.2f} s, {outcome.cpu_seconds:.2f} CPU s")
    assert 0.4 <= outcomes["spin"].cpu_seconds < 0.6
    assert outcomes["sleep"].cpu_seconds < 0.1 and outcomes["sleep"].seconds >= 0.4
