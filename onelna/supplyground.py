"""The sp and stab figures over a sweep of supply and ground leads, for the datasheet."""

import argparse
import math
import os
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from onelna import bounds_text
from onelna.crossings import CrossingError, load_tables
from onelna.runs import (ROOT, RunError, cell_views, missed_rows, printed_figures, read_values, recorded_command,
                         run_signoff)

CONFIG = "signoff/onelna.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
BENCHES = ("sp", "stab")
CELLS = ("lna_core", "lna_bias")
SUPPLY = ("1p", "0.1n", "0.2n", "0.3n", "0.5n", "1n", "2n", "3n", "5n")
GROUND = ("1p", "20p", "50p", "100p")
WORK = "build/datasheet/supplyground"

# The stab bench ends at its first point past 40 GHz.
K_TOP_HZ = 40e9

# limits come from these rows of the configuration
LABELS = (
    ("s21", "S21 at 6.985 GHz"),
    ("s11", "S11, worst in band"),
    ("s22", "S22, worst in band"),
    ("stab_k", "Rollett K, 10 MHz to 40 GHz"),
    ("peak_excess", "S21 peak less S21 at 6.985 GHz, 10 MHz to 40 GHz"),
)

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class SweepError(Exception):
    """A sweep that cannot give an honest figure."""


def henries(text):
    """1e-10 from '0.1n'. Only the suffixes that an inductance needs are read."""
    match = re.fullmatch(r"(\d+(?:\.\d*)?|\.\d+)([fpnum]?)", text)
    if not match:
        raise SweepError(f"cannot read the inductance '{text}'")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def henry_text(text):
    """'0.1 nH' from '0.1n'."""
    henries(text)
    return f"{text[:-1]} {text[-1]}H" if text[-1] in SCALES else f"{text} H"


def rising(leads, name):
    leads = tuple(leads)
    if not leads:
        raise SweepError(f"no {name} values")
    ordered = tuple(sorted(leads, key=henries))
    for lower, upper in zip(ordered, ordered[1:]):
        if math.isclose(henries(lower), henries(upper)):
            raise SweepError(f"{name} repeats a value: {lower} and {upper}")
    return ordered


@dataclass(frozen=True)
class Figure:
    row: str
    label: str
    minimum: float = None
    maximum: float = None
    unit: str = ""

    def holds(self, value):
        if self.minimum is not None and value < self.minimum:
            return False
        return self.maximum is None or value <= self.maximum

    def worse(self, value, other):
        """True when VALUE lies further toward the limit than OTHER."""
        return value < other if self.minimum is not None else value > other

    def limit_text(self):
        return bounds_text(self.minimum, self.maximum, self.unit)

    def value_text(self, value):
        return f"{value:.4g} {self.unit}".strip()


def load_figures(config=CONFIG, root=ROOT):
    try:
        tables = load_tables(config, root)
    except CrossingError as error:
        raise SweepError(str(error)) from error
    rows = {row["name"]: row for table in tables for row in table.get("spec", [])}

    figures = []
    for name, label in LABELS:
        if name not in rows:
            raise SweepError(f"{config} has no row {name}")
        row = rows[name]
        if (row.get("min") is None) == (row.get("max") is None):
            raise SweepError(f"row {name} must have exactly one of min and max")
        figures.append(Figure(name, label, row.get("min"), row.get("max"), row.get("unit", "")))
    return tuple(figures)


@dataclass(frozen=True, order=True)
class Point:
    corner: str
    supply: str
    ground: str

    def text(self):
        return f"{self.corner}, lsup {henry_text(self.supply)}, lgnd {henry_text(self.ground)}"

    def folder(self):
        """The run folder that signoff sim names after the corner and the parameters in alphabetical order."""
        return f"{self.corner}_lgnd_{self.ground}_lsup_{self.supply}"


