"""front_end.gain_readings shares one trim among runs with the same inputs."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import front_end  # noqa: E402
from budra import trim  # noqa: E402


def test_same_inputs_measure_once(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(front_end, "CACHE", tmp_path / "cache")
    calls = []

    def measured(codes, name, chunk, header):
        calls.append(header)
        return [trim.read(code, 10.0 + code, front_end.RATIO) for code in codes[:4]] + [trim.read(4, None, 0.6)]

    monkeypatch.setattr(front_end, "_measured_readings", measured)
    first = front_end.gain_readings()
    again = front_end.gain_readings()
    assert calls == [None]
    assert again == first

    # another corner header, or another netlist, measures again
    header.write_text("* ss_cold\n")
    front_end.gain_readings()
    netlist.write_text("* other cells\n")
    front_end.gain_readings()
    assert len(calls) == 3
