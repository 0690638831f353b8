# Result cache
import hashlib
import json
import os
from pathlib import Path

# A measurement is its code as much as its fields, so a change to the code misses the cache
MEASURE_CODE = hashlib.sha256((Path(__file__).parent / "measure.py").read_bytes()).hexdigest()


def point_key(deck_text, includes, commands, measures, init_text, version):
    """SHA-256 over everything that decides a point's result."""
    record = {
        "deck": deck_text,
        "includes": sorted(includes.items()),
        "commands": list(commands),
        "measures": [repr(measure) for measure in measures],
        "measure_code": MEASURE_CODE,
        "init": init_text,
        "ngspice": version,
    }
    return hashlib.sha256(json.dumps(record, sort_keys=True).encode()).hexdigest()


class Cache:
    def __init__(self, root):
        self.root = Path(root)
        self.hits = 0
        self.misses = 0

    def _path(self, key):
        return self.root / key[:2] / f"{key}.json"

    def get(self, key):
        path = self._path(key)
        if not path.is_file():
            self.misses += 1
            return None
        try:
            values = json.loads(path.read_text())["values"]
        except (ValueError, KeyError, TypeError):
            values = None
        if not isinstance(values, dict):
            # A damaged entry is run again rather than trusted
            self.misses += 1
            return None
        self.hits += 1
        return values

    def put(self, key, values, about=""):
        path = self._path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(json.dumps({"about": about, "values": values}, indent=1))
        os.replace(temporary, path)


class NoCache:
    hits = 0
    misses = 0

    def get(self, key):
        return None

    def put(self, key, values, about=""):
        pass