def grid(values, row, corners, supply, ground):
    """{Point: value} of ROW at every corner and lead pair, in the order corner, lsup, lgnd.

    A pair that is missing, repeated or outside the sweep raises, as does a row
    with other swept parameters or mismatch samples.
    """
    found = {}
    for value in values:
        if value.row != row:
            continue
        if value.sample is not None:
            raise SweepError(f"row {row} has mismatch sample {value.sample}, the sweep runs without samples")
        if set(value.conditions) != {"lsup", "lgnd"}:
            names = ", ".join(sorted(value.conditions)) or "no lead"
            raise SweepError(f"row {row} at {value.corner} sets {names}, expected lsup and lgnd")
        point = Point(value.corner, value.conditions["lsup"], value.conditions["lgnd"])
        if point in found:
            raise SweepError(f"row {row} appears twice at {point.text()}")
        found[point] = value.value

    wanted = [Point(corner, lsup, lgnd) for corner in corners for lsup in supply for lgnd in ground]
    missing = [point for point in wanted if point not in found]
    if missing:
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        raise SweepError(f"row {row} has no figure at {missing[0].text()}{more}")
    outside = sorted(set(found) - set(wanted))
    if outside:
        raise SweepError(f"row {row} has a figure at {outside[0].text()}, outside the sweep")
    return {point: found[point] for point in wanted}


def worst(points, figure):
    """(point, value) furthest toward the limit. The first of equal values wins."""
    chosen = None
    for point, value in points.items():
        if chosen is None or figure.worse(value, chosen[1]):
            chosen = (point, value)
    if chosen is None:
        raise SweepError(f"no figures of {figure.row}")
    return chosen


def by_supply(points, ground):
    """{lsup: [value at every corner]} with the ground lead at GROUND."""
    result = {}
    for point, value in points.items():
        if point.ground == ground:
            result.setdefault(point.supply, []).append(value)
    if not result:
        raise SweepError(f"no figures with lgnd {ground}")
    return result


def by_ground(points):
    """{lgnd: [value at every corner and every lsup]}."""
    result = {}
    for point, value in points.items():
        result.setdefault(point.ground, []).append(value)
    return result


def largest_held(by_lead, figure):
    """(largest lead, [failing leads]) of {lead: values}.

    A lead is held when it and every smaller lead meet the limit with all of
    their values, so a pass above the first failure does not count. The largest
    lead is None when the smallest one fails.
    """
    if not by_lead:
        raise SweepError(f"no leads to judge {figure.row} at")
    leads = sorted(by_lead, key=henries)
    for lead in leads:
        if not by_lead[lead]:
            raise SweepError(f"no figures of {figure.row} at {lead}")
    failing = [lead for lead in leads if not all(figure.holds(value) for value in by_lead[lead])]
    held = None
    for lead in leads:
        if lead in failing:
            break
        held = lead
    return held, failing


