"""Writes doc/datasheet.md from a sign-off run's own outputs and the recorded make-target runs.

The run is a project tree in which `signoff run` has left build/signoff/NAME/ for each configuration.
"""

import argparse
import csv
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATIONS = ["vco_core", "reimon"]
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# benches whose figures come from no circuit netlist
NOT_NETLISTS = {"model": "model", "logic": "RTL in Icarus on the model", "flow": "routed logic"}

# macro ports that no logic port drives or reads
MACRO_DIRECTIONS = {"ref": "in", "fb": "out", "clk_out": "out", "vdd": "supply", "vss": "supply"}
MACRO_DESCRIPTIONS = {"ref": "50 MHz reference clock", "vdd": "1.2 V supply", "vss": "ground"}

# words written after a row's worst value, for what the row's bench leaves out
CHAIN_WITHOUT_PUMP = ("oscillator chain without the charge pump; the pump's coupling of the supply ripple onto vctrl "
                      "is not included")
ROW_NOTES = {
    "period_jitter": "fails at slow transistors, 1.14 V, -40 C, which the ripple bench does not run; " + CHAIN_WITHOUT_PUMP,
    "period_jitter_stretch": CHAIN_WITHOUT_PUMP,
}

PLOTS = [
    ("plots/tuning.png", "Tuning curves of every band at the typical, slow and fast corners, on each corner's own taps "
     "(`doc/plots/tuning.py`, benches/ring_taps.sp run by hand on 2ff7c2c with the merged extraction of vco_core). "
     "The shaded band is 300 to 600 MHz and the lock window T12 to T20."),
    ("plots/lock.png", "Lock transient of the loop bench's settling run at N = 12 (`doc/plots/lock.py` on the loop "
     "bench's folder of `signoff run signoff/reimon.toml --release` on 868d30a, typical corner), from the preset with "
     "the feedback 2 ns late. The shaded band is the row's 100 ps."),
    ("plots/phase_noise.png", "Output phase noise at 600 MHz split by source, closed loop (`doc/plots/phase_noise.py` "
     "on the model bench's folder of `signoff run signoff/reimon.toml --release` on 868d30a, typical corner). The "
     "divider and the reference are taken as noiseless."),
    ("plots/vco_core_layout.png", "Plan view of the drawn vco_core (`make layout-plot`, committed with 9b9add1, "
     "the last change of layout/vco_core.py)."),
]


class DatasheetError(Exception):
    pass


def need(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path


# sign-off outputs

def read_table(path):
    lines = need(path).read_text().splitlines()
    if len(lines) < 2 or lines[0] != TABLE_HEADER or lines[1] != "|---" * 8 + "|":
        raise DatasheetError(f"{path}: not a sign-off specification table")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line)]
        if len(cells) != 10 or cells[0] or cells[-1]:
            raise DatasheetError(f"{path}:{number}: unparsed line")
        about, limit, worst, unit, where, least, greatest, status = cells[1:-1]
        rows.append({"about": about, "limit": limit, "worst": worst, "unit": unit, "where": where, "status": status})
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def read_values(path):
    with open(need(path), newline="") as stream:
        reader = csv.reader(stream)
        if next(reader, None) != VALUES_HEADER:
            raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
        values = {}
        for number, line in enumerate(reader, 2):
            if len(line) != 5:
                raise DatasheetError(f"{path}:{number}: unparsed line")
            name, where, value, unit, netlist = line
            try:
                value = float(value)
            except ValueError as error:
                raise DatasheetError(f"{path}:{number}: unparsed value {value!r}") from error
            if netlist not in ("layout", "schematic", "configured"):
                raise DatasheetError(f"{path}:{number}: unknown netlist {netlist!r}")
            values.setdefault(name, []).append({"where": where, "value": value, "unit": unit, "netlist": netlist})
    return values


