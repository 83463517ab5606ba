import csv
import json
import re
from dataclasses import dataclass
from pathlib import Path

from .files import read_toml
from .kit import METAL1, METAL2, METAL3, METAL4, METAL5

TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"(met|missed)( \(stretch\))?")
STATISTIC = re.compile(r"3sigma of (\d+) samples")
PIN_LAYERS = {METAL1[0]: "Metal1", METAL2[0]: "Metal2", METAL3[0]: "Metal3", METAL4[0]: "Metal4",
              METAL5[0]: "Metal5"}
PIN, TEXT = 2, 25  # datatypes of the kit's pin shapes and labels
RUN_END = ".. end of run"  # the lines above it name the run and differ from run to run


class DatasheetError(RuntimeError):
    pass


@dataclass
class Point:
    corner: str
    conditions: dict
    statistic: str = ""


@dataclass
class Row:
    name: str
    about: str
    limit: str
    unit: str
    status: str
    stretch: bool
    locked: bool
    least: tuple
    typical: tuple
    greatest: tuple
    entries: list


# READING THE CONFIGURATION

def read_config(path):
    """A sign-off configuration with its included files, as {spec, corner, fault, cell} lists."""
    path = Path(path)
    config = read_toml(path, DatasheetError)
    included = config.get("include", [])
    included = [included] if isinstance(included, str) else included
    parts = [(config, False)] + [(read_toml(name, DatasheetError), True) for name in included]
    merged = {"spec": [], "corner": [], "fault": [], "cell": []}
    for part, locked in parts:
        for key in merged:
            for entry in part.get(key, []):
                merged[key].append(dict(entry, locked=locked) if key == "spec" else entry)
    if not merged["spec"]:
        raise DatasheetError(f"{path}: no [[spec]] row in it or its included files")
    if not merged["corner"]:
        raise DatasheetError(f"{path}: no [[corner]] in it or its included files")
    merged["name"] = config.get("name", path.stem)
    return merged


# READING THE RUN

def _cells(line):
    """The cells of one Markdown table line, with escaped bars kept in the text."""
    if not (line.startswith("|") and line.endswith("|")):
        return None
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [cell.strip().replace("\\|", "|") for cell in cells]


def read_table(path):
    """signoff's spec/table.md as [{about, limit, unit, status}] in its order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no spec table; run the whole sign-off first")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise DatasheetError(f"{path}: the table has no rows")
    if _cells(lines[0]) != TABLE_COLUMNS:
        raise DatasheetError(f"{path}: garbled header {lines[0]!r}, expected columns {', '.join(TABLE_COLUMNS)}")
    if not re.fullmatch(r"\|(\s*-+\s*\|)+", lines[1]) or lines[1].count("|") != len(TABLE_COLUMNS) + 1:
        raise DatasheetError(f"{path}: garbled rule line {lines[1]!r}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = _cells(line)
        if cells is None or len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}, line {number}: garbled row {line!r}")
        entry = dict(zip(TABLE_COLUMNS, cells))
        if not STATUS.fullmatch(entry["Status"]):
            raise DatasheetError(f"{path}, line {number}: status {entry['Status']!r} is not read")
        if not entry["Row"] or not entry["Limit"]:
            raise DatasheetError(f"{path}, line {number}: a row without its text or limit")
        rows.append({"about": entry["Row"], "limit": entry["Limit"], "unit": entry["Unit"],
                     "status": entry["Status"]})
    return rows


def read_values(path):
    """signoff's spec/values.csv as [(row, where, value, unit)] in its order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no values; run the whole sign-off first")
    with path.open(newline="") as handle:
        records = list(csv.reader(handle))
    if not records or records[0] != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: garbled header, expected columns {','.join(VALUE_COLUMNS)}")
    values = []
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{path}, line {number}: {len(record)} fields, expected {len(VALUE_COLUMNS)}")
        row, where, text, unit, netlist = record
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: {text!r} is not a number") from None
        if value != value:
            raise DatasheetError(f"{path}, line {number}: the value of {row} is not a number")
        if netlist != "layout":
            raise DatasheetError(f"{path}, line {number}: {row} was simulated on the {netlist} netlist, "
                                 "not on the layout's extraction")
        values.append((row, where, value, unit))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def read_run(folder):
    """The whole run's verdict, figures and record, from signoff's report and the release target's record."""
    folder = Path(folder)
    report_path = folder / "report.json"
    if not report_path.is_file():
        raise DatasheetError(f"{report_path}: no report; run the whole sign-off first")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as problem:
        raise DatasheetError(f"{report_path} is not valid JSON: {problem}") from None
    if report.get("verdict") != "PASS":
        raise DatasheetError(f"{report_path}: the run ended {report.get('verdict')}, not PASS")
    if report.get("not_run"):
        raise DatasheetError(f"{report_path}: the run left out {report['not_run']}, so it was not whole")
    record = read_toml(folder / "release.toml", DatasheetError)
    for key, kind in (("command", str), ("commit", str), ("changed_files", int)):
        if not isinstance(record.get(key), kind):
            raise DatasheetError(f"{folder / 'release.toml'}: no {key}")
    return report, record


