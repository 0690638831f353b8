# Worker pool
import ctypes
import ctypes.util
import multiprocessing
import multiprocessing.connection
import os
import signal
import time
from dataclasses import dataclass, field

PR_SET_PDEATHSIG = 1


@dataclass
class Task:
    name: str
    function: object
    payload: dict
    # Tasks of one circuit go to the worker that holds it where they can
    circuit: tuple = ()


@dataclass
class Outcome:
    task: Task
    result: object = None
    error: str = None
    seconds: float = 0.0
    worker: int = 0
    # CPU of the worker process over the task, ngspice's included
    cpu_seconds: float = 0.0


@dataclass
class _Worker:
    number: int
    process: object
    connection: object
    circuit: tuple = None
    task: Task = None
    started: float = 0.0
    served: list = field(default_factory=list)


def available_cores():
    """The cores this process may run on, which taskset or a container can make fewer than the machine's."""
    try:
        return len(os.sched_getaffinity(0))
    except (AttributeError, OSError):
        return os.cpu_count() or 1


def _die_with_parent():
    # A worker whose parent is killed would run on unseen, so ask Linux to end it with the parent
    try:
        libc = ctypes.CDLL(ctypes.util.find_library("c") or "libc.so.6", use_errno=True)
        libc.prctl(PR_SET_PDEATHSIG, signal.SIGTERM)
    except (OSError, AttributeError):
        pass


def _peak_memory_mb():
    try:
        with open("/proc/self/status") as status:
            for line in status:
                if line.startswith("VmHWM:"):
                    return int(line.split()[1]) / 1024
    except OSError:
        pass
    return float("nan")


def _serve(connection):
    _die_with_parent()
    while True:
        try:
            message = connection.recv()
        except EOFError:
            return
        if message is None:
            return
        function, payload = message
        started = time.process_time()
        try:
            reply = ("done", function(payload), None)
        except Exception as error:
            reply = ("failed", None, str(error) or type(error).__name__)
        connection.send((*reply, _peak_memory_mb(), time.process_time() - started))


def _choose(pending, worker, workers):
    """The next task for an idle worker: one of its own circuit, else one that no other worker holds."""
    for index, task in enumerate(pending):
        if task.circuit and task.circuit == worker.circuit:
            return index
    held = {other.circuit for other in workers if other is not worker and other.circuit}
    for index, task in enumerate(pending):
        if task.circuit not in held:
            return index
    return 0


class Pool:
    """Long-lived worker processes, each keeping its libngspice and its last circuit between tasks."""

    def __init__(self, jobs):
        self.context = multiprocessing.get_context("spawn")
        self.jobs = jobs
        self.workers = []
        self.peak_memory_mb = {}
        self.replaced = 0

    def _start(self, number):
        parent, child = self.context.Pipe()
        process = self.context.Process(target=_serve, args=(child,), daemon=True)
        process.start()
        child.close()
        return _Worker(number, process, parent)

    def run(self, tasks, log=print):
        """Runs every task; returns an Outcome for each, in the order they ended."""
        pending = list(tasks)
        total = len(pending)
        self.workers = [self._start(number) for number in range(min(self.jobs, total))]
        outcomes = []
        started = time.monotonic()
        try:
            while pending or any(worker.task for worker in self.workers):
                for worker in self.workers:
                    if worker.task is None and pending:
                        task = pending.pop(_choose(pending, worker, self.workers))
                        if worker.circuit is not None and worker.circuit != task.circuit:
                            self._replace(worker)
                        # The worker holds the task's circuit from the moment it starts on it
                        worker.task, worker.started, worker.circuit = task, time.monotonic(), task.circuit
                        worker.connection.send((task.function, task.payload))
                busy = [worker for worker in self.workers if worker.task]
                ready = multiprocessing.connection.wait([w.connection for w in busy] + [w.process.sentinel for w in busy])
                for worker in busy:
                    if worker.connection in ready or worker.process.sentinel in ready:
                        outcome = self._collect(worker)
                        outcomes.append(outcome)
                        log(f"{len(outcomes)} of {total} tasks done, {time.monotonic() - started:.0f} s; {outcome.task.name}: {outcome.seconds:.1f} s, {outcome.cpu_seconds:.1f} CPU s")
        finally:
            self.close()
        return outcomes

    def _collect(self, worker):
        task, seconds = worker.task, time.monotonic() - worker.started
        worker.task = None
        try:
            status, result, error, memory, cpu = worker.connection.recv()
        except (EOFError, OSError):
            # The process died mid-task, in ngspice or by a signal; a fresh one takes its place
            worker.process.join(timeout=5)
            code = worker.process.exitcode
            self._replace(worker)
            return Outcome(task, error=f"the worker process ended with exit code {code}", seconds=seconds, worker=worker.number)
        worker.served.append(task.name)
        self.peak_memory_mb[worker.number] = max(self.peak_memory_mb.get(worker.number, 0.0), memory)
        # A failed task may have left the worker without a circuit
        if status != "done":
            worker.circuit = None
        if status == "done":
            return Outcome(task, result=result, seconds=seconds, worker=worker.number, cpu_seconds=cpu)
        return Outcome(task, error=error, seconds=seconds, worker=worker.number, cpu_seconds=cpu)

    def _replace(self, worker):
        # libngspice parses each further circuit more slowly than the one before (5, 16, 31, 56 and
        # 92 s for five loads of inv_1 and buf_8 arc benches in turn), so a worker that must change
        # circuit is replaced by a fresh process, which costs about 2 s
        self.replaced += 1
        try:
            worker.connection.send(None)
        except (OSError, BrokenPipeError):
            pass
        worker.process.join(timeout=10)
        if worker.process.is_alive():
            worker.process.terminate()
            worker.process.join(timeout=5)
        fresh = self._start(worker.number)
        worker.process, worker.connection, worker.circuit = fresh.process, fresh.connection, None

    def close(self):
        for worker in self.workers:
            try:
                worker.connection.send(None)
            except (OSError, BrokenPipeError):
                pass
        for worker in self.workers:
            worker.process.join(timeout=10)
            if worker.process.is_alive():
                worker.process.terminate()
                worker.process.join(timeout=5)
        self.workers = []


class AloneError(Exception):
    pass


def run_alone(name, function, payload, log=print):
    """One task in a fresh worker of its own, whose result is returned; its error is raised.

    Each further circuit that one libngspice parses loads more slowly, so a bench that follows
    another in the same command gets a process of its own.
    """
    outcome = Pool(1).run([Task(name, function, payload, (name,))], log)[0]
    if outcome.error:
        raise AloneError(f"{name}: {outcome.error}")
    return outcome.result