def read_report(path):
    try:
        report = json.loads(need(path).read_text())
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        return {"verdict": report["verdict"], "release": report["release"], "version": report["version"],
                "figures": report["figures"], "checks": report["checks"], "items": items}
    except (KeyError, TypeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: unread report ({error!r})") from error


def read_configuration(run, name):
    """Spec rows, benches and cells of a configuration with its included limits files."""
    merged = {"spec": [], "bench": [], "cell": [], "library": {}}
    pending = [need(run / "signoff" / f"{name}.toml")]
    while pending:
        path = pending.pop(0)
        try:
            data = tomllib.loads(need(path).read_text())
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from error
        included = data.get("include", [])
        pending += [run / entry for entry in ([included] if isinstance(included, str) else included)]
        for key in ("spec", "bench", "cell"):
            merged[key] += data.get(key, [])
        merged["library"].update(data.get("library", {}))
    return merged


def read_pending(run):
    rows = {}
    for number, line in enumerate(need(run / "signoff/pending").read_text().splitlines(), 1):
        if not line.strip():
            continue
        found = re.match(r"^(\S+)\s+(\S.*)$", line)
        if not found:
            raise DatasheetError(f"signoff/pending:{number}: unparsed line")
        rows[found.group(1)] = found.group(2)
    return rows


def run_commit(run, given):
    if given:
        return given, "given to the generator"
    try:
        commit = subprocess.run(["git", "-C", str(run), "rev-parse", "--short", "HEAD"], check=True,
                                capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(run), "status", "--porcelain", "--untracked-files=no"],
                                 check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"no commit given and none read from git in {run}") from error
    if changed:
        raise DatasheetError(f"{run} has changes to tracked files, so its commit does not name the run")
    return commit, "read from git in the run's folder"


# rows

def bench_cells(run, configuration, bench):
    """Cells that a bench instantiates: its cell list, or the library cells its deck instantiates."""
    if "cell" in bench:
        return set([bench["cell"]] if isinstance(bench["cell"], str) else bench["cell"])
    if "deck" not in bench:
        return set()
    library = set(configuration["library"].get("cells", []))
    found = set()
    for line in need(run / bench["deck"]).read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            found |= {word for word in words[1:] if "=" not in word} & library
    return found


def source(run, configuration, row, values):
    bench_name = row["figure"].split(".")[0]
    if bench_name in NOT_NETLISTS:
        return NOT_NETLISTS[bench_name]
    benches = {bench["name"]: bench for bench in configuration["bench"]}
    if bench_name not in benches:
        raise DatasheetError(f"row {row['name']}: no bench {bench_name}")
    netlists = {value["netlist"] for value in values}
    if netlists == {"layout"}:
        return "extracted"
    drawn = {cell["name"] for cell in configuration["cell"] if "layout" in cell or "extracted" in cell}
    cells = bench_cells(run, configuration, benches[bench_name])
    if netlists <= {"schematic"}:
        return "schematic and extracted core" if cells & drawn else "schematic"
    raise DatasheetError(f"row {row['name']}: netlists {sorted(netlists)} of bench {bench_name}")


def corner_words(where):
    words = re.sub(r"\s*\btemp=(\S+)", r", \1 C", where)
    return re.sub(r"\b(\w+)=(\S+)", r"\1 \2", words)


def configuration_rows(run, outputs, name, commit, pending):
    folder = outputs / name
    table = read_table(folder / "spec/table.md")
    values = read_values(folder / "spec/values.csv")
    report = read_report(folder / "report.json")
    configuration = read_configuration(run, name)

    by_text = {}
    for row in configuration["spec"]:
        by_text.setdefault(row.get("about") or row["name"], []).append(row)
    if len(table) != len(configuration["spec"]):
        raise DatasheetError(f"{name}: {len(table)} rows in the table, {len(configuration['spec'])} in the configuration")
    unknown = set(values) - {row["name"] for row in configuration["spec"]}
    if unknown:
        raise DatasheetError(f"{name}: values of rows not in the configuration: {', '.join(sorted(unknown))}")

    rows = []
    for line in table:
        matches = by_text.get(line["about"])
        if not matches:
            raise DatasheetError(f"{name}: table row {line['about']!r} is in no configuration row")
        row = matches.pop(0)
        measured = values.get(row["name"], [])
        if bool(measured) != bool(line["worst"]):
            raise DatasheetError(f"{name}: row {row['name']} has a worst value but no values, or values but none")
        if measured and not any(f"{value['value']:.5g}" == line["worst"] for value in measured):
            raise DatasheetError(f"{name}: worst {line['worst']} of row {row['name']} is none of its values")
        item = report["items"].get(row["name"])
        if item is None and not row.get("stretch"):
            raise DatasheetError(f"{name}: report.json has no spec item {row['name']}")
        key = next((key for key in (f"{name}:spec:{row['name']}", f"{name}:spec:*") if key in pending), None)
        if item is not None and "pending" in item and key is None:
            raise DatasheetError(f"{name}: row {row['name']} is pending in the report but not in signoff/pending")
        status = line["status"]
        if key and item is not None and item["status"] != "pass":
            status = f"{status}, open" if measured else "not measured, open"
        rows.append({
            "configuration": name, "name": row["name"], "about": line["about"], "limit": line["limit"],
            "worst": line["worst"] or "", "unit": line["unit"], "where": corner_words(line["where"]),
            "source": source(run, configuration, row, measured), "status": status, "commit": commit,
            "open": pending.get(key) if key and item is not None and item["status"] != "pass" else None,
            "fault": item["text"] if item is not None and not measured else "",
            "failed": item["text"] if item is not None and item["status"] != "pass" and not key else None,
        })
    return rows, report


