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
    """The line and the lumped C_t at one case, with the crossings at (2k - 1) T_D and the predicted ones."""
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
        plot.plot(row["t0_ns"] + item["line_ns"], level, "g+", markersize=7)
    plot.plot([], [], "ko", label="lumped reaches the plateau")
    plot.plot([], [], "g+", label="(2k-1) T_D after the line's wavefront")
    plot.plot([], [], "rx", label="predicted from the fitted law")
    plot.set_title(f"{corner.name}: {label(row)}", fontsize=9)
    plot.set_xlabel("time (ns)")
    plot.set_ylabel("near end (V)")
    plot.grid(True, alpha=0.3)
    plot.legend(fontsize=7)
    return _save(figure, path)


def drift(rows, corner, path):
    """The worst plateau error and crossing errors as shares of their limit against tau / T_D, gated and reported points."""
    shares = sorted({row["ramp_share"] for row in rows})
    plateau = [max(row["plateau_pct"] for row in rows if row["ramp_share"] == share) for share in shares]
    def worst_of(key):
        return [max((row[key] for row in rows if row["ramp_share"] == share and row[key] is not None), default=np.nan) for share in shares]

    crossings, predicted = worst_of("invariant_ratio"), worst_of("crossing_ratio")
    figure, left = plt.subplots(figsize=(7, 4.5))
    left.plot(shares, plateau, "o-", label="worst plateau error (%)")
    left.axhline(compare.LEVEL_LIMIT_PCT, color="C0", linestyle=":", linewidth=1)
    left.set_xlabel("tau / T_D (past 1: reported, not gated)")
    left.set_ylabel("worst plateau error (%)")
    right = left.twinx()
    right.plot(shares, crossings, "s-", color="C1", label="worst crossing at (2k-1) T_D, error / its limit")
    right.plot(shares, predicted, "^--", color="C2", label="worst predicted crossing, error / its limit")
    right.axhline(1.0, color="C1", linestyle=":", linewidth=1)
    right.set_ylabel("crossing error / limit")
    left.set_ylim(0, max(max(plateau), compare.LEVEL_LIMIT_PCT) * 1.15)
    right.set_ylim(0, max(np.nanmax(crossings), np.nanmax(predicted), 1.0) * 1.15)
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
        ("crossing", "invariant_ratio", "crossing at (2k-1) T_D from the line's wavefront, error / limit (unmet, pending)", "{:.3f}", "1"),
        ("predicted_crossing", "crossing_ratio", "crossing predicted from the fitted law, error / limit", "{:.3f}", "1"),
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
        "| tau / T_D | gated | worst plateau error (%) | worst crossing at (2k-1) T_D, error / limit | worst predicted crossing, error / limit |",
        "|---|---|---|---|---|",
    ]
    for share in sorted({row["ramp_share"] for row in rows}):
        chosen = [row for row in rows if row["ramp_share"] == share]
        plateau = max(row["plateau_pct"] for row in chosen)
        worst_ratios = []
        for key in ("invariant_ratio", "crossing_ratio"):
            ratios = [row[key] for row in chosen if row[key] is not None]
            worst_ratios.append(f"{max(ratios):.3f}" if ratios else "none compared")
        lines.append(f"| {share:g} | {'yes' if chosen[0]['gated'] else 'no'} | {plateau:.2f} | {worst_ratios[0]} | {worst_ratios[1]} |")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def matched(rows, corner, path):
    """Near ends at half, once and 1.2 times the matched width and at the linear rule's width, each Z0 and edge."""
    figure, axes = plt.subplots(2, 3, figsize=(12, 6.5), sharex=True)
    for column, z0 in enumerate(sorted({row["z0"] for row in rows})):
        for line_number, edge in enumerate(("rise", "fall")):
            plot = axes[line_number][column]
            chosen = [row for row in rows if row["z0"] == z0 and row["edge"] == edge]
            for row in chosen:
                axis = np.linspace(0.0, row["trace"]["stop_ns"], len(row["trace"]["line"]))
                style = "--" if row["kind"] == "linear rule" else "-"
                plot.plot(axis, row["trace"]["line"], style, label=f"{row['kind']} ({row['settling_pct']:.1f}%)")
            final = corner.vddio if edge == "rise" else 0.0
            plot.axhspan(final - 0.05 * corner.vddio, final + 0.05 * corner.vddio, color="grey", alpha=0.15)
            plot.axvline(chosen[0]["check_ns"], color="k", linestyle=":", linewidth=1)
            plot.set_title(f"{edge}, {z0:g} ohm, T_D 1 ns, tau 0.25 ns", fontsize=8)
            plot.grid(True, alpha=0.3)
            plot.legend(fontsize=6)
    for plot in axes[1]:
        plot.set_xlabel("time (ns)")
    for line_axes in axes:
        line_axes[0].set_ylabel("near end (V)")
    figure.suptitle(f"{corner.name}: matched widths; the band is 5 % of VDDIO, the dotted line 2 T_D + tau + 3 Z0 C_far after t0", fontsize=9)
    return _save(figure, path)


