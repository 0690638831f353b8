# Pad netlist tests
import re
import time
from collections import Counter
from pathlib import Path

import numpy as np
import pytest
from spawn import in_fresh_process

from ketline import corners, kit
from ketline.pad import fingers, netlist, reduce
from ketline.pad.netlist import NetlistError

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib"
LOAD = "1.5p"
OUT_RISE = 1e-9
OUT_FALL = 16e-9
STOP = 31e-9
RAMP = 0.1e-9
# The full extraction, every finger its own device, and the same with its parallel fingers merged
NETLISTS = {
    "full": ROOT / "build" / "netlists" / f"{netlist.CELL}.spice",
    "merged": ROOT / "build" / "netlists" / "merged" / f"{netlist.CELL}.spice",
}
TRANSIENT_CORNER = "tt_027"


def written(kind):
    path = NETLISTS[kind]
    if not path.is_file():
        pytest.fail(f"{path} is missing; run `ketline pad`, which extracts and merges it")
    print(f"reading the pad netlist {path.relative_to(ROOT)}")
    return path


# Read the netlist that `ketline pad` merged and simulates, instead of extracting it again
@pytest.fixture(scope="module")
def built():
    return written("merged")


# Device counts
def schematic_counts(path, cell):
    """MOS devices a model of the kit's schematic, flattened and multiplied by each instance's m."""
    subcircuits = {}
    name = None
    for line in netlist.spice_lines(Path(path).read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            subcircuits[name] = []
        elif keyword == ".ends":
            name = None
        elif name is not None:
            subcircuits[name].append(words)

    totals = {}

    def count(cell):
        if cell in totals:
            return totals[cell]
        found = Counter()
        for words in subcircuits[cell]:
            if words[0][0].lower() != "x":
                continue
            target = [word for word in words[1:] if "=" not in word][-1]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            multiple = netlist.spice_number(parameters.get("m", parameters.get("M", "1")))
            inner = count(target) if target in subcircuits else Counter({target: 1})
            for model, number in inner.items():
                found[model] += number * multiple
        totals[cell] = found
        return found

    return Counter({model: int(number) for model, number in count(cell).items() if "fet" in model})


@pytest.mark.built
@pytest.mark.parametrize("kind", sorted(NETLISTS))
def test_the_extraction_holds_the_schematic_s_devices(kind):
    path = written(kind)
    extracted = Counter({model: number for model, number in netlist.device_counts(path).items() if "fet" in model})
    schematic = schematic_counts(netlist.schematic_path(), netlist.CELL)
    for model in sorted(set(extracted) | set(schematic)):
        print(f"{model}: {extracted[model]} extracted, {schematic[model]} in the schematic")
    assert sum(schematic.values()) > 0
    assert extracted == schematic

    # The merged netlist writes fewer MOS lines than it counts devices, the full extraction one a device
    lines = sum(1 for device in reduce.read(path).devices if fingers.is_mos(device))
    print(f"{kind}: {lines} MOS lines for {sum(extracted.values())} MOS devices")
    assert (lines < sum(extracted.values())) is (kind == "merged")


@pytest.mark.built
def test_the_netlist_keeps_the_schematic_s_port_order(built):
    text = built.read_text()
    header = next(line for line in netlist.spice_lines(text) if line.startswith(f".subckt {netlist.CELL}"))
    assert header.split()[2:] == netlist.schematic_ports(netlist.schematic_path())
    assert f".subckt  {netlist.ESD_COPY} " in text
    assert f" {netlist.ESD_DEVICE} " not in text.split(f".subckt {netlist.CELL}")[1]


# Layout faults
def test_a_missing_layout_folder_is_named(tmp_path):
    folder = tmp_path / "nokit" / "mag"
    with pytest.raises(NetlistError, match=re.escape(str(folder))) as error:
        netlist.extract(folder, tmp_path / "work", log=print)
    print(error.value)


def test_a_missing_layout_cell_is_named(tmp_path):
    folder = tmp_path / "mag"
    folder.mkdir()
    with pytest.raises(NetlistError, match=re.escape(str(folder / f"{netlist.CELL}.mag"))) as error:
        netlist.extract(folder, tmp_path / "work", log=print)
    print(error.value)


def test_a_file_that_is_no_layout_is_named(tmp_path):
    folder = tmp_path / "mag"
    folder.mkdir()
    path = folder / f"{netlist.CELL}.mag"
    path.write_bytes(b"this is not a layout\n\x01\x02\n")
    with pytest.raises(NetlistError, match=re.escape(str(path))) as error:
        netlist.extract(folder, tmp_path / "work", log=print)
    print(error.value)


GARBLED = {
    "bad rectangle": "<< metal1 >>\nrect 0 0 100 100\nrect garbage here\n",
    "missing subcell": "use nokit_cell nokit_0\ntimestamp 0\ntransform 1 0 0 0 1 0\nbox 0 0 10 10\n",
}


@pytest.mark.parametrize("fault", sorted(GARBLED))
def test_a_garbled_layout_that_magic_rejects_is_named(tmp_path, fault):
    folder = tmp_path / "mag"
    folder.mkdir()
    path = folder / f"{netlist.CELL}.mag"
    path.write_text("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n" + GARBLED[fault] + "<< end >>\n")
    with pytest.raises(NetlistError, match=re.escape(str(path))) as error:
        netlist.extract(folder, tmp_path / "work", log=print)
    print(error.value)
    assert not list(folder.glob("*.ext")), "Magic wrote beside the layout"


def test_a_port_missing_from_the_extraction_is_named(tmp_path):
    flat = netlist.Flat("flat", ["PAD", "VSSD"], [], [])
    with pytest.raises(NetlistError, match="lacks the ports OUT"):
        netlist.check_ports(flat, ["OUT", "PAD", "VSSD"], tmp_path / "flat.spice", tmp_path / "schematic.spice")


# Island clean-up
def femto(capacitors):
    return {(first, second): round(value * 1e15, 9) for first, second, value in capacitors}


def test_an_island_between_three_nets_becomes_their_star_mesh():
    f = 1e-15
    capacitors = [
        ("island", "a", 1 * f),
        ("b", "island", 2 * f),
        ("island", "c", 5 * f),
        ("a", "b", 0.5 * f),
        ("b", "a", 0.25 * f),
        ("c", "c", 3 * f),
        ("port", "a", 0.7 * f),
        ("c", "device", 0.4 * f),
        ("c", "device", 0.0),
    ]
    result = netlist.remove_islands(capacitors, {"a", "b", "c", "port", "device"})
    found = femto(result.capacitors)
    print(f"after the clean-up: {found}")

    # C_ij = C_i C_j / (1 + 2 + 5) fF on top of what was there
    assert found == {
        ("a", "b"): 0.75 + 2 / 8,
        ("a", "c"): 5 / 8,
        ("b", "c"): 10 / 8,
        ("a", "port"): 0.7,
        ("c", "device"): 0.4,
    }
    assert result.removed == ["island"] and result.tied == []
    assert result.zero_values == 1


def test_nets_on_devices_and_ports_are_never_removed():
    f = 1e-15
    capacitors = [("device", "port", 2 * f), ("device", "x", 3 * f), ("port", "x", 1 * f)]
    result = netlist.remove_islands(capacitors, {"device", "port", "x"})
    assert femto(result.capacitors) == {("device", "port"): 2, ("device", "x"): 3, ("port", "x"): 1}
    assert result.removed == []


def test_chained_islands_leave_the_schur_complement():
    # Two islands joined to each other and to four kept nets, against nodal elimination
    f = 1e-15
    kept = ["a", "b", "c", "d"]
    capacitors = [("i", "a", 1.3 * f), ("i", "b", 0.2 * f), ("i", "j", 0.9 * f), ("j", "c", 2.1 * f), ("j", "d", 0.6 * f), ("j", "a", 0.35 * f), ("a", "d", 0.05 * f)]
    result = netlist.remove_islands(capacitors, set(kept))
    assert sorted(result.removed) == ["i", "j"]

    nets = kept + ["i", "j"]
    index = {net: position for position, net in enumerate(nets)}
    matrix = np.zeros((len(nets), len(nets)))
    for first, second, value in capacitors:
        p, q = index[first], index[second]
        matrix[p, p] += value
        matrix[q, q] += value
        matrix[p, q] -= value
        matrix[q, p] -= value
    outer, inner = slice(0, 4), slice(4, 6)
    reduced = matrix[outer, outer] - matrix[outer, inner] @ np.linalg.solve(matrix[inner, inner], matrix[inner, outer])
    expected = {(kept[p], kept[q]): -reduced[p, q] for p in range(4) for q in range(p + 1, 4)}
    found = {tuple(sorted((first, second))): value for first, second, value in result.capacitors}
    print(f"{len(found)} capacitors after removing two chained islands")
    for pair, value in expected.items():
        assert found.get(pair, 0.0) == pytest.approx(value, rel=1e-12, abs=1e-30), pair


def test_an_island_the_clean_up_cannot_remove_is_tied_to_vssd():
    f = 1e-15
    capacitors = [("island", "a", 1 * f), ("island", "b", 2 * f), ("island", "c", 5 * f)]
    result = netlist.remove_islands(capacitors, {"a", "b", "c"}, limit=2)
    assert result.removed == [] and result.tied == ["island"]
    flat = netlist.Flat("flat", ["a", "b", "c"], [], capacitors)
    text = netlist.render(flat, ["a", "b", "c"], result, "", [])
    print(text)
    assert f"Rtie0 island {netlist.TIE_NET} 1e+12" in text


# ESD copy
def test_the_esd_copy_changes_only_names_and_wmin():
    text, source, old_wmin = netlist.esd_copy(kit.model_library())
    copied = text.splitlines()
    lines = source.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if re.match(rf"^\.subckt\s+{netlist.ESD_DEVICE}\s", line))
    original = lines[start : start + len(copied)]
    changed = [(old, new) for old, new in zip(original, copied) if old != new]
    for old, new in changed:
        print(f"- {old}\n+ {new}")
    assert old_wmin == pytest.approx(17.495e-6)
    assert len(changed) == 5
    assert sum("wmin = 1e-06" in new for _, new in changed) == 1
    assert all(netlist.ESD_COPY in new or "wmin" in new for _, new in changed)