# documents of this tree

def markdown_tables(path, heading):
    """The tables under a heading of a document, each a list of rows of cells."""
    text = need(path).read_text()
    found = re.search(rf"^(#+) {re.escape(heading)}\n(.*?)(?=^#+ |\Z)", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise DatasheetError(f"{path.name} has no section {heading}")
    tables, current = [], None
    for line in found.group(2).splitlines():
        if line.startswith("|"):
            cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
            if current is None:
                current = [cells]
                tables.append(current)
            elif not all(re.fullmatch(r"-+", cell) for cell in cells):
                current.append(cells)
        else:
            current = None
    if not tables:
        raise DatasheetError(f"{path.name}, section {heading}: no table")
    return tables


def logic_ports():
    source_text = need(ROOT / "logic/reimon_logic.sv").read_text()
    header = re.search(r"module reimon_logic\s*\((.*?)\);", source_text, re.DOTALL)
    if not header:
        raise DatasheetError("logic/reimon_logic.sv: no module reimon_logic")
    ports = []
    for match in re.finditer(r"^\s*(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", header.group(1), re.MULTILINE):
        direction, top, name = match.groups()
        ports.append((name, "in" if direction == "input" else "out", int(top or 0) + 1))
    table = markdown_tables(ROOT / "doc/logic.md", "Ports of reimon_logic")[0]
    if table[0] != ["Port", "Direction", "Width", "Description"]:
        raise DatasheetError("the logic document's port table has other columns")
    documented = {cells[0]: cells for cells in table[1:]}
    result = []
    for name, direction, width in ports:
        if name not in documented:
            raise DatasheetError(f"logic port {name} is not in the logic document")
        _, listed_direction, listed_width, description = documented.pop(name)
        if (listed_direction, listed_width) != (direction, str(width)):
            raise DatasheetError(f"logic port {name}: {direction} {width} in the source, "
                                 f"{listed_direction} {listed_width} in the logic document")
        result.append((name, direction, width, description))
    if documented:
        raise DatasheetError(f"ports in the logic document but not in the source: {', '.join(documented)}")
    return result


def signal_descriptions():
    descriptions = {}
    for cells in markdown_tables(ROOT / "doc/interfaces.md", "Signals")[0][1:]:
        for name in cells[0].split(","):
            descriptions[re.sub(r"\[.*\]", "", name.strip())] = cells[1]
    return descriptions


def macro_ports(logic):
    text = need(ROOT / "analog/pll.sp").read_text()
    found = re.search(r"^\.subckt pll (.*?)\n(?!\+)", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise DatasheetError("analog/pll.sp: no subcircuit pll")
    names = found.group(1).replace("\n+", " ").split()
    buses = {}
    for name in names:
        bit = re.fullmatch(r"([a-z_]+?)(\d)", name)
        base = bit.group(1) if bit and bit.group(1) in {port[0] for port in logic} else name
        buses.setdefault(base, []).append(name)
    logic_direction = {name: direction for name, direction, _, _ in logic}
    logic_description = {name: description for name, _, _, description in logic}
    signals = signal_descriptions()
    result = []
    for base, bits in buses.items():
        if base in logic_direction:
            direction = "in" if logic_direction[base] == "out" else "out"
        elif base in MACRO_DIRECTIONS:
            direction = MACRO_DIRECTIONS[base]
        else:
            raise DatasheetError(f"macro port {base} has no direction")
        description = signals.get(base) or logic_description.get(base) or MACRO_DESCRIPTIONS.get(base)
        if not description:
            raise DatasheetError(f"macro port {base} has no description")
        label = f"{base}[{len(bits) - 1}:0]" if len(bits) > 1 else base
        result.append((label, direction, description))
    return result


def blocks():
    text = need(ROOT / "analog/pll.sp").read_text()
    found = re.findall(r"^x\w+ .* (\w+)$", text.split(".ends")[0], re.MULTILINE)
    if not found:
        raise DatasheetError("analog/pll.sp: no instances")
    return found


def read_recorded(path):
    try:
        runs = tomllib.loads(need(path).read_text()).get("run", [])
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error
    if not runs:
        raise DatasheetError(f"{path}: no [[run]] entry")
    for run in runs:
        missing = [key for key in ("name", "command", "commit", "corner", "figures", "note") if key not in run]
        if missing:
            raise DatasheetError(f"{path}: run {run.get('name', '?')} lacks {', '.join(missing)}")
        for figure, entry in run["figures"].items():
            if not isinstance(entry, dict) or set(entry) != {"value", "unit"}:
                raise DatasheetError(f"{path}: figure {figure} of run {run['name']} is not {{value, unit}}")
    return runs


def recorded_figure(runs, name, figure):
    found = [run["figures"][figure] for run in runs if run["name"] == name and figure in run["figures"]]
    if len(found) != 1:
        raise DatasheetError(f"recorded runs: no single run {name} with figure {figure}")
    return found[0]


# writing

def cell(text):
    return str(text).replace("|", r"\|")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(value) for value in row) + " |" for row in rows]
    return lines


