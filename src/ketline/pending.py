# Pending list
import fnmatch
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

# Checks whose miss may never stand on the list: signoff's and the project's accuracy gates
ACCURACY_GATES = {
    "arcs",
    "reference",
    "kit_median",
    "staircase",
    "crossing",
    "matched_width",
    "energy",
    "paths",
}


class PendingError(Exception):
    pass


@dataclass
class Row:
    key: str
    reason: str
    line: int

    @property
    def check(self):
        parts = self.key.split(":")
        return parts[1] if len(parts) > 1 else ""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = re.match(r"^(\S+)\s+(\S.*)$", line)
        if not match or ":" not in match.group(1):
            raise PendingError(f"{path}:{number}: a row is a NAME:CHECK[:ITEM] key and its reason, not '{line}'")
        rows.append(Row(match.group(1), match.group(2).strip(), number))
    return rows


# signoff asks for three attempts' records before a [[spec]] row is out of reach
ATTEMPTS = 3


def _spec_rows(configs):
    for config in configs:
        config = Path(config)
        try:
            data = tomllib.loads(config.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise PendingError(f"{config} cannot be read: {error}") from None
        name = data.get("name", config.stem)
        for row in data.get("spec", []):
            if not isinstance(row.get("out_of_reach", []), list):
                raise PendingError(f"{config}: out_of_reach of {row.get('name')} must be a list of attempts")
            if "name" in row:
                yield f"{name}:spec:{row['name']}", row


def accuracy_specs(configs):
    """NAME:spec:ROW for every [[spec]] row of the given configurations but those out of reach; each is an accuracy gate."""
    return [key for key, row in _spec_rows(configs) if len(row.get("out_of_reach", [])) < ATTEMPTS]


def unmet_specs(configs):
    """NAME:spec:ROW for every [[spec]] row that records its attempts as out of reach; measured and unmet, it may stand."""
    return [key for key, row in _spec_rows(configs) if len(row.get("out_of_reach", [])) >= ATTEMPTS]


def problems(rows, specs=(), unmet=()):
    found = []
    seen = set()
    for row in rows:
        if row.key in seen:
            found.append(f"pending line {row.line}: {row.key} is listed twice")
        seen.add(row.key)
        # Only where signoff itself can't judge the item may it stand, and then an own check stands in
        if row.check in ACCURACY_GATES and not row.reason.startswith("tool:"):
            found.append(f"pending line {row.line}: {row.key} names the accuracy gate '{row.check}', which may never be pending")
        # A row may cover a spec row by a pattern or by one of its items
        gates = [key for key in specs if fnmatch.fnmatchcase(key, row.key) or row.key.startswith(key + "/")]
        if gates:
            found.append(f"pending line {row.line}: {row.key} covers the accuracy spec row {gates[0]}, which may never be pending")
        # A row out of reach stands with its measured figure
        if any(fnmatch.fnmatchcase(key, row.key) for key in unmet) and not row.reason.startswith("unmet:"):
            found.append(f"pending line {row.line}: {row.key} stands on a spec row out of reach, so its reason must begin with 'unmet:' and give the figure")
    return found


def covers(row, key):
    return fnmatch.fnmatchcase(key, row.key)


def unlisted(rows, left_out):
    """Left-out cells or arcs whose key no row covers."""
    return [
        f"{item['key']} was left out of the library ({item['reason']}) but has no row in signoff/pending"
        for item in left_out
        if not any(covers(row, item["key"]) for row in rows)
    ]


def unjudged(root, configs, pattern="ketline_hd__*.lib"):
    """Libraries in build/liberty that none of the configurations names, so that signoff would never read them.

    `configs` are paths from the project's `root`, as the library paths inside them are.
    """
    root = Path(root)
    named = set()
    problems = []
    for config in configs:
        if not (root / config).is_file():
            problems.append(f"{config} is missing")
            continue
        for corner in tomllib.loads((root / config).read_text()).get("corner", []):
            for named_lib in corner.get("lib", []):
                named.update(Path(match).resolve() for match in root.glob(named_lib))
    names = " or ".join(str(config) for config in configs)
    return problems + [
        f"{path.name} was written but {names} does not name it, so signoff never judges it"
        for path in sorted((root / "build" / "liberty").glob(pattern))
        if path.resolve() not in named
    ]