# POINTS

def parse_where(text, corners):
    """One place of values.csv ('ss vlock=2.3', 'ff vdd=3.0, 3sigma of 40 samples') as a Point."""
    head, _, statistic = text.partition(",")
    words = head.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"place {text!r} names no corner of the configuration")
    corner = corners[words[0]]
    conditions = {"vdd": str(corner["vdd"]), "temp": str(corner["temp"])}
    for word in words[1:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise DatasheetError(f"place {text!r}: garbled condition {word!r}")
        conditions[key] = value
    statistic = statistic.strip()
    if statistic and not STATISTIC.fullmatch(statistic):
        raise DatasheetError(f"place {text!r}: statistic {statistic!r} is not read")
    return Point(words[0], conditions, statistic)


def describe(point, labels, side=""):
    """A point in words: corner, supply, temperature, then the bench's own conditions."""
    words = [point.corner]
    for key, value in point.conditions.items():
        form = labels.get(key)
        if form is None:
            raise DatasheetError(f"the datasheet source has no label for the condition {key}")
        words.append(form.format(value))
    text = ", ".join(words)
    if point.statistic:
        samples = STATISTIC.fullmatch(point.statistic).group(1)
        text += {"low": f", mean - 3 sigma of {samples} samples",
                 "high": f", mean + 3 sigma of {samples} samples",
                 "": f", mean of {samples} samples"}[side]
    return text


def summarise(name, values, corners, typical):
    """Least, typical and greatest of one row as (value, point, side), each with its place."""
    places = {}
    for where, value in values:
        places.setdefault(where, []).append(value)
    entries = []
    for where, found in places.items():
        point = parse_where(where, corners)
        expected = 2 if point.statistic else 1
        if len(found) != expected:
            raise DatasheetError(f"row {name} has {len(found)} values at {where!r}, expected {expected}")
        if point.statistic:
            entries += [(min(found), point, "low"), (max(found), point, "high")]
        else:
            entries.append((found[0], point, ""))
    least = min(entries, key=lambda entry: entry[0])
    greatest = max(entries, key=lambda entry: entry[0])

    # Typical is the point at the typical corner nearest the typical conditions, the first of a tie,
    # and for a Monte Carlo row the sample mean there
    at_corner = [entry for entry in entries if entry[1].corner == typical["corner"]]
    if not at_corner:
        raise DatasheetError(f"row {name} has no value at the typical corner {typical['corner']}")
    wanted = typical["conditions"]
    def distance(entry):
        conditions = entry[1].conditions
        return sum(conditions[key] != wanted.get(key) for key in conditions)
    nearest = min(at_corner, key=distance)
    if nearest[1].statistic:
        pair = [entry[0] for entry in at_corner if entry[1] is nearest[1]]
        nearest = (sum(pair) / 2, nearest[1], "")
    return least, nearest, greatest, entries


def rows(config, table, values):
    """Every row of the configuration with its table entry and its values."""
    corners = {corner["name"]: corner for corner in config["corner"]}
    typical = config["typical"]
    by_about = {}
    for entry in table:
        if entry["about"] in by_about:
            raise DatasheetError(f"the spec table holds {entry['about']!r} twice")
        by_about[entry["about"]] = entry
    by_name = {}
    for name, where, value, unit in values:
        by_name.setdefault(name, []).append((where, value, unit))
    known = {spec["name"] for spec in config["spec"]}
    strangers = sorted(set(by_name) - known)
    if strangers:
        raise DatasheetError(f"values.csv holds rows that the configuration does not: {', '.join(strangers)}")
    abouts = {spec.get("about", spec["name"]) for spec in config["spec"]}
    extra = sorted(set(by_about) - abouts)
    if extra:
        raise DatasheetError(f"the spec table holds rows that the configuration does not: {extra}")

    found = []
    for spec in config["spec"]:
        name = spec["name"]
        entry = by_about.get(spec.get("about", name))
        if entry is None:
            raise DatasheetError(f"row {name} is missing from the spec table")
        if name not in by_name:
            raise DatasheetError(f"row {name} is missing from values.csv")
        units = {unit for _, _, unit in by_name[name]}
        if units != {spec.get("unit", "")} or entry["unit"] != spec.get("unit", ""):
            raise DatasheetError(f"row {name}: unit {sorted(units)} in values.csv and {entry['unit']!r} in the "
                                 f"table, where the configuration gives {spec.get('unit', '')!r}")
        summary = summarise(name, [(where, value) for where, value, _ in by_name[name]], corners, typical)
        found.append(Row(name, entry["about"], entry["limit"], entry["unit"], entry["status"],
                         bool(spec.get("stretch")), spec["locked"], *summary))
    return found


# LAYOUT

def read_pins(gds, ports):
    """The block's outline and each port's pin as {port: (layer name, x0, y0, x1, y1)} in um."""
    import gdstk

    gds = Path(gds)
    if not gds.is_file():
        raise DatasheetError(f"{gds}: no layout")
    library = gdstk.read_gds(str(gds))
    tops = library.top_level()
    if len(tops) != 1:
        raise DatasheetError(f"{gds} has {len(tops)} top cells, expected one")
    top = tops[0]
    (x0, y0), (x1, y1) = top.bounding_box()
    pins = {}
    for label in top.labels:
        if label.texttype != TEXT or label.layer not in PIN_LAYERS or label.text not in ports:
            continue
        boxes = [polygon.bounding_box() for polygon in top.polygons
                 if (polygon.layer, polygon.datatype) == (label.layer, PIN) and polygon.contain(label.origin)]
        if not boxes:
            raise DatasheetError(f"{gds}: the label {label.text} lies on no {PIN_LAYERS[label.layer]} pin shape")
        (px0, py0), (px1, py1) = boxes[0]
        pins[label.text] = (PIN_LAYERS[label.layer], px0, py0, px1, py1)
    missing = [port for port in ports if port not in pins]
    if missing:
        raise DatasheetError(f"{gds}: no labelled pin for {', '.join(missing)}")
    return (x0, y0, x1, y1), pins


def draw_pins(outline, pins, path, title):
    """The outline to scale with every pin, and the pins enlarged beside it where they crowd."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    x0, y0, x1, y1 = outline
    figure, (whole, close) = plt.subplots(1, 2, figsize=(10, 5.6), gridspec_kw={"width_ratios": [1, 1]})
    for axes in (whole, close):
        axes.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, fill=False, linewidth=1.2))
        for _, px0, py0, px1, py1 in pins.values():
            axes.add_patch(Rectangle((px0, py0), px1 - px0, py1 - py0, color="tab:red"))
        axes.set_xlabel("x (um)")
        axes.set_ylabel("y (um)")
    whole.set_xlim(x0 - 10, x1 + 10)
    whole.set_ylim(y0 - 10, y1 + 10)
    whole.set_aspect("equal")
    whole.set_title(f"{title}, {x1 - x0:.1f} x {y1 - y0:.1f} um")

    # ENLARGED PINS
    left = min(pin[1] for pin in pins.values())
    right = max(pin[3] for pin in pins.values())
    bottom = min(pin[2] for pin in pins.values())
    top = max(pin[4] for pin in pins.values())
    margin = max(2.0, 0.15 * (right - left))
    close.set_xlim(left - margin, right + margin)
    for name, (_, px0, py0, px1, py1) in sorted(pins.items(), key=lambda item: item[1][1]):
        close.text((px0 + px1) / 2, top + 1, name, rotation=90, ha="center", va="bottom", fontsize=8)
    close.set_ylim(bottom - 5, top + 0.12 * (top - bottom) + 5)
    close.set_title("pins, x enlarged")
    whole.add_patch(Rectangle((left - margin, bottom - 5), right - left + 2 * margin, top - bottom + 10,
                              fill=False, linestyle="--", linewidth=0.8))
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path


def subcircuit_line(netlist, cell, ports):
    """The .subckt line of the cell, which must carry the configuration's ports in order."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise DatasheetError(f"{netlist}: no netlist")
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            if words[2:] != ports:
                raise DatasheetError(f"{netlist}: {cell} has ports {' '.join(words[2:])}, the configuration "
                                     f"{' '.join(ports)}")
            return " ".join(words)
    raise DatasheetError(f"{netlist}: no subcircuit {cell}")


def fault_text(patch):
    """A fault patch's opening paragraph, without its first words that call it a test bug."""
    patch = Path(patch)
    if not patch.is_file():
        raise DatasheetError(f"{patch}: no such fault patch")
    lines = []
    for line in patch.read_text().splitlines():
        if not line.strip() or line.startswith("--- "):
            break
        lines.append(line.strip())
    text = " ".join(lines)
    prefix = "Deliberate test bug:"
    if not text.startswith(prefix):
        raise DatasheetError(f"{patch}: does not begin by calling itself a deliberate test bug")
    return text[len(prefix):].strip()


def catcher(fault):
    if "fails" in fault:
        group, _, item = fault["fails"].partition(":")
        names = {"lvs": "LVS of {}", "drc": "DRC of {}", "pex": "extraction of {}", "spec": "row {}"}
        if group not in names:
            raise DatasheetError(f"fault {fault['name']}: check {fault['fails']} is not described")
        return names[group].format(item)
    if "command" in fault and "says" in fault:
        return f"``{fault['command']}``, which prints \"{fault['says']}\""
    raise DatasheetError(f"fault {fault['name']}: neither fails nor command and says")


# WRITING

def _table(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    text.append("")
    for line in [header] + lines:
        for index, cell in enumerate(line):
            text.append(f"   {'*' if index == 0 else ' '} - {cell}")
    return text + [""]


def points(row):
    """How many points a row was simulated at, and the samples at each for a Monte Carlo row."""
    places = {id(point): point for _, point, _ in row.entries}
    statistics = {point.statistic for point in places.values()}
    count = str(len(places))
    if statistics != {""}:
        samples = {STATISTIC.fullmatch(statistic).group(1) for statistic in statistics if statistic}
        count += f", {'/'.join(sorted(samples))} samples each"
    return count


def _plain(text):
    """Text with the characters that reStructuredText would take as markup escaped."""
    return re.sub(r"([|*`_\\])", r"\\\1", text)


def _number(value):
    return f"{value:.4g}"


def _heading(text, mark):
    return [text, mark * len(text), ""]


def write(source_path, run_folder, out, picture, quiet=False):
    """The datasheet from its source file and a whole passing run, and its pin picture."""
    source = read_toml(source_path, DatasheetError)
    for key in ("title", "config", "cell", "netlist", "layout", "example", "example_lead", "image", "function",
                "typical", "labels", "port", "condition", "limits"):
        if key not in source:
            raise DatasheetError(f"{source_path}: no {key}")
    config = read_config(source["config"])
    corners = {corner["name"]: corner for corner in config["corner"]}
    typical = dict(source["typical"])
    corner = typical.pop("corner", "tt")
    if corner not in corners:
        raise DatasheetError(f"{source_path}: typical corner {corner} is not a corner of the configuration")
    conditions = {"vdd": str(corners[corner]["vdd"]), "temp": str(corners[corner]["temp"])}
    conditions.update({key: str(value) for key, value in typical.items()})
    config["typical"] = {"corner": corner, "conditions": conditions}

    run_folder = Path(run_folder)
    report, record = read_run(run_folder)
    found = rows(config, read_table(run_folder / "spec" / "table.md"), read_values(run_folder / "spec" / "values.csv"))
    cell = next((entry for entry in config["cell"] if entry["name"] == source["cell"]), None)
    if cell is None:
        raise DatasheetError(f"{source['config']}: no [[cell]] {source['cell']}")
    ports = cell["ports"].split()
    outline, pins = read_pins(source["layout"], ports)
    area = report.get("figures", {}).get(f"{source['cell']}.area_um2")
    if not isinstance(area, (int, float)):
        raise DatasheetError(f"{run_folder / 'report.json'}: no figure {source['cell']}.area_um2")
    described_ports = [port["name"] for port in source["port"]]
    if sorted(described_ports) != sorted(ports):
        raise DatasheetError(f"{source_path}: ports {described_ports} differ from the cell's {ports}")
    notes = source.get("note", [])
    for note in notes:
        if not isinstance(note.get("row"), str) or not isinstance(note.get("text"), str):
            raise DatasheetError(f"{source_path}: a note needs a row and a text")
    stray = sorted({note["row"] for note in notes} - {row.name for row in found})
    if stray:
        raise DatasheetError(f"{source_path}: a note names {', '.join(stray)}, which the run does not hold")
    labels = source["labels"]
    example = Path(source["example"])
    if not example.is_file():
        raise DatasheetError(f"{example}: no example deck")

    # HEAD
    changed = record["changed_files"]
    state = "a clean tree" if changed == 0 else f"{changed} files changed from that commit"
    commit = f"commit {record['commit'][:12]} ({state})"
    if record["commit"] == "unknown":
        commit = "no git commit (the tree was not a checkout)"
    text = [f".. Generated by make datasheet (python -m buttress datasheet {source_path}) from the "
            f"spec/table.md, spec/values.csv and report.json of a whole run. Edit {source_path} or "
            "src/buttress/datasheet.py, never this file.", ""]
    text += _heading(f"{source['title']} datasheet", "=")
    text += [f"Generated from ``{record['command']}`` at {commit}, "
             f"which ended SIGNOFF {report['verdict']} under signoff {report.get('version', '')}"
             f"{' with the release bars' if report.get('release') else ''}.", "", RUN_END, ""]

    # FUNCTION
    text += source["function"].strip().splitlines() + [""]
    text += _heading("Ports", "-")
    text += _table(["Port", "Direction", "Function"],
                   [[port["name"], port["direction"], port["function"]] for port in source["port"]])

    # CONDITIONS
    text += _heading("Operating conditions", "-")
    text += _table(["Quantity", "Range"], [[entry["quantity"], entry["range"]] for entry in source["condition"]])
    text += ["Every row is simulated on the extraction of the layout at the corners below, each process "
             "corner at the supply and temperature that slow or speed it most. The Points column "
             "gives the number of corner and condition points at which the row was simulated, and for "
             "a Monte Carlo row its samples at each. Typical values are taken at "
             f"{describe(Point(corner, conditions), labels)}, or at the nearest point that the row simulates.",
             ""]
    names = {"wcs": "worst", "bcs": "best", None: "typical"}
    text += _table(["Corner", "MOS", "VDD", "Temperature", "Resistors", "Capacitors"],
                   [[entry["name"], entry["process"], f"{entry['vdd']} V", f"{entry['temp']} C",
                     names[entry.get("res")], names[entry.get("cap")]] for entry in config["corner"]])

    # SPECIFICATION
    def cell_text(summary):
        value, point, side = summary
        return f"{_number(value)} ({describe(point, labels, side)})"

    groups = [("Specification", "The rows of the specification, every one binding.",
               [row for row in found if row.locked]),
              ("Own rows", "Our own rows, binding as the specification's are.",
               [row for row in found if not row.locked and not row.stretch]),
              ("Goals", "Stretch rows, printed by every run and gating nothing.",
               [row for row in found if row.stretch])]
    for title, lead, members in groups:
        if not members:
            continue
        text += _heading(title, "-")
        text += [lead, ""]
        text += _table(["Row", "Limit", "Least", "Typical", "Greatest", "Points", "Status"],
                       [[f"{row.name}: {_plain(row.about)}", f"{row.limit} {row.unit}".strip(),
                         cell_text(row.least), cell_text(row.typical), cell_text(row.greatest), points(row),
                         row.status]
                        for row in members],
                       widths=[26, 10, 19, 19, 19, 7, 8])
        names = {row.name for row in members}
        for note in notes:
            if note["row"] in names:
                text += note["text"].strip().splitlines() + [""]

    # SWEEPS
    for sweep in source.get("sweep", []):
        text += _sweep(sweep, found, config, labels)

    # LAYOUT
    x0, y0, x1, y1 = outline
    text += _heading("Layout", "-")
    text += [f"The block is {x1 - x0:.2f} um wide and {y1 - y0:.2f} um high, with its origin at "
             f"({x0:.2f}, {y0:.2f}) um, and signoff measures its area as {area:,.0f} um2. Every port is a "
             "labelled pin shape, drawn over the whole length of its riser.", "",
             f".. image:: {source['image']}", f"   :alt: outline of {source['cell']} with its pins", ""]
    text += _table(["Port", "Layer", "x (um)", "y (um)"],
                   [[name, layer, f"{(px0 + px1) / 2:.2f}", f"{py0:.2f} to {py1:.2f}"]
                    for name, (layer, px0, py0, px1, py1) in sorted(pins.items(), key=lambda item: item[1][1])])

    # INSTANTIATION
    text += _heading("Instantiation", "-")
    text += [f"``make`` writes the subcircuit to {source['netlist']}, which calls the array subcircuits of "
             f"{', '.join(source.get('includes', []))}. Its line is:", "",
             "::", "", "   " + subcircuit_line(source["netlist"], source["cell"], ports), "",
             f"The deck below is {example}. It runs with the kit's .spiceinit in the working or the home folder "
             "and PDK_ROOT and PDK set, from a folder beside build/ (its includes are relative).", ""]
    text += source["example_lead"].strip().splitlines() + ["", ".. code-block:: spice", ""]
    text += ["   " + line if line else "" for line in example.read_text().splitlines()] + [""]

    # FAULTS
    text += _heading("Planted faults", "-")
    text += ["Every whole run plants each fault in a copy of the project and requires the check named here "
             "to fail on it.", ""]
    text += _table(["Fault", "What it plants", "Caught by"],
                   [[fault["name"], fault_text(fault["patch"]), catcher(fault)] for fault in config["fault"]])

    # LIMITS
    text += _heading("Known limits", "-")
    missed = [row for row in found if row.status.startswith("missed")]
    for row in missed:
        kind = ", a stretch row," if row.stretch else ""
        text.append(f"- {row.name}{kind} is missed: {_plain(row.about)} reads {_number(row.least[0])} "
                    f"to {_number(row.greatest[0])} {row.unit} against {row.limit}.")
    text += [f"- {line.strip()}" for line in source["limits"]] + [""]

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text))
    draw_pins(outline, pins, picture, source["cell"])
    if not quiet:
        print(f"{source['cell']}: datasheet {out}, {len(found)} rows, picture {picture}")
    return out


