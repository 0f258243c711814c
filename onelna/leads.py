"""Put the drawn Q2 base leads back into the extracted core as inductors."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SUFFIXES = ("_plain", "_leads")


class LeadError(Exception):
    pass


def base_inductances(leads_file):
    """{Q2 instance: pH} from the table that layout/lna_core.py writes."""
    values = {}
    for line in Path(leads_file).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split("\t")
        if len(fields) != 5:
            raise LeadError(f"{leads_file}: cannot read line: {line!r}")
        name = fields[0]
        if name.endswith(" base"):
            values[name.removesuffix(" base")] = float(fields[3])
    if not values:
        raise LeadError(f"{leads_file}: no Q2 base lead")
    return values


def with_base_leads(netlist, inductance_ph, emitters=10):
    """The netlist with each npn13G2 of nx=emitters fed at its base through inductance_ph."""
    lines, count = [], 0
    for line in netlist.splitlines():
        fields = line.split()
        if (len(fields) >= 7 and fields[0][0] in "xX" and fields[5].lower() == "npn13g2"
                and f"nx={emitters}" in (field.lower() for field in fields[6:])):
            name, base = fields[0], fields[2]
            inner = f"{name.lower()}_base_lead"
            fields[2] = inner
            lines.append(" ".join(fields))
            lines.append(f"L{name.lower()}_lead {inner} {base} {inductance_ph:g}p")
            count += 1
        else:
            lines.append(line)
    if count == 0:
        raise LeadError(f"no npn13G2 with nx={emitters} in the netlist")
    return "\n".join(lines) + "\n", count


def rerun(corner_dir, inductance_ph, suffix):
    """Copy one corner's stab run, add the base leads (none at 0 pH) and run it again."""
    leads_dir = corner_dir.with_name(corner_dir.name + suffix)
    shutil.rmtree(leads_dir, ignore_errors=True)
    shutil.copytree(corner_dir, leads_dir)
    count = 0
    if inductance_ph:
        text, count = with_base_leads((corner_dir / "cells.spice").read_text(), inductance_ph)
        (leads_dir / "cells.spice").write_text(text)

    # The copy runs by hand, so it gets the kit's own start-up file for its OSDI models.
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    shutil.copy(kit / ".spiceinit", leads_dir / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", PYTHONPATH=str(ROOT))
    for command in (["ngspice", "-b", "run.sp"], [sys.executable, "-m", "onelna.stability", "stab.raw"]):
        result = subprocess.run(command, cwd=leads_dir, capture_output=True, text=True, env=environment)
        if result.returncode != 0:
            raise LeadError(f"{leads_dir}: {' '.join(command)} exited with {result.returncode}")
    figures = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            figures[name.strip()] = float(value)
    if not figures:
        raise LeadError(f"{leads_dir}: the stability post printed no figure")
    return count, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of a signoff sim run of the stab bench")
    parser.add_argument("leads", help="lead table written by layout/lna_core.py")
    args = parser.parse_args(argv)

    try:
        inductances = base_inductances(args.leads)
        worst = max(inductances.values())
        corners = sorted(path for path in Path(args.runs, "spec", "stab").iterdir()
                         if path.is_dir() and not path.name.endswith(SUFFIXES))
        if not corners:
            raise LeadError(f"{args.runs}: no stab run")
        print(f"base_lead_ph = {worst:g}")
        for corner_dir in corners:
            for suffix, inductance in zip(SUFFIXES, (0.0, worst)):
                count, figures = rerun(corner_dir, inductance, suffix)
                if inductance and count != len(inductances):
                    raise LeadError(f"{count} Q2 instances in the netlist, {len(inductances)} leads in the table")
                print(" ".join([corner_dir.name + suffix] + [f"{name} = {value:.6g}" for name, value in figures.items()]))
    except (LeadError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