def esd_currents(workdir, netlist_path, process):
    from ketline.spice.cache import NoCache
    from ketline.spice.deck import Deck
    from ketline.spice.measure import Value
    from ketline.spice.session import Point, Session

    lines = [
        f"* ESD nfet copy against the kit's device at {process}",
        f'.lib "{kit.model_library()}" {process}',
        f'.include "{netlist_path}"',
        "vd d 0 3.3",
        "vg g 0 3.3",
        "vk dk 0 3.3",
        f"xkit dk g 0 0 {netlist.ESD_DEVICE} w=20 l=0.6",
        f"xcopy d g 0 0 {netlist.ESD_COPY} w=20 l=0.6",
        ".end",
    ]
    with Session(Deck(f"esd_{process}", "\n".join(lines)), workdir, NoCache()) as session:
        return session.run(Point("op", "op", 10, [Value("kit", "vk#branch"), Value("copy", "vd#branch")]))


@pytest.mark.built
@pytest.mark.spice
def test_the_esd_copy_follows_the_kit_inside_its_bin_at_tt_and_ss(built, tmp_path):
    # Load each process corner in a libngspice of its own: a second circuit in one takes some four times as long to load
    found = {}
    for process in ("tt", "ss"):
        print(f"loading the ESD nfet and its copy at {process}")
        found[process] = in_fresh_process(esd_currents, str(tmp_path / process), str(built), process)
    for process, values in found.items():
        print(f"{process}: kit {values['kit'] * 1e3:.4f} mA, copy {values['copy'] * 1e3:.4f} mA at W = 20 um")
        assert values["copy"] == pytest.approx(values["kit"], rel=1e-9)
        assert abs(values["kit"]) > 1e-4
    assert abs(found["ss"]["copy"]) < abs(found["tt"]["copy"]) * 0.99


