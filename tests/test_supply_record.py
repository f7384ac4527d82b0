"""tools/supply_record.py: charge per clock period and the fit against code steps."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import supply_record  # noqa: E402


def test_charge_of_a_constant_current():
    time = np.linspace(0, 10e-9, 101)
    charge = supply_record.per_cycle_charge(time, np.full(time.size, 2e-3), np.array([1e-9, 3e-9, 7e-9]))
    assert np.allclose(charge, [4e-12, 8e-12])


def test_charge_per_step_and_sign():
    # a source that sinks 1 uA and one 50 fC pulse per unit of code step after each edge
    period = 1e-9
    steps = np.array([0, 1, 2, 1, 0, 2])
    edges = np.arange(steps.size + 1) * period
    time = np.linspace(0, edges[-1], 60001)
    current = np.full(time.size, 1e-6)   # ngspice's sign: positive flows into the source, a sink
    for edge, step in zip(edges[:-1], steps):
        pulse = (time >= edge) & (time < edge + 0.1 * period)
        current[pulse] -= step * 50e-15 / (0.1 * period)
    figures = supply_record.pin_figures(time, current, np.full(time.size, 0.2), edges, steps)
    assert abs(figures["charge_per_step_fc"] - 50.0) < 0.5
    assert abs(figures["charge_at_no_step_fc"] + 1.0) < 0.05
    assert figures["lowest_ua"] < 0 < figures["highest_ua"]