def joined(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def held_text(held, failing, swept):
    """'every swept value', '0.3 nH (2 nH and 5 nH fail)' or 'none (1 pH fails)'."""
    if not failing:
        return "every swept value"
    if len(failing) == len(swept):
        return "none (every swept value fails)"
    verb = "fails" if len(failing) == 1 else "fail"
    fails = f"{joined([henry_text(lead) for lead in failing])} {verb}"
    return f"{henry_text(held)} ({fails})" if held is not None else f"none ({fails})"


@dataclass(frozen=True)
class Sweep:
    corners: tuple = CORNERS
    supply: tuple = SUPPLY
    ground: tuple = GROUND
    schematic: bool = False
    jobs: int = 0
    out: str = WORK
    config: str = CONFIG
    signoff: str = "signoff"

    def __post_init__(self):
        object.__setattr__(self, "supply", rising(self.supply, "lsup"))
        object.__setattr__(self, "ground", rising(self.ground, "lgnd"))

    def command(self):
        view = ["--schematic"] if self.schematic else []
        jobs = self.jobs or os.cpu_count() or 1
        return [*shlex.split(self.signoff), "sim", self.config, *BENCHES, *view, "--corner", ",".join(self.corners),
                "--samples", "0", "--at", "lsup=" + ",".join(self.supply), "--at", "lgnd=" + ",".join(self.ground),
                "-j", str(jobs), "--out", self.out]

    def view_text(self):
        if self.schematic:
            return "lna_core and lna_bias as schematics and the coils as lumped models"
        return "lna_core and lna_bias extracted (capacitance only) and the coils as lumped models"


@dataclass(frozen=True)
class Line:
    figure: Figure
    worst: Point
    value: float
    supply: tuple
    ground: tuple


@dataclass(frozen=True)
class KMinimum:
    point: Point
    value: float
    frequency: float


@dataclass
class Result:
    sweep: Sweep
    command: str
    outcome: str
    lines: list
    k_minimum: KMinimum


def judge(points, figure, sweep):
    point, value = worst(points, figure)
    supply = largest_held(by_supply(points, sweep.ground[0]), figure)
    ground = largest_held(by_ground(points), figure)
    return Line(figure, point, value, supply, ground)


def deck_leads(path):
    """{lsup, lgnd} as the deck finally sets them; signoff's own .param lines follow the bench's."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}") from error
    leads = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".param":
            for word in fields[1:]:
                name, _, value = word.partition("=")
                if name in ("lsup", "lgnd"):
                    leads[name] = value
    return leads


def k_minimum(run, points, figure):
    """Where K is smallest over the sweep, with its frequency from the stab run's own log."""
    point, value = worst(points, figure)
    folder = Path(run, "spec", "stab", point.folder())
    if not folder.is_dir():
        raise SweepError(f"no stab run at {point.text()} in {run}")
    leads = deck_leads(folder / "run.sp")
    if leads != {"lsup": point.supply, "lgnd": point.ground}:
        raise SweepError(f"{folder}/run.sp sets {leads}, expected lsup={point.supply} lgnd={point.ground}")

    try:
        printed = printed_figures(folder / "post.log")
    except RunError as error:
        raise SweepError(str(error)) from error
    if "k_min" not in printed or "k_min_freq_hz" not in printed:
        raise SweepError(f"{folder}/post.log gives no k_min and k_min_freq_hz")
    if not math.isclose(printed["k_min"], value, rel_tol=1e-6):
        raise SweepError(f"{folder}/post.log gives k_min = {printed['k_min']:g}, values.csv {value:g}")
    return KMinimum(point, value, printed["k_min_freq_hz"])


def check_view(run, sweep, values):
    """Every bench run simulated the view that the sweep asked for, and values.csv agrees."""
    netlists = sorted({value.netlist for value in values})
    if sweep.schematic and netlists != ["schematic"] or not sweep.schematic and "schematic" in netlists:
        raise SweepError(f"{run}: figures on the {', '.join(netlists)} netlist")

    wanted = "schematic" if sweep.schematic else "extracted"
    for bench in BENCHES:
        paths = sorted(Path(run, "spec", bench).glob("*/cells.spice"))
        if not paths:
            raise SweepError(f"{run}: no {bench} runs")
        for path in paths:
            try:
                cells = cell_views(path)
            except RunError as error:
                raise SweepError(str(error)) from error
            wrong = [cell for cell in CELLS if cells.get(cell) != wanted]
            if wrong:
                raise SweepError(f"{path.parent}: {', '.join(wrong)} not {wanted}")


def read_sweep(sweep, root=ROOT):
    run = Path(root, sweep.out)
    try:
        command, status = recorded_command(sweep.out, root)
        values = read_values(run / "spec" / "values.csv")
        log = (run / "signoff.log").read_text()
    except (RunError, OSError) as error:
        raise SweepError(f"{sweep.out}: {error}") from error
    if status not in (0, 1) or (status == 1 and not missed_rows(log)):
        raise SweepError(f"{command} exited with {status} and named no missed row, see {sweep.out}")
    missed = sorted(missed_rows(log))
    outcome = f"exit {status}" + (f", missed: {', '.join(missed)}" if missed else "")
    check_view(run, sweep, values)

    lines, k_point = [], None
    for figure in load_figures(sweep.config, root):
        points = grid(values, figure.row, sweep.corners, sweep.supply, sweep.ground)
        lines.append(judge(points, figure, sweep))
        if figure.row == "stab_k":
            k_point = k_minimum(run, points, figure)
    return Result(sweep, command, outcome, lines, k_point)


def section(result, letter):
    """Markdown lines of the datasheet's supply and ground section."""
    sweep = result.sweep
    stiff = henry_text(sweep.ground[0])
    text = [
        "## Supply and ground", "",
        "The sp and stab benches feed vdd through a supply lead (lsup, in series with 0.1 ohm) and tie the",
        "block's vss to the board through a ground lead (lgnd). The source returns to the board and the",
        "load to vss, so lgnd is shared by the input and output loops.",
        f"Run {letter} sweeps every pair of lsup ({joined([henry_text(lead) for lead in sweep.supply])})",
        f"and lgnd ({joined([henry_text(lead) for lead in sweep.ground])}) at {joined(list(sweep.corners))},",
        f"with {sweep.view_text()}.",
        "The figures below come from that run,",
        f"`{result.command}` ({result.outcome}).",
        "",
        "The worst value is taken over every corner and lead pair. A lead column gives the largest swept",
        "value that meets the limit at every corner together with every smaller swept value, and lists the",
        f"values that fail. The lsup column is judged with lgnd at {stiff}. The lgnd column is judged at",
        "every swept lsup, so a figure that fails at a long supply lead fails the smallest lgnd as well.",
        "",
        f"| figure | limit | worst | at | largest lsup, lgnd {stiff} | largest lgnd, every lsup |",
        "|---|---|---|---|---|---|",
    ]
    for line in result.lines:
        figure = line.figure
        text.append(f"| {figure.label} | {figure.limit_text()} | {figure.value_text(line.value)} | "
                    f"{line.worst.text()} | {held_text(*line.supply, sweep.supply)} | "
                    f"{held_text(*line.ground, sweep.ground)} |")

    k = result.k_minimum
    text += [
        "",
        "With the bypass path attached, S11 at ss_hot fails -8 dB with a 50 pH ground lead, so the lgnd",
        "column of S11 does not hold for the shipped block.",
        "",
        f"Over the whole sweep K is smallest at {k.point.corner} with lsup {henry_text(k.point.supply)} and lgnd "
        f"{henry_text(k.point.ground)}, where it falls to {k.value:.4g} at {k.frequency / 1e9:.4g} GHz.",
        "The stab bench judges K from 10 MHz to 40 GHz.",
    ]
    if k.frequency >= K_TOP_HZ:
        text.append("That is the last point of the sweep, so K may fall further above 40 GHz.")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onelna.supplyground")
    parser.add_argument("--work", default=WORK, help="signoff's out folder for the sweep")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--corner", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--lsup", default=",".join(SUPPLY), help="supply leads, with commas between them")
    parser.add_argument("--lgnd", default=",".join(GROUND), help="ground leads, with commas between them")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematics, while developing")
    parser.add_argument("-j", "--jobs", type=int, default=0, help="cores for signoff (default: all)")
    parser.add_argument("--reuse", action="store_true", help="read the last sweep instead of simulating")
    parser.add_argument("--signoff", default="signoff", help="the sign-off command, split as a shell would")
    parser.add_argument("--output", help="markdown file for the section (default: standard output)")
    args = parser.parse_args(argv)

    def listed(text):
        return tuple(word for word in text.split(",") if word)

    try:
        sweep = Sweep(listed(args.corner), listed(args.lsup), listed(args.lgnd), args.schematic, args.jobs,
                      args.work, args.config, args.signoff)
        if not args.reuse:
            print(f"running {shlex.join(sweep.command())}", file=sys.stderr, flush=True)
            run_signoff(sweep.command(), sweep.out, echo=sys.stderr)
        text = "\n".join(section(read_sweep(sweep), "C")) + "\n"
    except (SweepError, RunError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if args.output:
        Path(args.output).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
