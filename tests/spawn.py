# Fresh processes for simulations
import multiprocessing
import os
from concurrent.futures import ProcessPoolExecutor, TimeoutError

import pytest

# The slow imports of the simulating tests; the fork server imports them once, where each spawned
# process took one to four seconds to import them again
PRELOAD = ["numpy", "pytest", "lmfit", "matplotlib.pyplot", "ketline.spice.session"]


def _as_caller(folder, environment, function, args):
    # Take the caller's folder and environment, as a spawned process would, not the fork server's
    os.chdir(folder)
    os.environ.clear()
    os.environ.update(environment)
    return function(*args)


def in_fresh_process(function, *args, timeout=300):
    """Runs `function` in a new process, since a process holds one libngspice and a session changes folder.

    The process is forked from multiprocessing's fork server, which imports PRELOAD and never loads
    libngspice, so each process still starts without one.
    """
    context = multiprocessing.get_context("forkserver")
    context.set_forkserver_preload(PRELOAD)
    pool = ProcessPoolExecutor(max_workers=1, mp_context=context, max_tasks_per_child=1)
    future = pool.submit(_as_caller, os.getcwd(), dict(os.environ), function, args)
    try:
        result = future.result(timeout=timeout)
    except TimeoutError:
        pool.shutdown(wait=False, cancel_futures=True)
        pytest.fail(f"{function.__name__} did not finish in {timeout} s")
    except BaseException:
        pool.shutdown(wait=True)
        raise
    pool.shutdown(wait=True)
    return result


# Plain decks for second simulations, at tt_027 with the kit's combined models
PLAIN_HEADER = """* {title}
.lib "{models}" tt
.include "{netlist}"
.temp 27
.option method=gear reltol=1e-4
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
vvpb vpb 0 1.8
vvnb vnb 0 0
"""


def plain_deck(title, models, netlist, body):
    return PLAIN_HEADER.format(title=title, models=models, netlist=netlist) + body