def worst_cell(row):
    worst = row["worst"] or "none"
    return f"{worst}; {ROW_NOTES[row['name']]}" if row["name"] in ROW_NOTES else worst


def number(value, digits=4):
    return f"{value:,.{digits}g}" if abs(value) < 10 ** digits else f"{value:,.0f}"


def write(run, outputs, commit, how, names, recorded_path, out, release_label):
    pending = read_pending(run)
    rows, reports = [], {}
    for name in names:
        found, reports[name] = configuration_rows(run, outputs, name, commit, pending)
        rows += found
    runs = read_recorded(recorded_path)
    logic = logic_ports()
    macro = macro_ports(logic)
    for path, _ in PLOTS:
        need(out.parent / path)

    lines = [
        f"Generated by `doc/datasheet.py` from the sign-off run of {commit} ({how}; configurations "
        f"{', '.join(names)}{release_label}) and `doc/recorded_runs.toml`. Do not edit it by hand.",
        "",
        "# Reimon datasheet",
        "",
        "Reimon is a per-tile integer-N clock generator on IHP SG13G2 at 1.2 V. From a 50 MHz reference it gives "
        "300 to 600 MHz with divide ratios N = 6 to 12. The oscillator is a three-stage inverter ring on its own "
        "regulator, whose reference is the loop filter voltage vctrl, with eight overlapping bands chosen by a "
        "3-bit code. The logic calibrates a band and a pump trim code for every ratio and stores them, so a ratio "
        "change presets the loop near its lock point, and a monitor counts the ring clock at any time.",
        "",
        "## Sign-off",
        "",
    ]
    verdicts = []
    for name in names:
        report = reports[name]
        failing = [check for check, result in report["checks"].items() if result["status"] in ("fail", "error")]
        open_ = [check for check, result in report["checks"].items() if result["status"] == "open"]
        verdicts.append([name, report["verdict"], "yes" if report["release"] else "no", report["version"],
                         ", ".join(failing) or "none", ", ".join(open_) or "none"])
    lines += table(["Configuration", "Verdict", "Release", "signoff", "Checks failed", "Checks open"], verdicts)
    lines += [
        "",
        "Only SIGNOFF PASS is signed off. A release run lets no pending row stand except one recorded as out of reach, "
        "so an open row fails its check there.",
        "",
        "## Specification",
        "",
        f"Every row as the run's own table gives it, worst value over its corners. The run column is the commit that "
        f"the sign-off ran on. Source says what was simulated: \"schematic\" is the SPICE netlists of the blocks with "
        f"their wire-load estimates, \"schematic and extracted core\" the same with vco_core from its extraction, "
        f"\"extracted\" the drawn core alone, and \"model\" the sampled loop model built from block runs at the "
        f"same corner.",
        "",
    ]
    lines += table(["Configuration", "Row", "Parameter", "Limit", "Worst", "Unit", "Corner", "Source", "Status", "Run"],
                   [[row["configuration"], row["name"], row["about"], row["limit"], worst_cell(row),
                     row["unit"], row["where"], row["source"], row["status"], row["commit"]] for row in rows])

    failed = [row for row in rows if row["failed"] is not None]
    if failed:
        lines += ["", "## Failed rows", "", "These rows failed in this run and are not on the pending list.", ""]
        lines += table(["Row", "Status", "Report"], [[row["name"], row["status"], row["failed"]] for row in failed])

    unmet = [row for row in rows if row["open"] is not None]
    lines += ["", "## Open rows", ""]
    if unmet:
        lines += ["These rows are unmet in this run and stand on the pending list with the reason below.", ""]
        lines += table(["Row", "Worst", "Reason and figures"],
                       [[row["name"], f"{row['worst']} {row['unit']}".strip() if row["worst"]
                         else f"not measured: {row['fault']}",
                         row["open"]] for row in unmet])
    else:
        lines += ["No row of this run is open."]
    spec_keys = {f"{row['configuration']}:spec:{row['name']}" for row in rows}
    others = [(key, text) for key, text in pending.items() if ":" not in key]
    lines += ["", "Items of the pending list at the run's commit that are not specification rows:", ""]
    lines += table(["Item", "State"], others) if others else ["none"]
    stray = [key for key in pending if ":spec:" in key and key.split(":")[0] in names and key not in spec_keys]
    if stray:
        raise DatasheetError(f"pending rows that name no row of the run: {', '.join(stray)}")

    lines += ["", "## Recorded runs", "",
              "Runs made on request by a make target or `signoff sim`, whose figures stand in the project's documents.", ""]
    lines += table(["Run", "Command", "Commit", "Corner", "Figures", "Note"],
                   [[run["name"], f"`{run['command']}`", run["commit"], run["corner"],
                     ", ".join(f"{figure} {entry['value']:g} {entry['unit']}".strip()
                               for figure, entry in run["figures"].items()), run["note"]] for run in runs])

    lines += ["", "## Pins", "", "### Analog macro (pll)", ""]
    lines += table(["Pin", "Direction", "Description"], macro)
    lines += ["", "### Logic (reimon_logic)", ""]
    lines += table(["Pin", "Direction", "Width", "Description"], logic)

    lines += ["", "## Operating modes", ""]
    lines += MODES
    startup = markdown_tables(ROOT / "doc/logic.md", "Start-up")[0]
    lines += ["", "Start-up, as the logic document gives it:", ""]
    lines += table(startup[0], startup[1:])

    lines += ["", "## Registers", "",
              "The bus is synchronous to clk_ref. A write takes effect on the rising edge where `we` is high, and "
              "read data appears one cycle after the address.", ""]
    registers, fields = markdown_tables(ROOT / "doc/logic.md", "Registers")[:2]
    lines += table(registers[0], registers[1:]) + [""] + table(fields[0], fields[1:])

    lines += ["", "## Area and power by block", ""]
    lines += area_power(reports, rows, runs)

    lines += ["", "## Plots", ""]
    for path, caption in PLOTS:
        lines += [f"![{Path(path).stem}]({path})", "", caption, ""]
    out.write_text("\n".join(lines).rstrip() + "\n")


