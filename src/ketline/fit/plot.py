# Fit plots and table
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

# Gate voltages drawn, as shares of VDDIO
SHOWN = (0.4, 0.55, 0.7, 0.85, 1.0)


def residuals(sweeps, law, corner, path):
    """I_D against V_DS at several V_GS, ngspice points and fitted lines, with the residuals beneath."""
    fitted, checked = sweeps
    on = fitted.current[-1, -1]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 7), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    dense = np.linspace(0, fitted.vds[-1], 200)
    for share in SHOWN:
        i = int(np.argmin(abs(fitted.vgs - share * fitted.vgs[-1])))
        vgs = fitted.vgs[i]
        line = top.plot(dense, law.current(np.full_like(dense, vgs), dense) * 1e3, label=f"V_GS {vgs:.2f} V")[0]
        top.plot(fitted.vds, fitted.current[i] * 1e3, "o", markersize=3, color=line.get_color())
    top.set_ylabel("|I_D| (mA)")
    unit = "n" if fitted.polarity == "n" else "p"
    note = ", extrapolated beyond the models" if corner.extrapolated else ""
    top.set_title(f"{unit} unit at {corner.name} ({corner.temp:g} C{note}): ngspice points, fitted law")
    top.legend(fontsize=8)
    top.grid(True, alpha=0.3)

    vgs, vds, current = checked.points()
    error = (law.current(vgs, vds) - current) / on * 100
    scatter = bottom.scatter(vds, error, c=vgs, s=6, cmap="viridis")
    bottom.set_xlabel("|V_DS| (V)")
    bottom.set_ylabel("error on the offset grid (% of I_on)")
    bottom.grid(True, alpha=0.3)
    figure.colorbar(scatter, ax=bottom, label="|V_GS| (V)")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def table(records, path):
    """The fitted parameters of every corner, with their check errors."""
    lines = [
        "# Device fit",
        "",
        "nth-power-law parameters of one unit of the pad's strong output stage (B in A/V^n per square, K in V^(1-m), lam in 1/V), "
        "and the worst error on the offset grid: relative to ngspice above V_T + 0.5 V, in per cent of I_on below.",
        "",
        "| corner | temp (C) | unit | B | n | K | m | lam | V_T (V) | I_on (mA) | worst above (%) | worst below (% of I_on) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for record in records:
        note = " (extrapolated)" if record["extrapolated"] else ""
        for polarity in "np":
            device = record["devices"][polarity]
            law = device["law"]
            lines.append(
                f"| {record['corner']}{note} | {record['temp']:g} | {polarity} | {law['B']:.4g} | {law['n']:.3f} | {law['K']:.3f} | {law['m']:.3f} | "
                f"{law['lam']:.4f} | {law['vt']:.3f} | {device['i_on_a'] * 1e3:.3f} | {device['worst_relative_pct']:.1f} | {device['worst_on_pct']:.2f} |"
            )
    lines += ["", "Residual plots: `build/report/fit/CORNER_nfet.png` and `CORNER_pfet.png`."]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)
