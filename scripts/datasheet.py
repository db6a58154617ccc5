#!/usr/bin/env python3
"""Build the datasheet from signoff's tables, the benches' data files and the model."""

import argparse
import csv
import json
import re
import statistics
import string
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.measure import MeasurementError, read_figures, read_table  # noqa: E402
from lef_pins import LefError, NoMacro, pin_table, read_lef  # noqa: E402


class DatasheetError(Exception):
    pass


# configuration

def load_config(root, path, seen=None):
    """The configuration with its included files merged in, theirs first."""
    seen = set() if seen is None else seen
    file = root / path
    if not file.is_file():
        raise DatasheetError(f"no configuration {file}")
    if file in seen:
        raise DatasheetError(f"{file} includes itself")
    seen.add(file)
    with open(file, "rb") as handle:
        part = tomllib.load(handle)
    include = part.pop("include", [])
    config = {}
    for name in [include] if isinstance(include, str) else include:
        for key, value in load_config(root, name, seen).items():
            if key != "name":
                config[key] = value
    for key, value in part.items():
        if isinstance(value, list) and isinstance(config.get(key), list):
            config[key] = config[key] + value
        elif isinstance(value, dict) and isinstance(config.get(key), dict):
            config[key] = {**config[key], **value}
        else:
            config[key] = value
    config.setdefault("name", Path(path).stem)
    return config


def cell_views(config):
    """Library cells simulated from their schematics, and the cells with a layout."""
    library = config.get("library", {})
    schematic = set(library.get("cells", []))
    drawn = set()
    if library.get("layout"):
        drawn |= schematic
    for cell in config.get("cell", []):
        if cell.get("layout"):
            drawn.add(cell["name"])
        else:
            schematic.add(cell["name"])
    return schematic - drawn, drawn


# netlists

def spice_lines(text):
    """Logical lines of a SPICE file, continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instance_subckt(line):
    words = [word for word in line.split() if "=" not in word]
    return words[-1].lower() if len(words) > 1 else None


def read_netlist(path, root, seen, definitions, top):
    """Record each subcircuit's instances, following the project's own includes."""
    if path in seen:
        return
    seen.add(path)
    current = None
    for line in spice_lines(path.read_text()):
        word = line.split()[0].lower()
        if word == ".include":
            target = (root / line.split()[1].strip("'\"")).resolve()
            if target.is_file() and root.resolve() in target.parents:
                read_netlist(target, root, seen, definitions, top)
        elif word == ".subckt":
            current = line.split()[1].lower()
            definitions.setdefault(current, [])
        elif word == ".ends":
            current = None
        elif word.startswith("x"):
            name = instance_subckt(line)
            if name:
                (definitions[current] if current else top).append(name)


def bench_source(deck, root, config):
    """'extracted' where a deck reaches a drawn cell, with the cells that stay schematic."""
    schematic_cells, drawn_cells = cell_views(config)
    pattern = config.get("library", {}).get("schematic", "")
    definitions, top, seen = {}, [], set()
    deck_path = root / deck
    if not deck_path.is_file():
        raise DatasheetError(f"no deck {deck_path}")
    read_netlist(deck_path, root, seen, definitions, top)
    own = {cell["name"]: cell.get("schematic") for cell in config.get("cell", [])}
    for cell in schematic_cells:
        name = own.get(cell) or (pattern.replace("{cell}", cell) if pattern else None)
        file = root / name if name else None
        if file and file.is_file():
            read_netlist(file, root, seen, definitions, [])

    drawn, schematic, stack, visited = set(), set(), list(top), set()
    while stack:
        name = stack.pop()
        if name in visited:
            continue
        visited.add(name)
        if name in drawn_cells:
            drawn.add(name)
            continue
        if name in schematic_cells:
            schematic.add(name)
        stack += definitions.get(name, [])
    if drawn:
        rest = sorted(schematic)
        return "extracted" + (f" ({', '.join(rest)} schematic)" if rest else "")
    return "schematic"


COMMAND_SOURCES = {"model": "model", "logic": "RTL", "flow": "routed layout"}


def sources(config, root):
    result = {}
    for bench in config.get("bench", []):
        if "deck" in bench:
            result[bench["name"]] = bench_source(bench["deck"], root, config)
        else:
            result[bench["name"]] = COMMAND_SOURCES.get(bench["name"], "command")
    return result


# figures

def read_values(path):
    """values.csv: row -> list of (where, value)."""
    if not path.is_file():
        raise DatasheetError(f"no table {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value"}
        if not reader.fieldnames or not needed <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: row {line['row']} has no number: {line['value']!r}")
            values.setdefault(line["row"], []).append((line["where"], value))
    return values


def margin(value, low, high):
    """Distance to the nearer limit, negative when the value misses it."""
    margins = []
    if low is not None:
        margins.append(value - low)
    if high is not None:
        margins.append(high - value)
    return min(margins) if margins else None


def worst(entries, low, high):
    """The entry with the least margin, or the largest magnitude with no limit."""
    if not entries:
        return None
    if low is None and high is None:
        return max(entries, key=lambda entry: abs(entry[1]))
    return min(entries, key=lambda entry: margin(entry[1], low, high))


def at_corner(entries, corner):
    """Entries measured at one corner, mismatch statistics at that corner included."""
    return [entry for entry in entries if entry[0] == corner or entry[0].startswith(corner + ",")]


def typical_text(entries, low, high, unit, corner="tt_27"):
    """The row's figure at the typical corner, its worst there if it has several."""
    found = at_corner(entries, corner)
    if not found:
        return ""
    if low is None and high is None and len(found) > 1:
        values = [value for _, value in found]
        return f"{number(min(values))} to {number(max(values))} {unit}"
    return f"{number(worst(found, low, high)[1])} {unit}"