# Operating point and transient
def liberty_levels(path):
    """The supply of each pin and the pin levels of the kit's DM = 110, SLOW = 0 state with the pad enabled."""
    text = Path(path).read_text()
    related = {}
    for match in re.finditer(r'\bpin\s*\(\s*"?([\w\[\]]+)"?\s*\)\s*\{', text):
        power = re.search(r'related_power_pin\s*:\s*"?(\w+)"?', text[match.end() : match.end() + 800])
        if power:
            related[match.group(1)] = power.group(1)
    wanted = {"DM[2]": True, "DM[1]": True, "DM[0]": False, "SLOW": False, "ENABLE_H": True}
    for when in re.findall(r'leakage_power\s*\(\s*\w*\s*\)\s*\{\s*when\s*:\s*"([^"]+)"', text):
        terms = {term.strip().lstrip("!"): not term.strip().startswith("!") for term in when.split("&")}
        if all(terms.get(pin) == level for pin, level in wanted.items()):
            return related, terms
    raise AssertionError(f"{path} holds no leakage state with {wanted}")


def node(port):
    return re.sub(r"[\[\]]", "", port).lower()


def pad_deck(corner, netlist_path, transient):
    from ketline.spice.deck import Deck

    related, levels = liberty_levels(kit.kit_dir() / "libs.ref" / "sky130_fd_io" / "lib" / LIBERTY)
    levels.update({"OE_N": False, "OUT": False, "INP_DIS": True, "ANALOG_EN": False})
    supplies = corner.supplies
    ports = netlist.schematic_ports(netlist.schematic_path())
    lines = [
        f"* pad {'transient' if transient else 'operating point'} at {corner.name}",
        f'.lib "{kit.model_library()}" {corner.process}',
        f'.include "{netlist_path}"',
        f".temp {corner.temp:g}",
        ".option klu rshunt=1e12",
    ]

    # Supplies and static pins
    lines += [f"v{node(pin)} {node(pin)} 0 {value:g}" for pin, value in supplies.items()]
    for port in ports:
        if port in supplies or port.startswith("VSS") or port not in levels or port == "PAD":
            continue
        if port not in related:
            raise AssertionError(f"the kit's Liberty gives {port} no related power pin")
        high = supplies[related[port]]
        if port == "OUT" and transient:
            lines.append(f"vout out 0 pwl(0 0 {OUT_RISE:g} 0 {OUT_RISE + RAMP:g} {high:g} {OUT_FALL:g} {high:g} {OUT_FALL + RAMP:g} 0)")
        else:
            lines.append(f"v{node(port)} {node(port)} 0 {high if levels[port] else 0:g}")

    # Pad and load
    nodes = ["0" if port.startswith("VSS") else node(port) for port in ports]
    lines += [f"xpad {' '.join(nodes)} {netlist.CELL}", f"cload pad 0 {LOAD}", ".end"]
    return Deck(f"pad_{corner.name}", "\n".join(lines))


