# Pad report against the kit
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import kitcheck

TITLES = {"DM=110": "DM = 3'b110, SLOW = 0", "DM=010": "DM = 3'b010, SLOW = 0"}


def _plot(record, entries, mode, path):
    figure, axes = plt.subplots(2, 2, figsize=(10, 7), sharex=True)
    for plot, quantity in zip(axes.flat, kitcheck.QUANTITIES):
        for slew in record["slews_ns"]:
            chosen = [entry for entry in entries if entry["mode"] == mode and entry["quantity"] == quantity and entry["slew_ns"] == slew]
            loads = [entry["load_pf"] for entry in chosen]
            line = plot.plot(loads, [entry["ours_ns"] for entry in chosen], "o-", markersize=3, label=f"ngspice, slew {slew:g} ns")[0]
            plot.plot(loads, [entry["kit_ns"] for entry in chosen], "x--", color=line.get_color(), label=f"kit, slew {slew:g} ns")
        plot.set_xscale("log")
        plot.set_yscale("log")
        plot.set_title(quantity, fontsize=9)
        plot.set_ylabel("ns")
        plot.grid(True, alpha=0.3)
    for plot in axes[1]:
        plot.set_xlabel("total load on PAD (pF)")
    axes[0][0].legend(fontsize=6)
    figure.suptitle(f"{record['corner']}: OUT to PAD, {TITLES.get(mode, mode)}, extracted pad against the kit's table", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def kit(record, entries, median, arcs, folder):
    """The kit comparison as Markdown, JSON and, for each mode, a plot of every quantity against the load."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = record["corner"]
    (folder / f"kit_{corner}.json").write_text(json.dumps({"median_pct": median, "limit_pct": kitcheck.MEDIAN_LIMIT_PCT, "arcs": arcs, "entries": entries}, indent=1))
    modes = list(dict.fromkeys(entry["mode"] for entry in entries))
    for mode in modes:
        _plot(record, entries, mode, folder / f"kit_{corner}_{mode.replace('=', '')}.png")

    errors = np.array([entry["error_pct"] for entry in entries])
    lines = [
        f"# Pad against the kit at {corner}",
        "",
        f"OUT to PAD on the extracted pad netlist in {', '.join(TITLES.get(mode, mode) for mode in modes)}, each against the kit's table of the same arc. "
        f"Each error is (ngspice - kit) / kit at the same input slew and total load, the kit's table interpolated bilinearly. "
        f"Median of all {len(entries)} magnitudes: {median:.2f} % (limit {kitcheck.MEDIAN_LIMIT_PCT:g} %); "
        f"from {errors.min():.1f} to {errors.max():.1f} %. PAD's capacitance with the driver off: "
        f"{record['pad_capacitance_pf']['rise']:.4f} pF rising, {record['pad_capacitance_pf']['fall']:.4f} pF falling.",
        "",
        "| mode | quantity | median error (%) | bound (%) | smallest (%) | largest (%) |",
        "|---|---|---|---|---|---|",
    ]
    for row in arcs:
        chosen = np.array([entry["error_pct"] for entry in entries if entry["mode"] == row["mode"] and entry["quantity"] == row["quantity"]])
        bound = "-" if row["limit_pct"] is None else f"{row['limit_pct']:g}"
        lines.append(f"| {row['mode']} | {row['quantity']} | {row['median_pct']:.2f} | {bound} | {chosen.min():.1f} | {chosen.max():.1f} |")
    lines += ["", "| mode | slew (ns) | load (pF) | quantity | ngspice (ns) | kit (ns) | error (%) |", "|---|---|---|---|---|---|---|"]
    for entry in entries:
        lines.append(
            f"| {entry['mode']} | {entry['slew_ns']:g} | {entry['load_pf']:g} | {entry['quantity']} | {entry['ours_ns']:.4f} | {entry['kit_ns']:.4f} | {entry['error_pct']:.2f} |"
        )
    path = folder / f"kit_{corner}.md"
    path.write_text("\n".join(lines) + "\n")
    return path
