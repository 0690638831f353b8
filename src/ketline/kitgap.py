# Kit gap probe
import re
import subprocess
from pathlib import Path

from . import kit, kitref
from .characterise import cells as cell_views
from .characterise.run import RunError, extract_netlists
from .characterise.table import bilinear
from .liberty.header import kit_cell
from .spice.deck import render
from .spice.session import INIT_TEXT

NS = 1e-9


def _netlists(root, cell_names, parasitics):
    """Extracted netlists with the given parasitics, from a configuration written for the purpose."""
    folder = Path(root) / "build" / "kitgap" / parasitics
    (folder / "signoff").mkdir(parents=True, exist_ok=True)
    cells = ", ".join(f'"{name}"' for name in cell_names)
    config = folder / "signoff" / "probe.toml"
    config.write_text(
        f'kind = "models"\nkit = "sky130hd"\n[library]\ncells = [{cells}]\nparasitics = "{parasitics}"\n'
        '[[corner]]\nname = "tt_027"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'
    )
    return extract_netlists(config, cell_names, folder)


def _delays(deck_text, workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(INIT_TEXT)
    (workdir / "probe.sp").write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=workdir, capture_output=True, text=True)
    values = dict(re.findall(r"^(d_rise|d_fall)\s*=\s*(\S+)", done.stdout, re.MULTILINE))
    if done.returncode != 0 or len(values) != 2:
        raise RunError(f"the kit gap probe in {workdir} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return {edge: float(value) / NS for edge, value in values.items()}


def probe(corner, cell_names, root, slew=0.1, load=0.02, log=print):
    """Delays at one point for each netlist and model variant, beside the kit's table value."""
    root = Path(root)
    kit_path, *_ = kit.nearest_hd_liberty(corner)
    combined = kit.model_library()
    plain_models = kit.kit_dir() / "libs.tech" / "ngspice" / "sky130.lib.spice"
    schematic = kit.kit_dir() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    c_only = _netlists(root, cell_names, "c")
    with_r = _netlists(root, cell_names, "rc")

    rows = []
    for name in cell_names:
        view = cell_views.view(name, c_only[name], kit_cell(kit_path, name))
        specs = cell_views.combinational_arcs(view)
        if not specs:
            log(f"{corner.name} {name}: no combinational arc to probe")
            continue
        spec = specs[0]
        nets = {pin: ("high" if value else "low") for pin, value in spec.side.items()}
        nets.update({spec.related: "drv", spec.output: "y"})
        for output in view.outputs:
            nets.setdefault(output, f"o_{output.lower()}")
        kit_tables = kitref.kit_arcs(kit_path, name)[(spec.related, spec.output, spec.timing_type)]
        kit_value = {}
        for edge, quantity in (("rise", "cell_rise"), ("fall", "cell_fall")):
            index_1, index_2, values = kit_tables[quantity]
            kit_value[edge] = bilinear(index_1, index_2, values, slew, load)

        # Output edges for each input edge
        rising = spec.sense == "positive_unate"
        t_ramp = slew / 0.6
        variants = (
            ("extracted C, combined models", c_only[name], combined),
            ("extracted RC, combined models", with_r[name], combined),
            ("extracted C, libs.tech/ngspice models", c_only[name], plain_models),
            ("schematic, combined models", schematic, combined),
        )
        for number, (variant, netlist, models) in enumerate(variants):
            deck = render(
                "kit_gap",
                {
                    "cell": name,
                    "corner": corner.name,
                    "variant": variant,
                    "models": models,
                    "process": corner.process,
                    "netlist": netlist,
                    "temp": corner.temp,
                    "vdd": corner.vdd,
                    "half": corner.vdd / 2,
                    "t_rise": "0.1n",
                    "t_rise_end": f"{0.1 + t_ramp:.6g}n",
                    "t_fall": "5n",
                    "t_fall_end": f"{5 + t_ramp:.6g}n",
                    "instance": view.instance("dut", nets),
                    "load": load,
                    "tmax": "2p",
                    "stop": "10n",
                    "out_rise": "rise" if rising else "fall",
                    "out_fall": "fall" if rising else "rise",
                },
            )
            delays = _delays(deck.text, root / "build" / "kitgap" / corner.name / f"{name}_{number}")
            # Name each delay by its output edge, as the Liberty tables do
            by_output = {
                "rise": delays["d_rise"] if rising else delays["d_fall"],
                "fall": delays["d_fall"] if rising else delays["d_rise"],
            }
            row = {"cell": name, "variant": variant, **{f"cell_{edge}": by_output[edge] for edge in ("rise", "fall")}}
            row.update({f"kit_{edge}": kit_value[edge] for edge in ("rise", "fall")})
            rows.append(row)
            log(
                f"{corner.name} {name} {variant}: cell_rise {by_output['rise'] * 1000:.1f} ps "
                f"({kitref.error_percent(by_output['rise'], kit_value['rise']):+.1f}% against the kit), "
                f"cell_fall {by_output['fall'] * 1000:.1f} ps ({kitref.error_percent(by_output['fall'], kit_value['fall']):+.1f}%)"
            )
    return rows