def pad_runs_at(workdir, netlist_path, name, with_transient):
    """PAD's operating point at one corner and, on the same loaded circuit, the OUT to PAD transient."""
    from ketline.spice.cache import NoCache
    from ketline.spice.measure import Delay, Settled, Value
    from ketline.spice.session import Point, Session, tran

    corner = corners.corner(name)
    found = {}
    with Session(pad_deck(corner, netlist_path, with_transient), workdir, NoCache()) as session:
        # Solve the operating point first; OUT's ramp starts at 0 V, so the transient deck holds OUT low here
        found["op"] = session.run(Point("op", "op", 10, [Value("pad", "pad"), Value("in_h", "in_h")]))
        found["load_seconds"], found["op_seconds"] = session.load_seconds, session.run_seconds
        if not with_transient:
            return found

        # Run OUT to PAD both ways; both delays are some 4 ns, far above this TMAX
        tmax = 100e-12
        measures = [
            Delay("rise", "out", "rise", "pad", "rise", 1.0, 0.0, OUT_FALL, corner.vccd / 2, corner.vddio / 2),
            Delay("fall", "out", "fall", "pad", "fall", 1.0, OUT_FALL - RAMP, STOP, corner.vccd / 2, corner.vddio / 2),
            Settled("high", "pad", corner.vddio, 0.01 * corner.vddio, OUT_FALL),
            Settled("low", "pad", 0.0, 0.01 * corner.vddio, STOP),
        ]
        started = time.monotonic()
        found["transient"] = session.run(Point("OUT to PAD", tran(1e-12, STOP, tmax), int(4 * STOP / tmax) + 5000, measures))
        found["transient_seconds"] = time.monotonic() - started
    return found


# Load each corner's pad once, in a process of its own, for every test that simulates it there
@pytest.fixture(scope="module")
def pad_runs(built, tmp_path_factory):
    found = {}

    def run(name):
        if name not in found:
            with_transient = name == TRANSIENT_CORNER
            print(f"loading the pad at {name} for its operating point{' and the transient' if with_transient else ''}")
            workdir = tmp_path_factory.mktemp(f"pad_{name}")
            found[name] = in_fresh_process(pad_runs_at, str(workdir), str(built), name, with_transient, timeout=1200)
        return found[name]

    return run


@pytest.mark.built
@pytest.mark.spice
@pytest.mark.parametrize("name", ["tt_027", "ss_027"])
def test_the_operating_point_converges(pad_runs, name):
    found = pad_runs(name)
    print(f"{name}: PAD at {found['op']['pad']:.4g} V with OUT low, loaded in {found['load_seconds']:.1f} s, solved in {found['op_seconds']:.1f} s")
    assert abs(found["op"]["pad"]) < 0.01


@pytest.mark.built
@pytest.mark.spice
def test_a_transient_drives_pad_both_ways(pad_runs):
    found = pad_runs(TRANSIENT_CORNER)
    values, seconds = found["transient"], found["transient_seconds"]
    print(
        f"{TRANSIENT_CORNER}, {LOAD}F on PAD: OUT to PAD rise {values['rise'] * 1e9:.3f} ns, fall {values['fall'] * 1e9:.3f} ns, "
        f"PAD settled at {values['high']:.4f} V and {values['low'] * 1e3:.2f} mV, {seconds:.1f} s on one thread"
    )
    assert 0 < values["rise"] < OUT_FALL - OUT_RISE and 0 < values["fall"] < STOP - OUT_FALL
