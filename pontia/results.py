# SPDX-License-Identifier: Apache-2.0
import argparse
import csv
import fnmatch
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+)(?: sample (?P<sample>[0-9]+))?$")
CELLS_TITLE = re.compile(r"^\* The cells of bench (?P<bench>\S+)$")
CELL_LINE = re.compile(r"^\* (?P<cell>\w+)(?:, extracted by (?P<tool>\w+))?$")

# Rows whose bench is no SPICE deck of the receiver
BENCH_VIEWS = {
    "logic": "RTL in Icarus",
    "flow": "routed netlist",
    "model": "model against the transistors",
}


class ResultsError(ValueError):
    """A configuration, run folder or pending list that no results table can be made from."""


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    about: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    corners: tuple
    samples: int

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]


@dataclass(frozen=True)
class Configuration:
    name: str
    corners: tuple
    rows: tuple
    cells: tuple


@dataclass(frozen=True)
class Value:
    corner: str
    sample: int | None
    number: float


# CONFIGURATION

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{path}: {error}") from None


def number_or_none(entry, key, where):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ResultsError(f"{where}: {key} = {value!r} is not a number")
    return float(value)


def read_row(entry, corners, typical, where):
    for key in ("name", "figure"):
        if not isinstance(entry.get(key), str) or not entry[key]:
            raise ResultsError(f"{where}: a [[spec]] row without {key}")
    name = entry["name"]
    if "statistic" in entry:
        raise ResultsError(f"{where}: row {name} judges a statistic of its samples, which this table does not show")
    if "at" in entry:
        raise ResultsError(f"{where}: row {name} sweeps 'at' conditions, which this table does not show")
    if "." not in entry["figure"]:
        raise ResultsError(f"{where}: row {name} has figure {entry['figure']!r}, not BENCH.NAME")

    minimum = number_or_none(entry, "min", f"{where}: row {name}")
    maximum = number_or_none(entry, "max", f"{where}: row {name}")
    if minimum is None and maximum is None:
        raise ResultsError(f"{where}: row {name} has neither min nor max")

    # A mismatch row with no corners of its own runs at the typical corner alone.
    if "corners" in entry:
        row_corners = tuple(entry["corners"])
    elif entry.get("samples"):
        row_corners = (typical,)
    else:
        row_corners = corners
    unknown = [corner for corner in row_corners if corner not in corners]
    if unknown:
        raise ResultsError(f"{where}: row {name} names corners {', '.join(unknown)} that the configuration lacks")
    return Row(
        name=name,
        figure=entry["figure"],
        unit=entry.get("unit", ""),
        about=entry.get("about", ""),
        minimum=minimum,
        maximum=maximum,
        stretch=bool(entry.get("stretch", False)),
        corners=row_corners,
        samples=int(entry.get("samples", 0)),
    )


def load_configuration(path, root="."):
    """Corners, rows and library cells of a configuration, its includes followed from root."""
    root = Path(root)
    documents = []

    # Included files first, as signoff lists their rows first
    def collect(name, chain):
        if name in chain:
            raise ResultsError(f"{name} includes itself")
        if any(name == seen for seen, _ in documents):
            raise ResultsError(f"{name} is included twice")
        data = read_toml(root / name)
        include = data.get("include", [])
        for included in [include] if isinstance(include, str) else include:
            collect(Path(included), chain + (name,))
        documents.append((name, data))
        return data

    top = collect(Path(path), ())

    corners = []
    processes = []
    entries = []
    cells = []
    for name, data in documents:
        corners += [corner.get("name") for corner in data.get("corner", [])]
        processes += [corner.get("process") for corner in data.get("corner", [])]
        entries += [(name, entry) for entry in data.get("spec", [])]
        cells += data.get("library", {}).get("cells", [])
    if not corners:
        raise ResultsError(f"{path}: no [[corner]]")
    if not all(isinstance(corner, str) and corner for corner in corners):
        raise ResultsError(f"{path}: a [[corner]] without a name")
    if len(set(corners)) != len(corners):
        raise ResultsError(f"{path}: a corner is defined twice")

    typical = [corner for corner, process in zip(corners, processes) if process == "tt"]
    if len(typical) != 1:
        raise ResultsError(f"{path}: {len(typical)} corners of process tt, where one is the typical corner")

    rows = tuple(read_row(entry, tuple(corners), typical[0], name) for name, entry in entries)
    names = [row.name for row in rows]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ResultsError(f"{path}: rows defined twice: {', '.join(twice)}")
    return Configuration(
        name=top.get("name", Path(path).stem),
        corners=tuple(corners),
        rows=rows,
        cells=tuple(cells),
    )