def _sweep(sweep, found, config, labels):
    """Rows of one bench at the typical corner across one condition, and each row's range over the corners."""
    for key in ("title", "lead", "across", "rows"):
        if key not in sweep:
            raise DatasheetError(f"a sweep of the datasheet source has no {key}")
    across = sweep["across"]
    chosen = [row for row in found if row.name in sweep["rows"]]
    missing = sorted(set(sweep["rows"]) - {row.name for row in chosen})
    if missing:
        raise DatasheetError(f"sweep {sweep['title']}: no rows {', '.join(missing)}")
    wanted = config["typical"]

    # One line per row and per setting of the conditions that the sweep does not cross
    lines = {}
    steps = set()
    for row in chosen:
        for value, point, side in row.entries:
            if point.statistic or across not in point.conditions:
                raise DatasheetError(f"sweep {sweep['title']}: row {row.name} is not a plain sweep of {across}")
            others = tuple((key, point.conditions[key]) for key in point.conditions
                           if key not in (across, "vdd", "temp"))
            line = lines.setdefault((row.name, others), {"row": row, "typical": {}, "values": []})
            line["values"].append(value)
            supply = all(point.conditions[key] == wanted["conditions"][key] for key in ("vdd", "temp"))
            if point.corner == wanted["corner"] and supply:
                step = point.conditions[across]
                if step in line["typical"]:
                    raise DatasheetError(f"sweep {sweep['title']}: row {row.name} has two typical values at "
                                         f"{across}={step}")
                line["typical"][step] = value
                steps.add(step)
    steps = sorted(steps, key=float)
    label = labels[across]
    table = []
    for (name, others), line in lines.items():
        row = line["row"]
        title = ", ".join([row.name] + [labels[key].format(value) for key, value in others])
        table.append([title, f"{row.limit} {row.unit}".strip()]
                     + [_number(line["typical"][step]) if step in line["typical"] else "" for step in steps]
                     + [f"{_number(min(line['values']))} to {_number(max(line['values']))}"])
    header = ["Row", "Limit"] + [f"{wanted['corner']}, {label.format(step)}" for step in steps] + ["All corners"]
    return _heading(sweep["title"], "-") + [sweep["lead"].strip(), ""] + _table(header, table)


def compare(built, committed):
    """0 where the committed datasheet equals the one just built below the lines that name the run."""
    texts = []
    for path in (Path(built), Path(committed)):
        if not path.is_file():
            raise DatasheetError(f"{path}: no datasheet")
        lines = path.read_text().splitlines()
        if RUN_END not in lines:
            raise DatasheetError(f"{path}: no line {RUN_END!r} after the run's lines")
        texts.append(lines[lines.index(RUN_END) + 1:])
    for number, (new, old) in enumerate(zip(*texts), start=1):
        if new != old:
            print(f"{committed} differs from the run's datasheet {built}, line {number} below the run's lines:\n"
                  f"  committed: {old}\n  this run:  {new}\nmake datasheet writes it again from this run")
            return 1
    if len(texts[0]) != len(texts[1]):
        print(f"{committed} has {len(texts[1])} lines below the run's lines, this run's datasheet {len(texts[0])}")
        return 1
    print(f"{committed} equals this run's datasheet below the run's lines")
    return 0
