# Line-driver plots and report
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import compare
from .run import label

EQUATION_NAMES = {"6": "eq. (6)", "7": "eq. (7)", "8": "eq. (8) solved", "9": "eq. (9)"}


def _save(figure, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


def _axis(row):
    return np.linspace(0.0, row["trace"]["stop_ns"], len(row["trace"]["line"]))


def _model_wave(row, axis, vddio):
    """The model staircase as a step function on the ngspice time axis, aligned at its wavefront."""
    initial = 0.0 if row["edge"] == "rise" else vddio
    sign = 1 if row["edge"] == "rise" else -1
    swing = np.zeros_like(axis)
    for k, level in enumerate(row["model_v"], start=1):
        swing = np.where(axis >= row["t0_ns"] + 2 * (k - 1) * row["td_ns"], level, swing)
    return initial + sign * swing


def picks(rows):
    """The worst plateau case, a typical one (the median plateau error) and one whose steps use the linear region."""
    gated = sorted((row for row in rows if row["gated"]), key=lambda row: row["plateau_pct"])
    worst = gated[-1]
    typical = gated[len(gated) // 2]
    # The linear-region example climbs in saturated steps first and then in linear ones
    linear = [row for row in gated if "7" in row["equations"] and "9" in row["equations"] and row["z0"] == 50 and row["td_ns"] == 1]
    linear = min(linear or gated, key=lambda row: (row["ratio"], row["ramp_share"] != 0.25, row["edge"]))
    return {"worst": worst, "typical": typical, "linear region": linear}


def staircases(rows, corner, path):
    """Three near-end waveforms, ngspice and the model, with the plateau samples marked."""
    figure, axes = plt.subplots(3, 1, figsize=(8, 9))
    for axis_plot, (name, row) in zip(axes, picks(rows).items()):
        axis = _axis(row)
        axis_plot.plot(axis, row["trace"]["line"], label="ngspice, transistors and T element")
        axis_plot.plot(axis, _model_wave(row, axis, corner.vddio), "--", label="model, eqs. (6) to (9)")
        initial = 0.0 if row["edge"] == "rise" else corner.vddio
        sign = 1 if row["edge"] == "rise" else -1
        samples = [row["t0_ns"] + (2 * k - 0.5) * row["td_ns"] for k in range(1, len(row["ngspice_v"]) + 1)]
        axis_plot.plot(samples, [initial + sign * value for value in row["ngspice_v"]], "o", markersize=4, label="plateau samples")
        equations = ", ".join(EQUATION_NAMES[equation] for equation in row["equations"])
        axis_plot.set_title(f"{name}: {label(row)}; worst plateau {row['plateau_pct']:.2f}%\n{equations}", fontsize=8)
        axis_plot.set_ylabel("near end (V)")
        axis_plot.grid(True, alpha=0.3)
    axes[0].legend(fontsize=7)
    axes[-1].set_xlabel("time (ns)")
    return _save(figure, path)


def crossing(rows, corner, path):
    """The line and the lumped C_t at one case, with the predicted crossings."""
    candidates = [row for row in rows if row["gated"] and row["crossings"] and row["z0"] == 50 and row["td_ns"] == 1 and row["ramp_share"] == 0.5]
    candidates = candidates or [row for row in rows if row["crossings"]]
    if not candidates:
        return None
    row = max(candidates, key=lambda row: (len(row["crossings"]), -row["ratio"]))
    axis = _axis(row)
    initial = 0.0 if row["edge"] == "rise" else corner.vddio
    sign = 1 if row["edge"] == "rise" else -1
    figure, plot = plt.subplots(figsize=(8, 4.5))
    plot.plot(axis, row["trace"]["line"], label="ngspice on the line")
    plot.plot(axis, row["trace"]["lumped"], label="ngspice on C_t + 0.1 pF")
    start = 0.2
    for item in row["crossings"]:
        level = initial + sign * item["swing_v"]
        plot.plot(start + item["measured_ns"], level, "ko", markersize=4)
        plot.plot(start + item["predicted_ns"], level, "rx", markersize=7)
        plot.plot(start + item["paper_ns"], level, "g+", markersize=7)
    plot.plot([], [], "ko", label="lumped reaches the plateau")
    plot.plot([], [], "rx", label="predicted from the fitted law")
    plot.plot([], [], "g+", label="(2k-1) T_D + ramp loss only")
    plot.set_title(f"{corner.name}: {label(row)}", fontsize=9)
    plot.set_xlabel("time (ns)")
    plot.set_ylabel("near end (V)")
    plot.grid(True, alpha=0.3)
    plot.legend(fontsize=7)
    return _save(figure, path)


def drift(rows, corner, path):
    """The worst plateau error and crossing share of its limit against tau / T_D, gated and reported points."""
    shares = sorted({row["ramp_share"] for row in rows})
    plateau = [max(row["plateau_pct"] for row in rows if row["ramp_share"] == share) for share in shares]
    crossings = [max((row["crossing_ratio"] for row in rows if row["ramp_share"] == share and row["crossing_ratio"] is not None), default=np.nan) for share in shares]
    figure, left = plt.subplots(figsize=(7, 4.5))
    left.plot(shares, plateau, "o-", label="worst plateau error (%)")
    left.axhline(compare.LEVEL_LIMIT_PCT, color="C0", linestyle=":", linewidth=1)
    left.set_xlabel("tau / T_D (past 1: reported, not gated)")
    left.set_ylabel("worst plateau error (%)")
    right = left.twinx()
    right.plot(shares, crossings, "s-", color="C1", label="worst crossing error / its limit")
    right.axhline(1.0, color="C1", linestyle=":", linewidth=1)
    right.set_ylabel("crossing error / limit")
    left.set_ylim(0, max(max(plateau), compare.LEVEL_LIMIT_PCT) * 1.15)
    right.set_ylim(0, max(np.nanmax(crossings), 1.0) * 1.15)
    left.axvspan(1.0, max(shares) + 0.1, color="grey", alpha=0.1)
    left.set_title(f"{corner.name}: the closed form as the ramp approaches the round trip", fontsize=9)
    left.grid(True, alpha=0.3)
    figure.legend(fontsize=7, loc="upper left", bbox_to_anchor=(0.12, 0.88))
    return _save(figure, path)


def report(rows, worst, found, corner, path):
    """A short Markdown report of the corner: the figures, the drift sweep and the equations used."""
    gated = [row for row in rows if row["gated"]]
    counts = {}
    for row in gated:
        for equation in row["equations"]:
            counts[equation] = counts.get(equation, 0) + 1
    lines = [
        f"# Line driver at {corner.name}",
        "",
        f"{len(gated)} gated cases and {len(rows) - len(gated)} reported ones, each a transistor inverter on a T element and on C_t. "
        f"Over the gated cases {sum(len(row['ngspice_v']) for row in gated)} plateaus, "
        f"{sum(a is not None and b is not None for row in gated for a, b in zip(row['steps_ns'], row['model_steps_ns']))} step times and "
        f"{sum(len(row['crossings']) for row in gated)} crossings were compared.",
        "",
        "| figure | worst | limit | case |",
        "|---|---|---|---|",
    ]
    described = [
        ("plateau", "plateau_pct", "plateau error, eqs. (6) to (9)", "{:.2f} %", "5 %"),
        ("step", "step_ratio", "step time error / limit", "{:.3f}", "1"),
        ("crossing", "crossing_ratio", "crossing error / limit", "{:.3f}", "1"),
        ("ideal", "ideal_pct", "plateau error, eq. (10), lambda = 0, saturated steps (reported)", "{:.1f} %", "none"),
        ("first_half", "first_half_ratio", "first wave, wavefront to half swing, error / limit (reported)", "{:.2f}", "none"),
        ("law_alone", "law_alone_ratio", "crossing from the law alone, without the driver's capacitance, error / limit (reported)", "{:.2f}", "none"),
        ("paper", "paper_ratio", "crossing at (2k-1) T_D plus the ramp's lost charge over I_ps1, error / limit (reported)", "{:.2f}", "none"),
    ]
    for kind, key, name, form, limit in described:
        row = worst.get(kind)
        if row is None:
            lines.append(f"| {name} | none compared | {limit} | |")
        else:
            lines.append(f"| {name} | {form.format(row[key])} | {limit} | {label(row)} |")
    lines += [
        "",
        "Steps per equation over the gated cases: " + ", ".join(f"{EQUATION_NAMES[key]} {value}" for key, value in sorted(counts.items())) + ".",
        "",
        "Unit capacitances from the corner's ac run (fF): " + ", ".join(f"{p} {driven} at gate {gate:g} V {value * 1e15:.2f}" for (p, gate, driven), value in sorted(found.items())) + ".",
        "",
        "| tau / T_D | gated | worst plateau error (%) | worst crossing error / limit |",
        "|---|---|---|---|",
    ]
    for share in sorted({row["ramp_share"] for row in rows}):
        chosen = [row for row in rows if row["ramp_share"] == share]
        plateau = max(row["plateau_pct"] for row in chosen)
        ratios = [row["crossing_ratio"] for row in chosen if row["crossing_ratio"] is not None]
        lines.append(f"| {share:g} | {'yes' if chosen[0]['gated'] else 'no'} | {plateau:.2f} | {max(ratios):.3f} |" if ratios else f"| {share:g} | {'yes' if chosen[0]['gated'] else 'no'} | {plateau:.2f} | none compared |")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return path