MODES = [
    "| Mode | Entered by | Function |",
    "|---|---|---|",
    "| calibration | CONTROL.enable at start-up, or CONTROL.calibrate while running | the loop is opened, every band is "
    "counted at T12, T16 and T20, and each ratio gets its band, tap, pump trim and gain count (Logic, section Calibration) |",
    "| running | the end of loop closure | the loop is closed, lock is declared after 64 comparisons inside the lock "
    "window, and the stored tap follows the filter's C1 plate (Logic, sections Lock and Tap tracking) |",
    "| ratio change | a RATIO write while running | the loop is opened, the ratio's stored codes are loaded, the filter "
    "is preset and the loop closed again 22 reference cycles after the write (Logic, section Loop closure and ratio change) |",
    "| self-test | CONTROL.self_test while running | every band is counted at T0 and T31 into the band-edge store, "
    "read through EDGE_INDEX and EDGE_COUNT, and the loop closes again (Logic, section Self-test) |",
    "| monitor | always, locked or not | mon_clk, the ring over 8, is counted over windows of 256 reference cycles into "
    "COUNT (32N for a correct ring), and deviation is set beyond 2 counts (Monitor, section Counter) |",
    "| off | CONTROL.enable cleared | every block is switched off at once and the stored codes are kept |",
]


