# Yosys mapping check
import json
import os
import re
import shutil
import signal
import subprocess
import tempfile
from collections import Counter
from pathlib import Path

from .liberty.parse import LibertyError, read_library

SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "map.ys"
TOP = "counter"
TIMEOUT = 300
LOG_TAIL = 25

# ABC prints the first line for every combinational netlist, and the second for
# every library without a two-input NAND, NOR, AND or OR, which the hd set lacks.
ABC_NOTES = (
    "The network is combinational",
    "genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate",
)


class MappingError(Exception):
    pass


def _fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace("{" + key + "}", str(value))
    left = re.findall(r"\{(\w+)\}", text)
    if left:
        raise MappingError(f"{SCRIPT} has placeholders without a value: {', '.join(sorted(set(left)))}")
    return text


def _tail(lines):
    return "\n".join(lines[-LOG_TAIL:])


def _warnings(lines):
    found = []
    for line in lines:
        if line.startswith("Warning:"):
            found.append(line)
        elif line.startswith("ABC:") and re.search(r"warning|error", line, re.IGNORECASE):
            if not any(note in line for note in ABC_NOTES):
                found.append(line)
    return found


def _library_cells(library):
    try:
        parsed = read_library(library)
    except LibertyError as error:
        raise MappingError(f"{library.name}: Yosys read it, but the Liberty reader does not: {error}") from None
    return {cell.name for cell in parsed.subgroups("cell")}


def _netlist_cells(netlist, library):
    try:
        modules = json.loads(netlist.read_text())["modules"]
        cells = modules[TOP]["cells"].values()
        return Counter(cell["type"] for cell in cells)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MappingError(f"{library.name}: the netlist {netlist} cannot be read: {error!r}") from None


def _run(script, log, workdir):
    yosys = shutil.which("yosys")
    if yosys is None:
        raise MappingError("yosys is not on PATH")

    # Give each run its own short TMPDIR under /tmp and TERM=xterm. ABC hangs
    # with a long TMPDIR or a dumb terminal, and Yosys caches the ABC form of a
    # library under TMPDIR by path and one-second file time, so a library
    # rewritten in place could otherwise map from the stale copy.
    private = tempfile.mkdtemp(prefix="ketline-yosys-", dir="/tmp")
    env = dict(os.environ, TMPDIR=private, TERM="xterm")
    try:
        process = subprocess.Popen(
            [yosys, "-q", "-l", str(log), "-s", str(script)],
            cwd=workdir, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True,
        )
        try:
            stdout, stderr = process.communicate(timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            # Stop the whole group, since ABC may run as a child of Yosys
            os.killpg(process.pid, signal.SIGKILL)
            process.communicate()
            lines = log.read_text(errors="replace").splitlines() if log.is_file() else []
            raise MappingError(f"yosys ran past {TIMEOUT} s on {script}\n{_tail(lines)}") from None
        return process.returncode, stdout + stderr
    finally:
        shutil.rmtree(private, ignore_errors=True)


def map_design(library_path, design_path, workdir):
    """Cell counts by type of the design mapped onto one Liberty library."""
    library = Path(library_path).resolve()
    design = Path(design_path).resolve()
    workdir = Path(workdir).resolve()
    for path, what in ((library, "library"), (design, "design"), (SCRIPT, "Yosys script")):
        if not path.is_file():
            raise MappingError(f"the {what} {path} is missing")
    workdir.mkdir(parents=True, exist_ok=True)
    print(f"mapping: {design.name} onto {library.name}", flush=True)

    # Write the script for this library
    stem = library.stem
    script = workdir / f"{stem}.ys"
    log = workdir / f"{stem}.log"
    netlist = workdir / f"{stem}.json"
    for old in (log, netlist):
        old.unlink(missing_ok=True)
    script.write_text(_fill(SCRIPT.read_text(), {"design": design, "liberty": library, "netlist": netlist}))

    # Run Yosys and read its log
    status, output = _run(script, log, workdir)
    lines = log.read_text(errors="replace").splitlines() if log.is_file() else []
    logged = set(lines)
    lines += [line for line in output.splitlines() if line not in logged]
    if status != 0:
        errors = [line for line in lines if line.startswith("ERROR")]
        reason = errors[0] if errors else f"yosys exited with status {status}"
        raise MappingError(f"{library.name}: {reason}\n{_tail(lines)}")
    warnings = _warnings(lines)
    if warnings:
        listed = "\n".join(dict.fromkeys(warnings))
        raise MappingError(f"{library.name}: Yosys warned while mapping:\n{listed}\n{_tail(lines)}")

    # Check every instance against the library
    counts = _netlist_cells(netlist, library)
    if not counts:
        raise MappingError(f"{library.name}: the mapped netlist holds no cells\n{_tail(lines)}")
    foreign = sorted(set(counts) - _library_cells(library))
    if foreign:
        raise MappingError(f"{library.name}: the netlist holds cell types that the library does not define: {', '.join(foreign)}")

    summary = ", ".join(f"{count} {name}" for name, count in sorted(counts.items()))
    print(f"mapping: {library.name}: {sum(counts.values())} cells ({summary})", flush=True)
    return dict(sorted(counts.items()))


def map_all(folder, design_path, workdir):
    """Cell counts for every ketline_hd__*.lib in a folder; any failure fails the whole."""
    folder = Path(folder)
    libraries = sorted(folder.glob("ketline_hd__*.lib")) if folder.is_dir() else []
    if not libraries:
        raise MappingError(f"there is no ketline_hd__*.lib in {folder}")

    results, failures = {}, []
    for library in libraries:
        try:
            results[library.name] = map_design(library, design_path, Path(workdir) / library.stem)
        except MappingError as error:
            print(f"mapping: {library.name} FAILED", flush=True)
            failures.append(str(error))
    if failures:
        raise MappingError(f"{len(failures)} of {len(libraries)} libraries failed to map:\n\n" + "\n\n".join(failures))
    return results
