"""Prints each bench run's CPU beside its budget, from the command logs of a signoff run, and their sum."""
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w*?)_?(budget_)?cpu_min = ([0-9.eE+-]+)\s*$")


def runs(folder):
    """CPU and budget of each run (a loop run counts on its own), keyed by the log's folder and run name."""
    table = {}
    for log in sorted(Path(folder).rglob("command.log")):
        place = str(log.parent.relative_to(folder))
        figures = {}
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                run, budget, value = match.groups()
                figures.setdefault(run, {})["budget" if budget else "cpu"] = float(value)
        if not figures:
            table[place] = {}
        for run, values in figures.items():
            table[f"{place} {run}".rstrip()] = values
    return table


def main(folders):
    total_cpu = total_budget = 0.0
    print(f"{'bench run':60s} {'CPU-min':>8s} {'budget':>8s}")
    for folder in folders:
        for place, values in runs(folder).items():
            cpu, budget = values.get("cpu"), values.get("budget")
            total_cpu += cpu or 0
            total_budget += budget or 0
            shown = [f"{value:8.1f}" if value is not None else f"{'none':>8s}" for value in (cpu, budget)]
            print(f"{place:60s} {shown[0]} {shown[1]}")
    print(f"{'sum of the benches printed above':60s} {total_cpu:8.1f} {total_budget:8.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
