# Simulation sessions
import logging
import os
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import binding as bindings
from .cache import NoCache, point_key
from .deck import DeckError, included_files
from .measure import MeasureError, vectors_needed

INIT_TEXT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

logging.getLogger("InSpice").setLevel(logging.CRITICAL)


class SimulationError(Exception):
    def __init__(self, deck, point, reason):
        self.deck = deck
        self.point = point
        self.reason = reason
        super().__init__(f"{deck}, point {point}: {reason}")

    # Rebuild from the parts, so the error crosses a process pool intact
    def __reduce__(self):
        return type(self), (self.deck, self.point, self.reason)


def tran(step, stop, tmax, start=0.0):
    """A transient command that always carries TMAX."""
    if not (0 < step and 0 < tmax and start < stop):
        raise DeckError(f"bad transient: step {step}, stop {stop}, start {start}, tmax {tmax}")
    return f"tran {step:.12g} {stop:.12g} {start:.12g} {tmax:.12g}"


@dataclass
class Point:
    label: str
    analysis: str
    limit: int
    measures: list
    commands: list = field(default_factory=list)
    # Commands run after the analysis, such as `let` lines that turn complex vectors into real ones
    after: list = field(default_factory=list)

    def __post_init__(self):
        words = self.analysis.split()
        if words[:1] == ["tran"] and len(words) != 5:
            raise DeckError(f"point {self.label}: a transient must give step, stop, start and TMAX")
        if self.limit <= 0:
            raise DeckError(f"point {self.label}: the bound on accepted time points must be positive")


# One libngspice a process, holding at most one circuit. A session whose deck is the one already
# loaded runs on it without parsing the models again, so a worker that serves several tasks of
# one bench pays the load once
_binding = None
_resident = None


def process_binding(name=None):
    global _binding
    if _binding is None:
        _binding = bindings.open_binding(name)
        for line in INIT_TEXT.splitlines():
            _binding.command(line)
    elif name and _binding.name != name:
        raise bindings.BindingError("open binding", [f"this process already holds the {_binding.name} binding"])
    return _binding


def release():
    """Removes the circuit that this process holds, if any."""
    global _resident
    if _resident is None or _binding is None:
        _resident = None
        return
    _resident = None
    try:
        _binding.command("destroy all")
        _binding.command("remcirc")
    except bindings.BindingError:
        pass


class Session:
    """A bench circuit loaded once, with its points run one after another through `alter`."""

    def __init__(self, deck, workdir, cache=None, binding_name=None):
        self.deck = deck
        self.workdir = Path(workdir)
        self.cache = cache or NoCache()
        self.binding_name = binding_name
        self.binding = None
        self._includes = None
        self._version = None
        self._loaded = False
        self.simulated = 0
        self.load_seconds = 0.0
        self.run_seconds = 0.0
        self.peak_share = 0.0

    def open(self):
        self.workdir.mkdir(parents=True, exist_ok=True)
        # A .spiceinit in the run folder keeps ngspice from reading the user's own
        (self.workdir / ".spiceinit").write_text(INIT_TEXT)
        os.chdir(self.workdir)
        self._includes = included_files(self.deck.text, self.workdir)
        self.binding = process_binding(self.binding_name)
        self._version = self.binding.version()
        self._loaded = False
        return self

    # Parse the circuit on the first point that the cache does not hold
    def _load(self, label):
        global _resident
        if self._loaded:
            return
        if _resident != self.deck.text:
            release()
            started = time.monotonic()
            try:
                self.binding.load(self.deck.lines)
            except bindings.BindingError as error:
                raise SimulationError(self.deck.describe(), f"{label} (loading the circuit)", str(error)) from None
            self.load_seconds += time.monotonic() - started
            _resident = self.deck.text
        self._loaded = True

    # The circuit stays loaded for the next session of the same deck
    def close(self):
        if self.binding is not None and self._loaded:
            try:
                self.binding.command("destroy all")
            except bindings.BindingError:
                release()
        self.binding = None

    def __enter__(self):
        return self.open()

    def __exit__(self, *exc):
        self.close()

    def key(self, point):
        commands = list(point.commands) + [point.analysis, f"limit {point.limit}"] + [f"after {command}" for command in point.after]
        return point_key(self.deck.text, self._includes, commands, point.measures, INIT_TEXT, self._version)

    def run(self, point):
        key = self.key(point)
        cached = self.cache.get(key)
        if cached is not None:
            return cached

        where = self.deck.describe()
        self._load(point.label)
        try:
            for command in point.commands:
                self.binding.command(command)
            started = time.monotonic()
            count = self.binding.run_counted(point.analysis, point.limit)
            self.run_seconds += time.monotonic() - started
            self.peak_share = max(self.peak_share, count / point.limit)
            for command in point.after:
                self.binding.command(command)
            vectors = {name: self.binding.vector(name) for name in vectors_needed(point.measures)}
        except (bindings.BindingError, bindings.CountExceeded) as error:
            # A circuit left by a failed or halted run is not trusted for the next point
            release()
            self._loaded = False
            raise SimulationError(where, point.label, str(error)) from None
        finally:
            try:
                self.binding.command("destroy all")
            except bindings.BindingError:
                pass

        values = {}
        for measure in point.measures:
            try:
                values[measure.name] = measure.evaluate(vectors)
            except MeasureError as error:
                raise SimulationError(where, point.label, str(error)) from None
        self.simulated += 1
        self.cache.put(key, values, f"{where}, point {point.label}")
        return values


class SessionBench:
    """A bench whose `session` opens and closes with a with block."""

    def __enter__(self):
        self.session.open()
        return self

    def __exit__(self, *exc):
        self.session.close()