def row_figure(report, rows, name, configuration):
    """A row's worst figure from the report, or words for a row that the run did not measure."""
    row = next((row for row in rows if row["configuration"] == configuration and row["name"] == name), None)
    if report is None:
        return None, f"the {configuration} configuration is not part of this run"
    if row is None:
        raise DatasheetError(f"the {configuration} run has no row {name}")
    if f"spec.{name}" in report["figures"]:
        return report["figures"][f"spec.{name}"], None
    if row["worst"]:
        raise DatasheetError(f"the {configuration} report has no figure spec.{name}")
    return None, "not measured in this run (see the failed rows)"


def area_power(reports, rows, runs):
    vco = reports.get("vco_core")
    logic_area = recorded_figure(runs, "flow", "cell_area_um2")
    flow_run = next(run for run in runs if run["name"] == "flow")
    if vco is not None and "vco_core.area_um2" not in vco["figures"]:
        raise DatasheetError("the vco_core report has no figure vco_core.area_um2")
    macro_power, macro_words = row_figure(reports.get("reimon"), rows, "power", "reimon")
    logic_power, logic_words = row_figure(reports.get("reimon"), rows, "logic_power", "reimon")

    table_rows = []
    for block in blocks():
        if block == "vco_core":
            area = f"{number(vco['figures']['vco_core.area_um2'])} um² (vco_core sign-off, from its layout)" if vco \
                else "drawn; the vco_core configuration is not part of this run"
        else:
            area = "not drawn"
        table_rows.append([block, area, "not measured by block"])
    table_rows.append(["logic", f"{number(logic_area['value'])} {logic_area['unit']} of cells (recorded flow run, "
                       f"{flow_run['commit']})", f"row logic_power {logic_words}" if logic_words
                       else f"{number(logic_power)} mW (row logic_power)"])
    lines = table(["Block", "Area", "Power"], table_rows) + [""]
    if macro_words:
        lines.append(f"The analog macro's power as a whole (row power) is {macro_words}.")
        recorded = [run for run in runs if "power_mw" in run["figures"] and run["name"] == "loop"]
        for run in recorded:
            power = run["figures"]["power_mw"]
            lines.append(f"The recorded run {run['name']} (`{run['command']}` on {run['commit']}, {run['corner']}) "
                         f"measured {number(power['value'])} {power['unit']}.")
        lines = lines[:-len(recorded) - 1] + [" ".join(lines[-len(recorded) - 1:])]
    else:
        lines.append(f"The analog macro takes {number(macro_power)} mW as a whole (row power, locked at 600 MHz with "
                     f"the monitor running, typical corner).")
    lines += [" ".join([lines.pop(), "No specification row measures the power of a single analog block, so the "
                        "sign-off's outputs give the analog blocks none of their own."]),
              "", "Only vco_core is drawn. The other analog blocks have no layout, so their area is not known."]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="project tree in which the sign-off ran")
    parser.add_argument("--outputs", type=Path, help="folder of the configurations' outputs (default: RUN/build/signoff)")
    parser.add_argument("--commit", help="commit that the sign-off ran on (default: read from git in the run)")
    parser.add_argument("--configuration", action="append", choices=CONFIGURATIONS,
                        help="configurations to take (default: all)")
    parser.add_argument("--recorded", type=Path, default=ROOT / "doc/recorded_runs.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/datasheet.md")
    arguments = parser.parse_args()
    names = arguments.configuration or CONFIGURATIONS
    try:
        commit, how = run_commit(arguments.run, arguments.commit)
        outputs = arguments.outputs or arguments.run / "build/signoff"
        reports = {name: read_report(outputs / name / "report.json") for name in names}
        release = {report["release"] for report in reports.values()}
        label = "; signoff run --release" if release == {True} else "" if release == {False} else "; release mixed"
        write(arguments.run, outputs, commit, how, names, arguments.recorded, arguments.out, label)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