def number(value):
    if value is None:
        return ""
    if value == 0 or 1e-3 <= abs(value) < 1e3:
        return f"{value:.3g}"
    return f"{value:.4g}"


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    if high is not None:
        return f"at most {number(high)}"
    return "reported"


def read_pending(path):
    rows = {}
    if path.is_file():
        for line in path.read_text().splitlines():
            if line.strip():
                key, _, reason = line.partition(" ")
                rows[key] = reason.strip()
    return rows


def row_table(config, values, source_of, pending):
    """One line a row: limit, worst value and where, margin, source, status."""
    lines = ["| Row | Limit | Typical (tt_27) | Worst | Where | Margin | Source | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for spec in config.get("spec", []):
        name = spec["name"]
        bench = spec["figure"].split(".")[0]
        low, high = spec.get("min"), spec.get("max")
        unit = spec.get("unit", "")
        entry = worst(values.get(name, []), low, high)
        typical = typical_text(values.get(name, []), low, high, unit)
        stretch = spec.get("stretch", False)
        open_key = next((key for key in pending if key.endswith(f":spec:{name}")), None)
        if entry is None:
            status = "not measured" + (", pending" if open_key else "")
            value, where, room = "", "", ""
        else:
            room_value = margin(entry[1], low, high)
            value = f"{number(entry[1])} {unit}"
            where, room = entry[0], "" if room_value is None else f"{number(room_value)} {unit}"
            if room_value is None:
                status = "reported"
                found = [found_value for _, found_value in values[name]]
                value = f"{number(min(found))} to {number(max(found))} {unit}"
                where = "every corner run"
            else:
                status = ("met" if room_value >= 0 else "missed") + (" (stretch)" if stretch else "")
        label = spec.get("about", name)
        limit = limit_text(low, high) + (f" {unit}" if low is not None or high is not None else "")
        lines.append(f"| {label} ({name}) | {limit} | {typical} | {value} | {where} "
                     f"| {room} | {source_of.get(bench, 'no bench')} | {status} |")
    return "\n".join(lines)


def corner_table(config):
    lines = ["| Corner | Process | VDD | Temperature | Resistors and capacitors |",
             "|---|---|---|---|---|"]
    for corner in config.get("corner", []):
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V "
                     f"| {corner['temp']} °C | {corner.get('res', 'typical')} |")
    return "\n".join(lines)


def gain_table(spec_dir, corners):
    """Held output over the sample at each corner, from the settle bench's logs."""
    lines = ["| Corner | Gain | Against 0.5 |", "|---|---|---|"]
    for corner in corners:
        gain = read_figures(spec_dir / "settle" / corner / "run.log", ["gain"])["gain"]
        lines.append(f"| {corner} | {gain:.5f} | {100 * (gain / 0.5 - 1):+.2f}% |")
    return "\n".join(lines)


# integration

INTEGRATION_FIELDS = {"macro_size", "macro_pins", "macro_corners"}


def macro_of(configs):
    """The one configuration that measures the pins of a drawn cell with a LEF, and that cell."""
    found = [(config, cell) for config in configs for cell in config.get("cell", [])
             if cell.get("lef") and cell.get("layout")
             and any(bench["name"] == "pins" for bench in config.get("bench", []))]
    if not found:
        raise DatasheetError("no configuration measures the pins of a drawn cell with a LEF, "
                             "so the integration section has no macro")
    if len(found) > 1:
        names = ", ".join(f"{cell['name']} of {config['name']}" for config, cell in found)
        raise DatasheetError(f"more than one drawn cell with a LEF and a pins bench: {names}")
    return found[0]


