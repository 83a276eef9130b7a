# SPDX-License-Identifier: Apache-2.0
# Generates doc/crossings.rst from the runs that `make crossings` leaves in build/crossings.
# Every figure and verdict is copied from signoff's own tables and summary lines, none is judged here.
import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

BLOCKS = {
    "startup": "bias",
    "decoder": "gain_decoder",
    "op": "tia_input and dc_servo",
    "balance_corners": "tia_input and dc_servo",
    "gain_block": "gain_stage and out_buffer",
    "ac": "the whole receiver",
}
FIGURE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*=\S+$")
MORE = re.compile(r"^(\S+) and \d+ more$")


class RunError(RuntimeError):
    """A crossing's run that left nothing readable."""


# CONFIGURATION

def load_configuration(path):
    """Corners and rows of a configuration, its includes followed, as (corners, {about: row name})."""
    corners = {}
    rows = {}
    pending = [Path(path)]
    while pending:
        current = pending.pop()
        with open(current, "rb") as handle:
            data = tomllib.load(handle)
        include = data.get("include")
        if include:
            pending.extend(Path(name) for name in ([include] if isinstance(include, str) else include))
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        for row in data.get("spec", []):
            rows[row["about"]] = row["name"]
    return corners, rows


# RUNS

def read_table(path):
    """Rows of a signoff table.md as dictionaries keyed by its header."""
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise RunError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    table = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise RunError(f"{path}: a line has {len(cells)} cells where the header has {len(header)}")
        table.append(dict(zip(header, cells)))
    return table


def read_summaries(path, crossing, benches):
    """Each bench's summary line in a signoff sim log, as {bench: (figures, failure)}."""
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    summaries = {}
    for line in path.read_text(errors="replace").splitlines():
        for bench in benches:
            prefix = f"{bench} {crossing}: "
            if line.startswith(prefix):
                pieces = line[len(prefix):].split(", ")
                # signoff cuts a long summary line short with "and N more"; the figures before it stand.
                cut = MORE.match(pieces[-1])
                if cut:
                    pieces[-1] = cut.group(1)
                if all(FIGURE.match(piece) for piece in pieces):
                    summaries[bench] = (dict(piece.split("=", 1) for piece in pieces), "")
                else:
                    summaries[bench] = ({}, line[len(prefix):])
    for bench in benches:
        summaries.setdefault(bench, ({}, "no summary line in the log"))
    return summaries


def read_crossing(folder, crossing, benches, names):
    """Rows and bench summaries of one crossing's run."""
    rows = {}
    for row in read_table(folder / crossing / "spec" / "table.md"):
        if row["Row"] not in names:
            raise RunError(f"{crossing}: row '{row['Row'][:60]}' is not in the configuration")
        rows[names[row["Row"]]] = row
    return rows, read_summaries(folder / f"{crossing}.log", crossing, benches)


# DOCUMENT