# RUN

def read_values(path, configuration):
    """{row name: [Value]} from a run's values.csv, checked against the configuration's rows."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    rows = {row.name: row for row in configuration.rows}
    values = {}
    with open(path, newline="", encoding="utf-8") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != HEADER:
            raise ResultsError(f"{path}:1: header {header!r}, expected {','.join(HEADER)}")
        for fields in reader:
            where = f"{path}:{reader.line_num}"
            if len(fields) != len(HEADER):
                raise ResultsError(f"{where}: {len(fields)} fields where the header has {len(HEADER)}")
            name, place, text, unit, _ = fields
            if name not in rows:
                raise ResultsError(f"{where}: row {name} is not in configuration {configuration.name}")
            row = rows[name]
            match = WHERE.match(place)
            if not match:
                raise ResultsError(f"{where}: {place!r} is neither a corner nor a corner and a sample")
            corner = match.group("corner")
            if corner not in row.corners:
                raise ResultsError(f"{where}: row {name} does not run at corner {corner}")
            sample = int(match.group("sample")) if match.group("sample") else None
            if (sample is None) != (row.samples == 0):
                raise ResultsError(f"{where}: {place!r} for row {name}, which has {row.samples} samples")
            try:
                number = float(text)
            except ValueError:
                raise ResultsError(f"{where}: {text!r} is not a number") from None
            if not math.isfinite(number):
                raise ResultsError(f"{where}: {text!r} is not a finite number")
            if row.unit and unit != row.unit:
                raise ResultsError(f"{where}: unit {unit!r}, row {name} is in {row.unit!r}")
            values.setdefault(name, []).append(Value(corner, sample, number))
    return values


def read_pending(path):
    """[(key, reason)] of a pending list."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    entries = []
    with open(path, encoding="utf-8") as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split(None, 1)
            if len(fields) < 2:
                raise ResultsError(f"{path}:{number}: {text!r} has no reason")
            entries.append((fields[0], fields[1]))
    return entries


def pending_reason(pending, configuration, row):
    """Reason of the first entry NAME:spec:ROW (or NAME:spec, NAME:*) that covers row, else None."""
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) < 2 or len(parts) > 3:
            continue
        if not fnmatch.fnmatchcase(configuration.name, parts[0]):
            continue
        if not fnmatch.fnmatchcase("spec", parts[1]):
            continue
        if len(parts) == 3 and not fnmatch.fnmatchcase(row.name, parts[2]):
            continue
        return reason
    return None


def folder_cells(folder, bench):
    """[(cell, extracting tool or None)] that signoff lists at the head of a run folder's cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = handle.read().splitlines()
    title = CELLS_TITLE.match(lines[0].strip()) if lines else None
    if not title or title.group("bench") != bench:
        raise ResultsError(f"{path}:1: not the cells of bench {bench}")

    # Only comments between subcircuits name the cells, so a schematic's own comments are not read.
    cells = []
    depth = 0
    for line in lines[1:]:
        text = line.strip()
        word = text.split()[0].lower() if text else ""
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0:
            match = CELL_LINE.match(text)
            if match:
                cells.append((match.group("cell"), match.group("tool")))
    return cells


def describe_cells(cells, library):
    used = [(cell, tool) for cell, tool in cells if cell in library]
    if not used:
        return None
    extracted = [cell for cell, tool in used if tool]
    if not extracted:
        return "schematic"
    if len(extracted) == len(used):
        return "extracted " + ", ".join(extracted)
    return "extracted " + ", ".join(extracted) + ", other blocks schematic"


def folder_name(value):
    return value.corner if value.sample is None else f"{value.corner}_sample_{value.sample}"


def row_view(row, values, run, configuration):
    """What a row's figures were simulated on, read from the run folders of its values."""
    if row.about.rstrip().endswith("(model)"):
        return "model"
    if row.bench in BENCH_VIEWS:
        return BENCH_VIEWS[row.bench]
    if not values:
        return "not run"
    views = set()
    for folder in sorted({folder_name(value) for value in values}):
        path = Path(run) / "spec" / row.bench / folder
        view = describe_cells(folder_cells(path, row.bench), configuration.cells)
        if view is None:
            raise ResultsError(f"{path}: no cell of {configuration.name}'s library, and bench {row.bench} "
                               f"has no view of its own")
        views.add(view)
    if len(views) > 1:
        raise ResultsError(f"row {row.name}: its run folders hold different cells ({'; '.join(sorted(views))})")
    return views.pop()


