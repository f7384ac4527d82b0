#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from budra import ngspice, trim  # noqa: E402
import front_end  # noqa: E402

# A part trimmed at the corner keeps its code at every temperature and supply.
TEMPERATURES = {-20.0: "cold", 27.0: "room", 85.0: "hot"}
SUPPLIES = {1.08: "low", 1.2: "mid", 1.32: "high"}
CONDITIONS = [(temperature, supply) for temperature in TEMPERATURES for supply in SUPPLIES]


def held(code, temperature, vdd, name):
    """Gm*R1 at a held code, at another temperature and supply."""
    fixture = front_end.FIXTURE.replace("{vdd}", f"{vdd}") + f".temp {temperature}\n"
    return front_end.admittance_sweep(codes=[code], name=name, fixture=fixture)[code]


def main():
    chosen = trim.pick(front_end.gain_readings())
    at_trim = front_end.admittance_sweep(codes=[chosen.code], name="at_trim")[chosen.code]
    # the same point through the override path, so a .temp or supply that did not
    # take effect shows as a mismatch rather than as copies of the trim point
    vdd = ngspice.param("vdd")
    again = held(chosen.code, ngspice.param("temp"), vdd, "again")
    if abs(again - at_trim) > 1e-4:
        raise ngspice.SimulationError(f"override path reads {again:.5f} against {at_trim:.5f} at the trim point")

    readings = {}
    for temperature, supply in CONDITIONS:
        name = f"held_{temperature:+.0f}c_{supply:.2f}v".replace("-", "m").replace("+", "p").replace(".", "p")
        readings[(temperature, supply)] = held(chosen.code, temperature, supply, name)
        print(f"{temperature:+.0f} C, {supply:.2f} V: Gm*R1 {readings[(temperature, supply)]:.5f}", file=sys.stderr)
    if len(set(round(value, 6) for value in readings.values())) == 1:
        raise ngspice.SimulationError("every held condition reads the same, so no condition took effect")

    highest = max(readings, key=readings.get)
    lowest = min(readings, key=readings.get)
    print(f"code = {chosen.code}")
    print(f"gmr1_trim = {at_trim:.5f}")
    for (temperature, supply), value in readings.items():
        print(f"gmr1_{TEMPERATURES[temperature]}_{SUPPLIES[supply]} = {value:.5f}")
    print(f"gmr1_highest = {readings[highest]:.5f}")
    print(f"gmr1_lowest = {readings[lowest]:.5f}")


if __name__ == "__main__":
    ngspice.guard(main, "trim_temperature")
