import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..devices import spice
from ..devices.sweep import cores
from ..files import read_toml
from ..kit import kit_root
from . import plot

INSTANCE = "xdut"
BIAS_NODE = "ibias"  # the bench's own node, fed by its IBIAS source

# Bias, source and buffer nets of the pump. The switch drive's nets follow the controls and settle in a
# few iterations, so they are left to the solver.
NETS = ("vcn", "vcp", "vgp", "dno", "upo", "dummy", "tn", "tp", "a1", "a2", "b1", "c1", "c2", "x")

# The kit's corner libraries set this oxide factor to a different value in each process corner, so a deck
# can tell its corner while the netlist is read
PROCESS_PARAMETER = "sg13g2_hv_pmos_toxo"


class SolutionError(RuntimeError):
    pass


def nodes():
    return [BIAS_NODE] + [f"{INSTANCE}.{net}" for net in NETS]


def process_factors(library=None):
    """The value of PROCESS_PARAMETER in each mos_<process> section of the kit's hv corner library."""
    path = Path(library) if library else kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"
    if not path.is_file():
        raise SolutionError(f"{path}: no such file")
    factors, section = {}, None
    for line in path.read_text().splitlines():
        opened = re.match(r"\s*\.lib\s+mos_(\w+)\s*$", line, re.IGNORECASE)
        if opened:
            section = opened.group(1)
            continue
        if re.match(r"\s*\.endl", line, re.IGNORECASE):
            section = None
            continue
        found = re.match(rf"\s*\.param\s+{PROCESS_PARAMETER}\s*=\s*(\S+)", line, re.IGNORECASE)
        if section and found and "mismatch" not in section:
            try:
                factors[section] = float(found.group(1))
            except ValueError:
                raise SolutionError(f"{path}: garbled line {line.strip()!r}") from None
    return factors


def supplies(limits):
    """Every supply that the limits run: the corners' own and those of each row's grid."""
    document = read_toml(limits, SolutionError)
    values = {corner["vdd"] for corner in document.get("corner", [])}
    for row in document.get("spec", []):
        grid = row.get("at", {}).get("vdd", [])
        values.update(grid if isinstance(grid, list) else [grid])
    if not values:
        raise SolutionError(f"{limits}: no supply in any corner or row")
    return sorted(float(value) for value in values)


def first_point(bench_text):
    """The swept source and the first value of the bench's first DC sweep."""
    control = re.search(r"^\.control\s*$(.*?)^\.endc\s*$", bench_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not control:
        raise SolutionError("the bench has no .control block")
    sweep = re.search(r"^dc\s+(\S+)\s+(\S+)", control.group(1), re.MULTILINE | re.IGNORECASE)
    if not sweep:
        raise SolutionError("the bench's control block runs no dc sweep")
    try:
        return sweep.group(1), float(sweep.group(2))
    except ValueError:
        raise SolutionError(f"the bench's first sweep starts at {sweep.group(2)!r}, not a number") from None


def deck(bench_text, corner, vdd, root):
    """The bench's circuit at one corner and supply, solved at the first point of its first sweep."""
    source, start = first_point(bench_text)

    # The solve starts from scratch, never from the stored file, so its result does not hang on the file
    # that it replaces and a missing file does not stop it
    bench_text = re.sub(r"^\.include\s+\S+\.nodeset\s*\n", "", bench_text, flags=re.MULTILINE | re.IGNORECASE)
    circuit = plot.deck(bench_text, dict(corner, vdd=vdd), root)
    control = "\n".join([".control", f"alter {source} dc={start}", "op", "print " + " ".join(f"v({node})" for node in nodes()),
                         ".endc"])
    return re.sub(r"^\.control\s*$.*?^\.endc\s*$", lambda _: control, circuit,
                  flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)


def voltages(output):
    found = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        name = name.strip().lower()
        if equals and name.startswith("v("):
            try:
                found[name[2:-1]] = float(value)
            except ValueError:
                raise SolutionError(f"garbled ngspice line {line!r}") from None
    missing = [node for node in nodes() if node not in found]
    if missing:
        raise SolutionError(f"ngspice printed no voltage of {', '.join(missing)}")
    return {node: found[node] for node in nodes()}


def solve(bench, limits, folder, root=None):
    """The stored operating point of every process corner, at its own temperature, and every supply."""
    root = Path(root or Path.cwd())
    text = Path(bench).read_text()
    chosen = plot.corners(limits)
    points = [(corner, vdd) for corner in chosen for vdd in supplies(limits)]

    def one(point):
        corner, vdd = point
        run_folder = Path(folder) / f"{corner['name']}_{vdd:g}"
        return corner["process"], vdd, corner["temp"], voltages(spice.run(deck(text, corner, vdd, root), run_folder, "solution"))

    with ThreadPoolExecutor(max_workers=cores()) as pool:
        return list(pool.map(one, points))


def _bounds(values):
    return [(low + high) / 2 for low, high in zip(values, values[1:])]


def _choice(variable, bounds, choices):
    """A nested ternary that picks choices[i] where variable lies between bounds[i - 1] and bounds[i]."""
    text = choices[-1]
    for bound, choice in reversed(list(zip(bounds, choices))):
        text = f"{variable} < {bound:.4g} ? {choice} : {text}"
    return f"({text})"


def write(results, factors, path, sources):
    """The nodeset file: one value of every stored node for each process corner and supply."""
    processes = sorted({process for process, _, _, _ in results}, key=lambda process: factors.get(process, 0.0))
    missing = [process for process in processes if process not in factors]
    if missing:
        raise SolutionError(f"the kit's corner library sets no {PROCESS_PARAMETER} for {missing}")
    if len({factors[process] for process in processes}) != len(processes):
        raise SolutionError(f"{PROCESS_PARAMETER} does not tell the corners {processes} apart")
    volts = sorted({vdd for _, vdd, _, _ in results})
    table = {(process, vdd): (temperature, values) for process, vdd, temperature, values in results}
    absent = [(process, vdd) for process in processes for vdd in volts if (process, vdd) not in table]
    if absent:
        raise SolutionError(f"no solution for {absent}")

    lines = [f"* pump_currents stored operating point: generated by buttress solution from {sources}, do not edit",
             "* Each analysis of the bench starts from these node voltages in place of gmin stepping. Solved",
             "* with UP on at the first point of the first sweep, at each corner's own temperature. The",
             f"* corner is told by the kit's {PROCESS_PARAMETER}, the supply by vdd.",
             "*"]
    for process in processes:
        temperature = table[(process, volts[0])][0]
        lines.append(f"* {process}: {PROCESS_PARAMETER} = {factors[process]:g}, {temperature} C, supplies "
                     + ", ".join(f"{vdd:g}" for vdd in volts) + " V")
    lines += ["", f".param solution_process = {{{PROCESS_PARAMETER}}}"]
    process_bounds = _bounds([factors[process] for process in processes])
    for node in nodes():
        per_process = [_choice("vdd", _bounds(volts), [f"{table[(process, vdd)][1][node]:.4f}" for vdd in volts])
                       for process in processes]
        lines.append(f".nodeset v({node})={{{_choice('solution_process', process_bounds, per_process)[1:-1]}}}")
    text = "\n".join(lines) + "\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