def simple_table(header, rows):
    widths = [max(len(str(cells[column])) for cells in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule] + [line(cells) for cells in rows] + [rule, ""]


def passives(corner):
    return corner.get("res", "typical")


def document(crossings, benches, corners, results, failed_runs, commit, command):
    lines = ["Crossings", "=========", "",
             "This file is written by ``tools/crossings.py`` from the runs of ``make crossings``. Do not edit it.", "",
             "CI signs off five corners. The specification's ranges also allow corners in which supply, temperature",
             "and the passives do not move with the process, and we run each block's shortest bench once at each of",
             "them, outside CI. The input stage is simulated from its extracted layout and every other block from",
             "its schematic.", "",
             "Run", "---", "",
             f"The run was made at commit ``{commit}`` by ``{command}``. For each crossing it ran::", "",
             f"   signoff sim tools/crossings.toml {' '.join(benches)} --corner CROSSING --samples 0", ""]

    lines += simple_table(["Crossing", "Process", "Supply (V)", "Temperature (C)", "Passives"],
                          [[name, corners[name]["process"], f"{corners[name]['vdd']:g}", f"{corners[name]['temp']:g}",
                            passives(corners[name])] for name in crossings])
    lines += simple_table(["Bench", "Block"], [[f"``{bench}``", BLOCKS[bench]] for bench in benches])
    lines += ["The other benches (noise, compression, receive, PRBS eye, stability, power, power-up and the",
              "2.5 pF AC run) and the mismatch samples were not run at the crossings.", ""]

    # ROWS
    lines += ["Rows", "----", "",
              "Each entry is the row's figure at that crossing, as signoff judged it. A row that signoff did not",
              "find met is marked with its status.", ""]
    names = []
    limits = {}
    for crossing in crossings:
        if crossing in results:
            for name, row in results[crossing][0].items():
                if name not in limits:
                    names.append(name)
                    limits[name] = f"{row['Limit']} {row['Unit']}"
    table = []
    misses = []
    for name in names:
        cells = [f"``{name}``", limits[name]]
        for crossing in crossings:
            if crossing not in results:
                cells.append("not run")
                continue
            row = results[crossing][0].get(name)
            if row is None:
                cells.append("not run")
            elif row["Status"].startswith("met"):
                cells.append(row["Worst"])
            else:
                value = row["Worst"] or "no value"
                cells.append(f"**{value}** ({row['Status'].removesuffix(' on the schematic')})")
                misses.append(f"``{name}`` at {crossing}: {value} {row['Unit']} against {limits[name]} "
                              f"({row['Status']})")
        table.append(cells)
    lines += simple_table(["Row", "Limit"] + crossings, table)

    # MISSES AND FAILURES
    lines += ["Misses and failures", "-------------------", ""]
    failures = [f"{crossing}: {reason}" for crossing, reason in failed_runs.items()]
    for crossing in crossings:
        if crossing in results:
            for bench, (_, failure) in results[crossing][1].items():
                if failure:
                    failures.append(f"``{bench}`` at {crossing}: {failure}")
    if misses or failures:
        lines += [f"- {entry}" for entry in misses + failures]
    else:
        lines.append("Every row was met and every bench gave its figures at every crossing.")
    lines.append("")

    # BENCH FIGURES
    lines += ["Bench figures", "-------------", "",
              "Every figure that each bench printed, as signoff read it.", ""]
    for bench in benches:
        figures = []
        for crossing in crossings:
            if crossing in results:
                figures += [name for name in results[crossing][1][bench][0] if name not in figures]
        lines += [f"``{bench}``", "~" * (len(bench) + 4), ""]
        if not figures:
            lines += ["No figures at any crossing.", ""]
            continue
        table = []
        for figure in figures:
            cells = [f"``{figure}``"]
            for crossing in crossings:
                value = results[crossing][1][bench][0].get(figure) if crossing in results else None
                cells.append(value if value is not None else "none")
            table.append(cells)
        lines += simple_table(["Figure"] + crossings, table)
    return "\n".join(lines).rstrip() + "\n"


def current_commit():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                            text=True, check=True)
    changed = [line[3:] for line in status.stdout.splitlines() if not line[3:].startswith("doc/crossings.rst")]
    suffix = f" with uncommitted changes to {', '.join(changed)}" if changed else ""
    return commit.stdout.strip() + suffix


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the crossings document from the runs")
    parser.add_argument("--runs", type=Path, required=True)
    parser.add_argument("--start", action="store_true", help="only record the commit that the runs are made at")
    parser.add_argument("--config", type=Path)
    parser.add_argument("--crossings", nargs="+")
    parser.add_argument("--benches", nargs="+")
    parser.add_argument("--command")
    parser.add_argument("output", type=Path, nargs="?")
    arguments = parser.parse_args(argv)
    commit_file = arguments.runs / "commit"

    # The commit is taken before the runs, since the tree may move while they run.
    if arguments.start:
        try:
            commit_file.write_text(current_commit() + "\n")
        except (OSError, subprocess.CalledProcessError) as error:
            print(f"crossings: {error}", file=sys.stderr)
            return 1
        return 0
    if None in (arguments.config, arguments.crossings, arguments.benches, arguments.command, arguments.output):
        parser.error("--config, --crossings, --benches, --command and the output file are needed")

    try:
        corners, names = load_configuration(arguments.config)
        for crossing in arguments.crossings:
            if crossing not in corners:
                raise RunError(f"{arguments.config}: no corner {crossing}")
        for bench in arguments.benches:
            if bench not in BLOCKS:
                raise RunError(f"bench {bench} has no block named in {Path(__file__).name}")
        if not commit_file.is_file():
            raise RunError(f"{commit_file}: no such file, the runs were not started by --start")
        commit = commit_file.read_text().strip()
        if not commit:
            raise RunError(f"{commit_file}: empty")
    except (RunError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    # A crossing whose run left nothing readable is written down as such, and fails the script.
    results = {}
    failed_runs = {}
    for crossing in arguments.crossings:
        try:
            results[crossing] = read_crossing(arguments.runs, crossing, arguments.benches, names)
        except RunError as error:
            failed_runs[crossing] = str(error)

    arguments.output.write_text(document(arguments.crossings, arguments.benches, corners, results, failed_runs,
                                         commit, arguments.command))
    for reason in failed_runs.values():
        print(f"crossings: {reason}", file=sys.stderr)
    return 1 if failed_runs else 0


if __name__ == "__main__":
    sys.exit(main())