# JUDGEMENT

def margin(row, number):
    """Distance inside the nearer bound, negative outside."""
    distances = []
    if row.minimum is not None:
        distances.append(number - row.minimum)
    if row.maximum is not None:
        distances.append(row.maximum - number)
    return min(distances)


def worst(row, numbers):
    return min(numbers, key=lambda number: margin(row, number))


def format_number(number):
    if number == 0:
        return "0"
    if abs(number) >= 1000:
        return f"{number:.0f}"
    return f"{number:.4g}"


def format_limit(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{format_number(row.minimum)} to {format_number(row.maximum)}"
    if row.minimum is not None:
        return f"at least {format_number(row.minimum)}"
    return f"at most {format_number(row.maximum)}"


def corner_cell(row, corner, values):
    if corner not in row.corners:
        return ""
    numbers = [value.number for value in values if value.corner == corner]
    if not numbers:
        return "not measured"
    if row.samples == 0:
        if len(numbers) > 1:
            raise ResultsError(f"row {row.name} has {len(numbers)} values at {corner}")
        return format_number(numbers[0])
    text = f"{format_number(worst(row, numbers))}, worst of {len(numbers)}"
    outside = sum(1 for number in numbers if margin(row, number) < 0)
    if outside:
        text += f", {outside} outside"
    return text


def status(row, values, reason):
    measured = {value.corner for value in values}
    missing = [corner for corner in row.corners if corner not in measured]
    missed = any(margin(row, value.number) < 0 for value in values)
    if missed:
        text = "pending" if reason else "missed"
    elif not values:
        text = "pending" if reason else "not measured"
    elif missing:
        text = f"not measured at {', '.join(missing)}"
        if reason:
            text = "pending, " + text
    else:
        text = "met, listed as pending" if reason else "met"
    if row.stretch:
        text += " (stretch)"
    return text


# TABLE

def escape(text):
    text = text.replace("\\", "\\\\").replace("*", "\\*").replace("`", "\\`").replace("|", "\\|")
    # A lone punctuation mark such as % would read as a section line.
    if text and not any(character.isalnum() for character in text):
        text = "\\" + text
    return text


def configuration_table(configuration, run, pending, root="."):
    folder = Path(root) / run
    values = read_values(folder / "spec" / "values.csv", configuration)
    title = f"{configuration.name}"
    lines = [title, "-" * len(title), ""]
    lines += [
        f"Run folder ``{run}``. A blank cell is a corner at which the row does not run.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        "     - Unit",
    ]
    lines += [f"     - {corner}" for corner in configuration.corners]
    lines += ["     - Status", "     - View"]

    reasons = []
    for row in configuration.rows:
        row_values = values.get(row.name, [])
        reason = pending_reason(pending, configuration, row)
        cells = [f"``{row.name}``", format_limit(row), escape(row.unit)]
        cells += [corner_cell(row, corner, row_values) for corner in configuration.corners]
        cells += [status(row, row_values, reason), row_view(row, row_values, folder, configuration)]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
        if reason:
            reasons.append((row.name, reason))

    lines += ["", "Rows:", ""]
    for row in configuration.rows:
        lines += [f"``{row.name}``", f"   {escape(row.about) or 'no description'}", ""]
    if reasons:
        lines += ["Pending rows:", ""]
        for name, reason in reasons:
            lines += [f"``{name}``", f"   {escape(reason)}", ""]
    return lines


def results_text(runs, pending_path, commit, command, root="."):
    """The results document for [(configuration path, run folder)]."""
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise ResultsError(f"commit {commit!r} is not a hexadecimal hash")
    pending = read_pending(Path(root) / pending_path)
    lines = [
        f".. generated by {command}, from the signoff run of commit {commit}",
        "",
        "Results",
        "=======",
        "",
        f"Every figure below is from the signoff run of commit {commit}. A mismatch row gives its worst",
        "sample at each corner and the number of samples. The view says what was simulated.",
        "",
    ]
    for configuration_path, run in runs:
        configuration = load_configuration(configuration_path, root)
        lines += configuration_table(configuration, run, pending, root)
    return "\n".join(lines).rstrip() + "\n"


# README SUMMARY

README_BEGIN = "<!-- results: generated by python3 -m pontia.results --readme; edit the generator, not this table -->"
README_END = "<!-- end of results -->"


def summary_cell(row, values):
    """Worst value over the corners and samples with where it fell, or a dash."""
    if not values:
        return "not measured"
    chosen = min(values, key=lambda value: margin(row, value.number))
    samples = sum(1 for value in values if value.corner == chosen.corner)
    where = chosen.corner if chosen.sample is None else f"{chosen.corner}, {samples} samples"
    return f"{format_number(chosen.number)} ({where})"


def summary_lines(configuration, run, pending, root="."):
    folder = Path(root) / run
    values = read_values(folder / "spec" / "values.csv", configuration)
    lines = [f"| {configuration.name} row | Limit | Worst (where) | Status | View |", "|---|---|---|---|---|"]
    for row in configuration.rows:
        row_values = values.get(row.name, [])
        reason = pending_reason(pending, configuration, row)
        limit = f"{format_limit(row)} {row.unit}".strip()
        view = row_view(row, row_values, folder, configuration)
        cells = [f"`{row.name}`", limit, summary_cell(row, row_values), status(row, row_values, reason), view]
        lines.append("| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |")
    return lines


def readme_text(readme, runs, pending_path, commit, root="."):
    """readme with the text between its two result markers replaced by one table per configuration."""
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise ResultsError(f"commit {commit!r} is not a hexadecimal hash")
    if readme.count(README_BEGIN) != 1 or readme.count(README_END) != 1:
        raise ResultsError("the README must hold each results marker exactly once")
    start = readme.index(README_BEGIN) + len(README_BEGIN)
    end = readme.index(README_END)
    if end < start:
        raise ResultsError("the README's end-of-results marker comes before its start")
    pending = read_pending(Path(root) / pending_path)
    lines = ["", "", f"From the signoff run of commit {commit}.", ""]
    for configuration_path, run in runs:
        configuration = load_configuration(configuration_path, root)
        lines += summary_lines(configuration, run, pending, root) + [""]
    return readme[:start] + "\n".join(lines) + readme[end:]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pontia.results",
        description="Write the results document from the spec/values.csv of signoff runs.",
    )
    parser.add_argument("--run", nargs=2, action="append", metavar=("CONFIG", "FOLDER"), required=True,
                        help="a configuration and its run folder, once for each table")
    parser.add_argument("--commit", required=True, help="commit of the runs")
    parser.add_argument("--pending", default="signoff/pending", help="pending list")
    parser.add_argument("--output", default="doc/results.rst", help="document to write")
    parser.add_argument("--readme", help="also replace the results table between the markers of this README")
    arguments = parser.parse_args(argv)

    words = ["python3 -m pontia.results"]
    for configuration, run in arguments.run:
        words += ["--run", configuration, run]
    words += ["--commit", arguments.commit]
    if arguments.pending != "signoff/pending":
        words += ["--pending", arguments.pending]
    if arguments.output != "doc/results.rst":
        words += ["--output", arguments.output]

    try:
        text = results_text(arguments.run, arguments.pending, arguments.commit, " ".join(words))
    except ResultsError as error:
        print(f"pontia.results: error: {error}", file=sys.stderr)
        return 1
    if arguments.readme:
        readme = Path(arguments.readme)
        try:
            if not readme.is_file():
                raise ResultsError(f"{readme}: no such file")
            updated = readme_text(readme.read_text(encoding="utf-8"), arguments.run, arguments.pending,
                                  arguments.commit)
        except ResultsError as error:
            print(f"pontia.results: error: {error}", file=sys.stderr)
            return 1
        readme.write_text(updated, encoding="utf-8")
        print(f"{readme}: results table replaced")
    Path(arguments.output).write_text(text, encoding="utf-8")
    print(f"{arguments.output}: {len(text.splitlines())} lines")
    return 0


if __name__ == "__main__":
    sys.exit(main())
