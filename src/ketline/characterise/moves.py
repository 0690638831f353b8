# Characterisation runs compared
import json
import math
from pathlib import Path

# A cheaper setting may replace the reference where every value moves by at most a fifth of the arcs
# bound (5 % or 2 ps, whichever is larger)
LIMIT_PCT = 1.0
LIMIT_PS = 0.4
PS_PER_NS = 1000.0


class MovesError(Exception):
    pass


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MovesError(f"{where}: {value!r} is no measured value")
    return float(value)


def _side(side):
    return " ".join(f"{pin}={level}" for pin, level in sorted(side.items()))


def _index(value):
    return float(f"{value:.6g}")


def values(result):
    """{(item, quantity): (value, unit)} of one cell's characterisation result.

    Each arc and constraint table entry is keyed by its index point, so that two runs whose grids
    differ share only the points they both ran.
    """
    where = f"{result.get('cell', 'a cell')} at {result.get('corner', 'a corner')}"
    found = {}
    try:
        for arc in result["arcs"]:
            name = f"{arc['related']}->{arc['output']} {arc['timing_type']} {_side(arc['side'])}".strip()
            for quantity, table in arc["tables"].items():
                for row, slew in zip(table, arc["index_1"], strict=True):
                    for value, load in zip(row, arc["index_2"], strict=True):
                        item = f"{name} at slew {_index(slew):g} ns, load {_index(load):g} pF"
                        found[(item, quantity)] = (_number(value, f"{where} {item} {quantity}"), "ns")
        for table in result["constraints"]:
            name = f"{table['timing_type']} {table['constrained']} by {table['related']}"
            if table["index_2"] is None:
                # A pulse width has one index, its pin's slew
                for value, first in zip(table["values"], table["index_1"], strict=True):
                    item = f"{name} at {_index(first):g} ns"
                    found[(item, table["table"])] = (_number(value, f"{where} {item}"), "ns")
                continue
            for row, first in zip(table["values"], table["index_1"], strict=True):
                for value, second in zip(row, table["index_2"], strict=True):
                    item = f"{name} at {_index(first):g} and {_index(second):g} ns"
                    found[(item, table["table"])] = (_number(value, f"{where} {item}"), "ns")
        for pin, edges in result["capacitance"].items():
            for edge, value in edges.items():
                found[(f"{pin} capacitance", edge)] = (_number(value, f"{where} {pin} {edge} capacitance"), "pF")
    except (KeyError, TypeError, ValueError) as error:
        raise MovesError(f"{where}: the result is not a characterisation ({error})") from error
    return found


def compare(reference, candidate, cell):
    """Rows of each value that both results hold, and the count that only one of them holds."""
    old, new = values(reference), values(candidate)
    shared = sorted(set(old) & set(new))
    if not old and not new:
        # A tie cell has no arc, constraint or input pin
        return [], 0
    if not shared:
        raise MovesError(f"{cell}: the two runs share no index point")
    rows = []
    for key in shared:
        (first, unit), (second, _) = old[key], new[key]
        item, quantity = key
        move_pct = None if first == 0 else (second - first) / abs(first) * 100
        move_ps = (second - first) * PS_PER_NS if unit == "ns" else None
        rows.append({"cell": cell, "item": item, "quantity": quantity, "reference": first, "candidate": second, "move_pct": move_pct, "move_ps": move_ps})
    return rows, len(set(old) ^ set(new))


def within(row):
    if row["move_ps"] is not None and abs(row["move_ps"]) <= LIMIT_PS:
        return True
    return row["move_pct"] is not None and abs(row["move_pct"]) <= LIMIT_PCT


def _size(row):
    # Rank by the share of the limit that a value uses, the larger of its two readings
    shares = []
    if row["move_pct"] is not None:
        shares.append(abs(row["move_pct"]) / LIMIT_PCT)
    if row["move_ps"] is not None:
        shares.append(abs(row["move_ps"]) / LIMIT_PS)
    return min(shares) if shares else math.inf


def worst(rows):
    """The row that comes nearest the limit, or passes it furthest."""
    if not rows:
        raise MovesError("there are no values to compare")
    return max(rows, key=_size)


def _load(folder, name):
    path = Path(folder) / name
    try:
        return json.loads(path.read_text())
    except FileNotFoundError as error:
        raise MovesError(f"{path} is missing") from error
    except json.JSONDecodeError as error:
        raise MovesError(f"{path} is not JSON ({error})") from error


def compare_folders(reference, candidate):
    """Each cell's comparison between two build/char/CORNER folders of the same cells."""
    names = sorted(path.name for path in Path(reference).glob("*.json"))
    other = sorted(path.name for path in Path(candidate).glob("*.json"))
    if not names:
        raise MovesError(f"{reference} holds no characterisation result")
    if names != other:
        raise MovesError(f"the two runs hold different cells: {', '.join(sorted(set(names) ^ set(other))) or 'none'} in one only")
    records = []
    for name in names:
        old, new = _load(reference, name), _load(candidate, name)
        cell = name.removesuffix(".json")
        rows, unshared = compare(old, new, cell)
        seconds = [_number(run.get("seconds"), f"{cell} seconds") for run in (old, new)]
        records.append({"cell": cell, "rows": rows, "unshared": unshared, "worst": worst(rows) if rows else None, "within": all(within(row) for row in rows), "seconds": seconds})
    return records


def describe(row):
    parts = []
    if row["move_pct"] is not None:
        parts.append(f"{row['move_pct']:+.3f} %")
    if row["move_ps"] is not None:
        parts.append(f"{row['move_ps']:+.3f} ps")
    return ", ".join(parts)


def write(records, path, title):
    """A Markdown table of each cell's worst move and cost."""
    lines = [
        f"# {title}",
        "",
        f"Each value of the candidate run against the reference run at the index points both ran. A cell may take the candidate setting where every value moves by at most {LIMIT_PCT:g} % or {LIMIT_PS:g} ps. "
        "The seconds are each run's own task seconds for the cell.",
        "",
        "| cell | values | in one run only | worst move | where | seconds, candidate and reference | within |",
        "|---|---|---|---|---|---|---|",
    ]
    for record in records:
        row = record["worst"]
        if row is None:
            lines.append(f"| {record['cell']} | 0 | 0 | | no value in either run | {record['seconds'][1]:.0f} and {record['seconds'][0]:.0f} | yes |")
            continue
        lines.append(
            f"| {record['cell']} | {len(record['rows'])} | {record['unshared']} | {describe(row)} | {row['item']}, {row['quantity']} | "
            f"{record['seconds'][1]:.0f} and {record['seconds'][0]:.0f} | {'yes' if record['within'] else 'no'} |"
        )
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