def subckt_ports(path, name):
    if not path.is_file():
        raise DatasheetError(f"no schematic {path}")
    for line in spice_lines(path.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise DatasheetError(f"{path} has no subcircuit {name}")


def macro_lef(root, cell):
    paths = [cell["lef"]] if isinstance(cell["lef"], str) else cell["lef"]
    misses = []
    for path in paths:
        try:
            return read_lef(root / path, cell["name"])
        except NoMacro as error:
            misses.append(str(error))
    raise DatasheetError(" and ".join(misses) or f"{cell['name']} lists no LEF")


def report_figures(run_dir):
    path = run_dir / "report.json"
    if not path.is_file():
        raise DatasheetError(f"no report {path}")
    try:
        figures = json.loads(path.read_text()).get("figures")
    except (json.JSONDecodeError, AttributeError):
        raise DatasheetError(f"{path} is not a signoff report") from None
    if not isinstance(figures, dict):
        raise DatasheetError(f"{path} has no figures")
    return figures


def size_table(macro, area):
    lines = ["| Figure | Value | From |", "|---|---|---|",
             f"| Width | {macro.width:.2f} µm | LEF SIZE |",
             f"| Height | {macro.height:.2f} µm | LEF SIZE |",
             f"| Area | {macro.width * macro.height:,.0f} µm² | LEF SIZE |"]
    if area is not None:
        lines.append(f"| Area | {area:,.0f} µm² | signoff's LVS, {macro.name}.area_um2 |")
    return "\n".join(lines)


def corner_figures(spec_dir, bench, names, corners):
    return {corner: read_figures(spec_dir / bench / corner / "run.log", names) for corner in corners}


def integration(root, signoff_dir, configs, main_config, main_sources):
    """The macro's size, pins, pin capacitance and supply current, from its LEF and runs."""
    config, cell = macro_of(configs)
    macro = macro_lef(root, cell)
    ports = subckt_ports(root / cell.get("schematic", ""), cell["name"]) if cell.get("schematic") else []
    pins, inner = pin_table(macro, ports)
    if inner:
        more = "1 more pin rectangle" if inner == 1 else f"{inner} more pin rectangles"
        pins += (f"\n\nOnly the rectangles that reach the boundary are listed. The LEF holds {more} "
                 "inside the macro, because Magic writes the whole of each pin's net under its PIN.")

    run_dir = root / signoff_dir / config["name"]
    area = report_figures(run_dir).get(f"{cell['name']}.area_um2")
    if area is not None and not isinstance(area, (int, float)):
        raise DatasheetError(f"{run_dir / 'report.json'}: {cell['name']}.area_um2 is not a number: {area!r}")
    macro_sources = sources(config, root)
    if "pd" not in macro_sources:
        raise DatasheetError(f"{config['name']} has no pd bench")
    if "top" not in main_sources:
        raise DatasheetError(f"{main_config['name']} has no top bench")

    corners = config.get("corner", [])
    names = [corner["name"] for corner in corners]
    pin_loads = corner_figures(run_dir / "spec", "pins", ["inp_ff", "inn_ff"], names)
    off = corner_figures(run_dir / "spec", "pd", ["current_ua"], names)
    main_dir = root / signoff_dir / main_config["name"] / "spec"
    running = corner_figures(main_dir, "top", ["power_mw"], names)

    lines = ["| Corner | VDD | INP | INN | Supply current, running | Supply current, power-down |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        name, vdd = corner["name"], corner["vdd"]
        lines.append(f"| {name} | {vdd} V | {number(pin_loads[name]['inp_ff'])} fF "
                     f"| {number(pin_loads[name]['inn_ff'])} fF "
                     f"| {number(running[name]['power_mw'] / vdd)} mA | {number(off[name]['current_ua'])} µA |")
    lines.append("")
    lines.append(f"INP and INN come from the pins bench of {config['name']} ({macro_sources['pins']}), "
                 f"and the power-down current is current_ua of its pd bench ({macro_sources['pd']}). "
                 f"The running current is power_mw of the top bench of {main_config['name']} "
                 f"({main_sources['top']}) divided by VDD.")
    return {"macro_size": size_table(macro, area), "macro_pins": pins,
            "macro_corners": "\n".join(lines)}


def block_table(root, signoff_dir, configs):
    """The area of every drawn cell that a configuration's LVS measured."""
    lines = ["| Cell | Area | Configuration |", "|---|---|---|"]
    seen = set()
    for config in configs:
        figures = report_figures(root / signoff_dir / config["name"])
        for key in sorted(figures):
            cell, _, figure = key.rpartition(".")
            if figure != "area_um2" or cell in seen:
                continue
            value = figures[key]
            if not isinstance(value, (int, float)):
                raise DatasheetError(f"{config['name']}: {key} is not a number: {value!r}")
            seen.add(cell)
            lines.append(f"| {cell} | {value:,.0f} µm² | {config['name']} |")
    if not seen:
        raise DatasheetError("no configuration's report gives an area")
    return "\n".join(lines)


def pictures_missing(template, folder):
    """Pictures that the template shows and that are not beside the output."""
    links = re.findall(r"!\[[^\]]*\]\(([^)\s]+)\)", template)
    return [link for link in links if "://" not in link and not (folder / link).is_file()]


# plots

def sample_values(spec_dir, bench, corner, figure):
    """The figure from the run log of each mismatch sample of a bench at a corner."""
    logs = sorted(spec_dir.glob(f"{bench}/{corner}_sample_*/run.log"))
    return [read_figures(log, [figure])[figure] for log in logs]


def plot_data(spec_dir, model_dir, corners):
    """Every curve the plots need, read before anything is drawn."""
    _, settle = read_table(spec_dir / "settle/tt_27/settle_wave.txt", 3)
    wakeup_time, wakeup = read_table(spec_dir / "top/tt_27/wakeup.txt", 2)
    frequency, (power,) = read_table(model_dir / "spectrum.txt", 1)
    loop = {}
    for corner in corners:
        loop_frequency, (gain, phase) = read_table(spec_dir / f"loop/{corner}/loop_dm.txt", 2)
        loop[corner] = (loop_frequency, gain, phase)
    data = {
        "settle": settle,
        "loop": loop,
        "wakeup": [wakeup_time] + wakeup,
        "spectrum": (frequency, power),
        "offset": {},
    }
    for corner in ("tt_27", "ss_m40"):
        residuals = sample_values(spec_dir, "offset", corner, "residual_mv")
        if len(residuals) < 2:
            raise DatasheetError(f"offset at {corner} has {len(residuals)} samples")
        data["offset"][corner] = residuals
    return data


def settling_window(since, vd, p2, span=100e-9):
    """Error against the value 390 ns into the hold, input-referred, from P2 rising.

    since counts from a time just before the stretched hold starts."""
    half = 0.5 * max(p2)
    start = next((t for t, level in zip(since, p2) if t >= -10e-9 and level > half), None)
    if start is None:
        raise DatasheetError("the settling waveform has no P2 rise")
    final = next((v for t, v in zip(since, vd) if t - start >= 390e-9), None)
    if final is None:
        raise DatasheetError("the settling waveform ends before the hold's final value")
    return [(t - start, 2 * (v - final)) for t, v in zip(since, vd) if 0 <= t - start <= span]


def draw(data, out_dir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    made = []

    def save(figure, name, caption):
        figure.tight_layout()
        figure.savefig(out_dir / name, dpi=80, metadata={"Software": "scripts/datasheet.py"})
        plt.close(figure)
        made.append((name, caption))

    # settling
    time, vd, p2 = data["settle"]
    window = settling_window(time, vd, p2)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot([1e9 * t for t, _ in window], [1e3 * e for _, e in window])
    for level in (0.8, -0.8):
        axis.axhline(level, color="grey", linestyle=":")
    axis.axvline(45, color="grey", linestyle="--")
    axis.set_ylim(-5, 5)
    axis.set_xlabel("time after P2 rises (ns)")
    axis.set_ylabel("error, input-referred (mV)")
    save(figure, "datasheet_settling.png", "Error of a full-scale transfer against its final value, tt_27")

    # loop gain
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner, (frequency, gain, phase) in data["loop"].items():
        gain_axis.semilogx(frequency, gain, label=corner)
        phase_axis.semilogx(frequency, phase, label=corner)
    gain_axis.axhline(0, color="grey", linestyle=":")
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.legend(fontsize=7)
    save(figure, "datasheet_loop.png", "Differential loop gain in the hold configuration")

    # offset
    figure, axis = plt.subplots(figsize=(6, 3))
    for corner, residuals in data["offset"].items():
        spread = 3 * statistics.stdev(residuals)
        axis.hist(residuals, bins=12, alpha=0.6, label=f"{corner}, 3 sigma {spread:.2f} mV")
    axis.set_xlabel("residual offset, input-referred (mV)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=7)
    save(figure, "datasheet_offset.png", "Residual offset after auto-zero, mismatch samples")

    # wake-up
    time, vd, ready = data["wakeup"]
    top = max(ready) or 1
    window = [(1e6 * t, v, r / top) for t, v, r in zip(time, vd, ready) if 0.8e-6 <= t <= 3.2e-6]
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot([w[0] for w in window], [w[1] for w in window], label="OUTP - OUTN (V)")
    axis.plot([w[0] for w in window], [w[2] for w in window], label="READY")
    axis.set_xlabel("time (us)")
    axis.legend(fontsize=7)
    save(figure, "datasheet_wakeup.png", "Wake-up after PD is released at 1.01 us, tt_27")

    # model spectrum
    frequency, power = data["spectrum"]
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot([f / 1e6 for f in frequency], power, linewidth=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBFS)")
    save(figure, "datasheet_spectrum.png", "Held-output spectrum of the model, tt_27")
    return made


BEGIN = "<!-- rows from scripts/datasheet.py -->"
END = "<!-- end of rows -->"


def marked_table(text, run, tables):
    """The text with the rows between its two markers replaced."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise DatasheetError("the README needs exactly one pair of row markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    body = f"\nGenerated by scripts/datasheet.py from {run}.\n\n" + "\n\n".join(tables) + "\n"
    return head + BEGIN + body + END + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("configs", nargs="+", help="signoff configurations, the main one first")
    parser.add_argument("--root", default=".", type=Path)
    parser.add_argument("--signoff", default="build/signoff", type=Path, help="signoff's output folder")
    parser.add_argument("--run", required=True, help="the run that made the figures")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--template", default="doc/datasheet.in.md", type=Path)
    parser.add_argument("--readme", type=Path, help="a file whose marked table is brought up to date too")
    parser.add_argument("--no-plots", action="store_true")
    args = parser.parse_args(argv)

    try:
        root = args.root
        pending = read_pending(root / "signoff/pending")
        template = (root / args.template).read_text()
        fields = {field for _, field, _, _ in string.Formatter().parse(template) if field}
        missing = pictures_missing(template, args.out.parent)
        if missing:
            raise DatasheetError(f"no picture {', '.join(missing)} beside {args.out} "
                                 "(make pictures renders the layouts)")
        tables, configs, main_config, main_sources = [], [], None, None
        for path in args.configs:
            config = load_config(root, path)
            configs.append(config)
            source_of = sources(config, root)
            if main_config is None:
                main_config, main_sources = config, source_of
            spec_dir = root / args.signoff / config["name"] / "spec"
            values = read_values(spec_dir / "values.csv")
            tables.append(f"### {config['name']}\n\n" + row_table(config, values, source_of, pending))
        main_spec = root / args.signoff / main_config["name"] / "spec"
        corners = [corner["name"] for corner in main_config.get("corner", [])]
        gain = ""
        if any(bench["name"] == "settle" for bench in main_config.get("bench", [])):
            gain = gain_table(main_spec, corners)
            tables.append("### Gain\n\nHeld output over the sample, from the 400 ns final values of a "
                          f"full-scale transfer of each sign in the settle bench ({main_sources['settle']}), "
                          "whose sampler steps its bottom plates.\n\n"
                          + gain)
        macro = {}
        if fields & INTEGRATION_FIELDS:
            macro = integration(root, args.signoff, configs, main_config, main_sources)
        if "blocks" in fields:
            macro["blocks"] = block_table(root, args.signoff, configs)
        unknown = fields - {"generated", "corners", "rows", "gain", "plots", "pending"} - set(macro)
        if unknown:
            raise DatasheetError(f"the template asks for {', '.join(sorted(unknown))}, which nothing fills")
        data = None if args.no_plots else plot_data(main_spec, main_spec / "model" / "tt_27", corners)
        readme = None
        if args.readme:
            readme = marked_table(args.readme.read_text(), args.run, tables)
    except (DatasheetError, LefError, MeasurementError, KeyError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    pictures = []
    if data:
        for name, caption in draw(data, args.out.parent):
            pictures.append(f"![{caption}]({name})\n\n*{caption}.*")
    text = template.format(
        generated=f"Generated by scripts/datasheet.py from {args.run}. Do not edit by hand.",
        corners=corner_table(main_config),
        rows="\n\n".join(tables),
        gain=gain,
        plots="\n\n".join(pictures) or "No plots were drawn in this build.",
        pending="\n".join(f"| {key} | {reason} |" for key, reason in pending.items()),
        **macro,
    )
    args.out.write_text(text)
    if readme is not None:
        args.readme.write_text(readme)
    return 0


if __name__ == "__main__":
    sys.exit(main())
