"""CPU budget of one run of each bench at one corner, in CPU-minutes."""

import os

# One run at one corner. The whole CI's share of each bench, its faults and the tests are in the
# Continuous integration document, CI budget; keep the two the same. The loop bench prints its own
# runs' budgets, sized from their devices and time points.
BUDGET_CPU_MIN = {
    "dco": 2.0,
    "div": 7.0,
    "tdc": 1.5,
    "tdc_mismatch": 4.0,
    "model": 2.5,
    "logic": 7.0,
    "flow": 25.0,
}


def cpu_min():
    """CPU of this process and every child it has waited for."""
    usage = os.times()
    return (usage.user + usage.system + usage.children_user + usage.children_system) / 60


def report(bench):
    print(f"cpu_min = {cpu_min():.1f}")
    print(f"budget_cpu_min = {BUDGET_CPU_MIN[bench]:.1f}")
