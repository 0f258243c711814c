"""Readers for the folders that signoff run and signoff sim leave behind."""

import csv
import math
import re
import shlex
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
COMMAND_FILE = "command.txt"


class RunError(Exception):
    """A run folder that cannot give an honest figure."""


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    sample: int
    value: float
    unit: str
    netlist: str
    conditions: dict = field(default_factory=dict, hash=False)


def parse_where(text):
    """Corner, mismatch sample and swept parameters of a 'where' entry.

    'tt' gives ('tt', None, {}), 'tt sample 11' gives ('tt', 11, {}) and
    'tt lgnd=1p lsup=0.1n sample 2' gives ('tt', 2, {'lgnd': '1p', 'lsup': '0.1n'}).
    """
    match = re.fullmatch(r"(\w+)((?: [A-Za-z_]\w*=[^\s=]+)*)(?: sample (\d+))?", text.strip())
    if not match:
        raise RunError(f"cannot read the corner '{text}'")
    conditions = {}
    for word in match.group(2).split():
        name, value = word.split("=")
        if name in conditions:
            raise RunError(f"'{text}' sets {name} twice")
        conditions[name] = value
    sample = match.group(3)
    return match.group(1), int(sample) if sample is not None else None, conditions


def read_values(path):
    """Every figure of a values.csv, in the order of the file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RunError(f"no values file: {error}") from error
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise RunError(f"{path}: header is {header}, expected {VALUES_HEADER}")

    values, seen = [], set()
    for line, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise RunError(f"{path} line {line}: cannot read {','.join(fields)!r}")
        row, where, number, unit, netlist = fields
        try:
            corner, sample, conditions = parse_where(where)
            value = float(number)
        except (RunError, ValueError):
            raise RunError(f"{path} line {line}: cannot read {','.join(fields)!r}") from None
        if not math.isfinite(value):
            raise RunError(f"{path} line {line}: {row} is {value}")
        key = (row, corner, sample, tuple(sorted(conditions.items())))
        if key in seen:
            raise RunError(f"{path} line {line}: {row} at {where} appears twice")
        seen.add(key)
        values.append(Value(row, corner, sample, value, unit, netlist, conditions))
    if not values:
        raise RunError(f"{path}: no figures")
    return values


def bench_folder(run, bench, corner):
    folder = Path(run, "spec", bench, corner)
    if not folder.is_dir():
        raise RunError(f"no {bench} run at {corner} in {run}")
    return folder


def cell_views_text(text, source="cells.spice"):
    """{cell: 'extracted' or 'schematic'} from the cells file that signoff writes for one bench run."""
    lines = text.splitlines()
    views = {}
    for line, following in zip(lines, lines[1:]):
        match = re.fullmatch(r"\* (\w+)(, extracted by Magic)?", line.strip())
        subcircuit = following.split()[:2]
        if match and [word.lower() for word in subcircuit] == [".subckt", match.group(1).lower()]:
            views[match.group(1)] = "extracted" if match.group(2) else "schematic"
    if not views:
        raise RunError(f"{source}: names no cell")
    return views


def cell_views(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from error
    return cell_views_text(text, path)


@dataclass(frozen=True)
class Deck:
    corner: str
    sections: tuple
    coils: tuple
    fixture: tuple


def read_deck(path):
    """Corner, model sections, coil values, pads and supply feed of the deck that signoff ran."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from error
    if not lines or not lines[0].startswith("* run at "):
        raise RunError(f"{path}: first line is not signoff's corner line")
    corner = lines[0].removeprefix("* run at ").strip()

    sections, coils, fixture = [], [], []
    for line in lines:
        fields = line.split()
        if len(fields) == 3 and fields[0].lower() == ".lib":
            if fields[2] not in sections:
                sections.append(fields[2])
        elif len(fields) > 1 and fields[0].lower() == ".param" and all(
                re.fullmatch(r"l[bec]_\w+=\S+", field) for field in fields[1:]):
            coils += fields[1:]
        elif fields and re.match(r"(cpad|lsup|rsup)", fields[0].lower()):
            fixture.append(" ".join(fields))
    if not sections:
        raise RunError(f"{path}: loads no model section")
    return Deck(corner, tuple(sections), tuple(coils), tuple(fixture))


def printed_figures(path):
    """{name: value} from the 'name = number' lines of a bench log."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from error
    result = {}
    for line in lines:
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match:
            continue
        try:
            result[match.group(1)] = float(match.group(2))
        except ValueError:
            raise RunError(f"{path}: cannot read {line.strip()!r}") from None
    return result


def missed_rows(log):
    return set(re.findall(r"^row (\S+), missed", log, re.M))


def run_signoff(command, out, root=ROOT, echo=None):
    """Run one signoff command into OUT and record it there; return its exit status."""
    lines = []
    try:
        process = subprocess.Popen(command, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise RunError(f"{shlex.join(command)} did not start: {error}") from error
    for line in process.stdout:
        lines.append(line)
        if echo:
            echo.write(line)
            echo.flush()
    status = process.wait()

    # signoff empties OUT when it starts, so the record is written after it ends
    folder = Path(root, out)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.log").write_text("".join(lines))
    (folder / COMMAND_FILE).write_text(f"{shlex.join(command)}\nexit {status}\n")
    return status


def recorded_command(out, root=ROOT):
    """The command and exit status that run_signoff recorded in OUT."""
    path = Path(root, out, COMMAND_FILE)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RunError(f"no record of the command that made {out}: {error.strerror}") from error
    if len(lines) != 2 or not re.fullmatch(r"exit -?\d+", lines[1]):
        raise RunError(f"{path}: cannot read the record")
    return lines[0], int(lines[1].split()[1])
