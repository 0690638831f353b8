# Characterisation report
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def _flat(values):
    for value in values:
        if isinstance(value, list):
            yield from value
        else:
            yield value


def _ratio(timing):
    # A table read whole from the cache ran no transient
    if not timing["transient_seconds"]:
        return "cached"
    return f"{timing['wall_seconds'] / timing['transient_seconds']:.2f}"


def write(results, folder, medians=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [
        "# Characterisation",
        "",
        "Worst off-grid error is the largest table error between grid points, as a share of the arcs bound "
        "(5 % or 2 ps), over every simulated midpoint.",
        "",
        "| corner | cell | arc | grid | rounds | transients | worst off-grid error | pin capacitance rise/fall (fF) | time (s) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    ratios = {}
    for result in sorted(results, key=lambda item: (item["corner"], item["cell"])):
        capacitance = ", ".join(
            f"{pin} {value['rise'] * 1000:.3f}/{value['fall'] * 1000:.3f}" for pin, value in result["capacitance"].items()
        )
        for entry in result["arcs"]:
            worst = max(entry["worst"].items(), key=lambda item: item[1][0], default=None)
            shown = f"{worst[1][0]:.2f} ({worst[0]})" if worst else "none simulated"
            lines.append(
                f"| {result['corner']} | {result['cell']} | {entry['related']}->{entry['output']} {entry['timing_type']} | "
                f"{len(entry['index_1'])}x{len(entry['index_2'])} | {entry['rounds']} | {entry['transients']} | "
                f"{shown} | {capacitance} | {result['seconds']:.0f} |"
            )
            ratios.setdefault(result["corner"], []).extend(value[0] for value in entry["worst"].values())
    path = folder / "characterise.md"

    # Compare each table's wall time with the time spent inside ngspice transients
    lines += [
        "",
        "| corner | cell | table | points simulated | wall (s) | circuit load (s) | transients (s) | wall / transients | most of the point bound used |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for result in sorted(results, key=lambda item: (item["corner"], item["cell"])):
        named = [(f"{arc['related']}->{arc['output']} {arc['timing_type']}", arc["timing"]) for arc in result["arcs"]]
        named += [(f"{table['constrained']} {table['timing_type']} {table['table']}", table["timing"]) for table in result.get("constraints", []) if "timing" in table]
        for name, entry in named:
            lines.append(
                f"| {result['corner']} | {result['cell']} | {name} | {entry['simulated']} | "
                f"{entry['wall_seconds']:.1f} | {entry['load_seconds']:.1f} | {entry['transient_seconds']:.1f} | {_ratio(entry)} | "
                f"{entry.get('peak_point_share', 0):.0%} |"
            )

    # Constraint tables, in ps
    rows = [
        f"| {result['corner']} | {result['cell']} | {table['timing_type']} | {table['constrained']} from {table['related']} | {table['table']} | "
        + ", ".join(f"{value * 1000:.0f}" for value in _flat(table["values"]))
        + f" | {table['transients']} |"
        for result in sorted(results, key=lambda item: (item["corner"], item["cell"]))
        for table in result.get("constraints", [])
    ]
    if rows:
        lines += ["", "| corner | cell | type | pin | table | values (ps), rows of the related slew | transients |", "|---|---|---|---|---|---|---|"] + rows

    # Side states of arcs that have more than one
    rows = []
    for result in sorted(results, key=lambda item: (item["corner"], item["cell"])):
        for arc in result["arcs"]:
            for row in arc.get("side_states", []):
                if row["vs_slowest_pct"] != 0:
                    rows.append(f"| {result['corner']} | {result['cell']} | {arc['related']}->{arc['output']} | {row['side']} | {row['table']} | {row['vs_slowest_pct']:+.1f} |")
    if rows:
        lines += ["", "Side states against the slowest one, at one point of the grid:", "", "| corner | cell | arc | side state | table | against the slowest (%) |", "|---|---|---|---|---|---|"] + rows

    # Each cell's median against the kit, from the table that signoff's reference check wrote
    if medians:
        lines += [
            "",
            "Median error against the kit's tables, from signoff's `models/reference.CORNER.csv` of the last reference run:",
            "",
            "| corner | cell | median (%) | entries |",
            "|---|---|---|---|",
        ]
        lines += [f"| {row['corner']} | {row['cell']} | {row['median_pct']:.1f} | {row['entries']} |" for row in medians]

    # Plot the worst share of the bound for each corner
    if ratios:
        figure, axes = plt.subplots(figsize=(6, 3.5))
        names = sorted(ratios)
        axes.boxplot([ratios[name] for name in names], tick_labels=names)
        axes.axhline(1.0, color="red", linewidth=1, label="arcs bound")
        axes.set_ylabel("worst off-grid error / bound")
        axes.set_title("Table error between grid points")
        axes.legend()
        figure.tight_layout()
        figure.savefig(folder / "characterise_error.png", dpi=100)
        plt.close(figure)
        lines += ["", "![Table error between grid points](characterise_error.png)"]
    path.write_text("\n".join(lines) + "\n")
    return path