def energy(result, corner, bound, path):
    """Short-circuit energy against W/W_M: the ngspice channel reference, eq. (21) with K_a, and the paper's own quantity."""
    rows = result["rows"]
    ratios = [row["ratio"] for row in rows]
    figure, plot = plt.subplots(figsize=(7, 4.5))
    plot.plot(ratios, [row["reference_fj"] for row in rows], "o-", label="ngspice, VDDIO x PMOS channel charge")
    plot.plot(ratios, [row["corrected_fj"] for row in rows], "s--", label=f"eq. (21) without I_GS, K_a {result['correction']:.3f}")
    plot.plot(ratios, [row["paper_fj"] for row in rows], "^:", label="ngspice, positive area of the PMOS source current")
    plot.plot(ratios, [row["printed_fj"] for row in rows], "v:", label="eq. (21) with the measured I_GS1, I_GS2, K_a = 1")
    if bound is not None:
        upper = [row["reference_fj"] + bound for row in rows]
        lower = [row["reference_fj"] - bound for row in rows]
        plot.fill_between(ratios, lower, upper, color="C0", alpha=0.12, label=f"reference +- {bound:g} fJ")
    for row in rows:
        if not row["gated"]:
            plot.annotate("K_a fit", (row["ratio"], row["corrected_fj"]), fontsize=7, textcoords="offset points", xytext=(4, -10))
    plot.set_xlabel("W / W_M")
    plot.set_ylabel("energy per input edge (fJ)")
    plot.set_title(f"{corner.name}: short-circuit energy, 50 ohm, T_D 1 ns, tau 0.25 ns", fontsize=9)
    plot.grid(True, alpha=0.3)
    plot.legend(fontsize=7)
    return _save(figure, path)


# Short-circuit energy of Table 1 of the reference paper (0.25 um process), quoted for comparison only
TABLE_1 = {1.2: (481.35, 472.67), 1.0: (332.70, 324.70), 0.75: (187.50, 181.55), 0.5: (53.0, 48.22), 0.3: (7.0, 5.38), 0.2: (0.0, 0.0)}


def matching_report(matched_rows, sizes, energy_result, bound, corner, path):
    """Widths, settling, sizing rules and energies of one corner in Markdown."""
    subjects = [name for name, result in (("Matched width", matched_rows), ("short-circuit energy", energy_result)) if result is not None]
    lines = [f"# {' and '.join(subjects).capitalize()} at {corner.name}", ""]
    if matched_rows is not None:
        lines += [
            "Widths in units of the fitted device (one unit is W = 5 um, L = 0.6 um, m = 2):",
            "",
            "| Z0 (ohm) | W_PM, eq. (15) | W_NM, eq. (15) | p, linear rule | n, linear rule |",
            "|---|---|---|---|---|",
        ]
        for z0, size in sorted(sizes.items()):
            lines.append(f"| {z0:g} | {size['eq15']['p']:.2f} | {size['eq15']['n']:.2f} | {size['linear']['p']:.2f} | {size['linear']['n']:.2f} |")
        lines += [
            "",
            "Largest distance of the near end from its final level from 2 T_D + tau + 3 Z0 C_far after t0 to the end of the run, in per cent of VDDIO (limit 5 % for W/W_M 1):",
            "",
            "| Z0 (ohm) | edge | W/W_M 0.5 | W/W_M 1 | W/W_M 1.2 | linear rule |",
            "|---|---|---|---|---|---|",
        ]
        for z0 in sorted({row["z0"] for row in matched_rows}):
            for edge in ("rise", "fall"):
                values = {row["kind"]: row for row in matched_rows if row["z0"] == z0 and row["edge"] == edge}
                cells = [f"{values[kind]['settling_pct']:.2f}" for kind in ("W/W_M 0.5", "W/W_M 1", "W/W_M 1.2", "linear rule")]
                lines.append(f"| {z0:g} | {edge} | " + " | ".join(cells) + " |")
        reached = {kind: sum(row["settled"] for row in matched_rows if row["kind"] == kind) for kind in ("W/W_M 1", "linear rule")}
        total = len([row for row in matched_rows if row["kind"] == "W/W_M 1"])
        lines += [
            "",
            f"Within 5 % of the final level after one round trip: eq. (15) in {reached['W/W_M 1']} of {total} cases, "
            f"the linear-region rule in {reached['linear rule']} of {total}.",
        ]
    if energy_result is not None:
        if lines[-1]:
            lines.append("")
        lines += [
            f"Short-circuit energy on 50 ohm, T_D 1 ns, tau 0.25 ns; K_a {energy_result['correction']:.3f} fitted on W/W_M 0.5 and 1.0"
            + (f"; bound {bound:g} fJ at tt_027." if bound is not None else "."),
            "",
            "| W/W_M | ngspice channel (fJ) | eq. (21) x K_a (fJ) | error (fJ) | paper's quantity (fJ) | eq. (21) with I_GS (fJ) | C_GS linear, saturated (fF) | Table 1, SPICE and analytical (fJ) |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for row in energy_result["rows"]:
            error = f"{row['error_fj']:.1f}" if row["gated"] else f"{row['error_fj']:.1f} (fitted)"
            table = TABLE_1.get(row["ratio"])
            lines.append(
                f"| {row['ratio']:g} | {row['reference_fj']:.1f} | {row['corrected_fj']:.1f} | {error} | {row['paper_fj']:.1f} | {row['printed_fj']:.1f} | "
                f"{row['gate_source_linear_ff']:.0f}, {row['gate_source_saturated_ff']:.0f} | {table[0]:g}, {table[1]:g} |"
            )
        printed = energy_result["printed_correction"]
        if printed is None:
            lines += ["", "Eq. (21) as printed, with the measured I_GS1 and I_GS2, gives no energy at the fit widths, so it has no K_a."]
        else:
            worst = max((row for row in energy_result["rows"] if row["gated"]), key=lambda row: row["printed_error_fj"])
            lines += [
                "",
                f"Eq. (21) as printed, with the measured I_GS1 and I_GS2 and its own K_a ({printed:.1f}), misses the channel reference by "
                f"up to {worst['printed_error_fj']:.1f} fJ at the gated widths (W/W_M {worst['ratio']:g}).",
            ]
        lines += ["", "Table 1 of the reference paper is for a 0.25 um process and is quoted for comparison, never as a pass mark."]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return path
