import numpy as np
import pytest

from budra import harmonics, loop, ngspice, spectrum
from tools import long_record

CYCLES = 5161
SETTLE = 16


@pytest.fixture(scope="module")
def modulated():
    """An ideal second-order tri-level modulator's code for a -3 dBFS coherent tone."""
    from pydsm.delsig import simulateDSM
    tone = loop.coherent(31e3, CYCLES)
    n = np.arange(SETTLE + CYCLES)
    u = 2 * 10 ** (-3 / 20) * np.sin(2 * np.pi * tone * loop.PERIOD * n)
    return tone, simulateDSM(u, loop.target_ntf(loop.H_INF), nlev=3)[0] / 2


def facts(source, tone, cycles=CYCLES, settle=SETTLE, **more):
    return {"corner": "tt", "commit": "abc1234", "trim_code": 6, "cycles": cycles, "settle": settle,
            "tone_hz": f"{tone:.9g}", "level_dbfs": -3.0, "source": source, "cpu_seconds": "1234",
            "peak_v1": "0.01234", "peak_v2": "0.31000", "v1_range": "0.4700 0.4900", "v2_range": "0.3000 0.6000",
            **more}


def write_records(folder, tone, sine, zero, model_tone=None):
    long_record.write_codes(folder / "sine_codes.txt", sine, facts("transistors", tone))
    model = facts("model", model_tone or tone, settle=0)
    long_record.write_codes(folder / "sine_model_codes.txt", sine[SETTLE:], model)
    long_record.write_codes(folder / "zero_codes.txt", zero, facts("transistors", 0.0, cycles=len(zero) - SETTLE))


# CODE FILES
def test_codes_round_trip_without_settling(tmp_path):
    codes = np.resize([1, 0, -1, 0, 0], SETTLE + 100)
    long_record.write_codes(tmp_path / "codes.txt", codes, facts("transistors", 31e3, cycles=100))
    read, record = long_record.read_codes(tmp_path / "codes.txt")
    assert read["trim_code"] == "6" and read["source"] == "transistors"
    assert np.array_equal(record, codes[SETTLE:])


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("\n-1\n", "\n2\n", 1), "not a tri-level"),
    (lambda text: text.replace("\n0\n", "\nzero\n", 1), "not a code"),
    (lambda text: text.replace("# cycles = 100", "# cycles = 101"), "promises"),
    (lambda text: text.replace("# source = transistors", "# source transistors"), "no '='"),
    (lambda text: text.replace("# settle = 16\n", ""), "no settle"),
])
def test_garbled_code_file_fails(tmp_path, change, message):
    path = tmp_path / "codes.txt"
    long_record.write_codes(path, np.resize([1, 0, -1, 0, 0], SETTLE + 100), facts("transistors", 31e3, cycles=100))
    path.write_text(change(path.read_text()))
    with pytest.raises(ValueError, match=message):
        long_record.read_codes(path)


def test_missing_code_file_fails(tmp_path):
    with pytest.raises(OSError):
        long_record.read_codes(tmp_path / "codes.txt")


# NOTE
def test_note_from_saved_codes(tmp_path, modulated):
    tone, code = modulated
    write_records(tmp_path, tone, code, np.resize([0, 1, 0, -1], SETTLE + 1024))
    rows, regime = long_record.note(tmp_path, tmp_path / "note.md", "a test")
    expected = spectrum.sndr(code[SETTLE:], 1 / loop.PERIOD, loop.BANDWIDTH, tone)
    assert rows["transistors"]["sndr"] == pytest.approx(expected)
    assert rows["model"]["sndr"] == pytest.approx(expected)
    assert rows["model"]["hd3"] == pytest.approx(harmonics.harmonic_dbc(code[SETTLE:], 1 / loop.PERIOD, loop.BANDWIDTH,
                                                                        tone, 3))
    assert regime == ("limit cycle", 4)
    text = (tmp_path / "note.md").read_text()
    assert f"| transistors | {expected:.2f} dB |" in text
    assert "period of 4 cycles (8000.0 kHz)" in text
    assert "abc1234" in text and "-3 dBFS" in text and f"{tone / 1e3:.3f} kHz" in text


def test_note_says_dead_zone(tmp_path, modulated):
    tone, code = modulated
    write_records(tmp_path, tone, code, np.zeros(SETTLE + 1024, dtype=int))
    _, regime = long_record.note(tmp_path, tmp_path / "note.md", "a test")
    assert regime == ("dead zone", None)
    assert "dead zone" in (tmp_path / "note.md").read_text()


def test_note_refuses_records_of_other_tones(tmp_path, modulated):
    tone, code = modulated
    write_records(tmp_path, tone, code, np.zeros(SETTLE + 1024, dtype=int), model_tone=2 * tone)
    with pytest.raises(ValueError, match="tone_hz"):
        long_record.note(tmp_path, tmp_path / "note.md", "a test")


def test_note_fails_without_the_zero_record(tmp_path, modulated):
    tone, code = modulated
    write_records(tmp_path, tone, code, np.zeros(SETTLE + 1024, dtype=int))
    (tmp_path / "zero_codes.txt").unlink()
    with pytest.raises(OSError):
        long_record.note(tmp_path, tmp_path / "note.md", "a test")
    assert not (tmp_path / "note.md").exists()


def test_note_fails_on_a_record_with_no_tone(tmp_path, modulated):
    tone, _ = modulated
    silent = np.resize([0, 1, 0, -1], SETTLE + CYCLES)
    write_records(tmp_path, tone, silent, np.zeros(SETTLE + 1024, dtype=int))
    with pytest.raises(ValueError):
        long_record.note(tmp_path, tmp_path / "note.md", "a test")


# PROBES
def test_swings_known_answer(tmp_path):
    time = np.linspace(0, 2e-6, 2001)
    v1p = 0.48 + 0.01 * np.sin(2 * np.pi * 1e6 * time)
    v2p = 0.45 + 0.2 * np.sin(2 * np.pi * 1e6 * time)
    v1n, v2n = 0.96 - v1p, 0.9 - v2p
    # a larger swing before the record and a spike between instants count only single-ended
    v2p[time < 0.5e-6] = 1.2
    v1p[1300] = 0.6
    columns = [column for wave in (v1p, v1n, v2p, v2n) for column in (time, wave)]
    np.savetxt(tmp_path / "probes.txt", np.column_stack(columns))
    # instants at the peaks of the sine, so the differential peaks are read there
    instants = 0.75e-6 + np.arange(3) * 0.5e-6
    found = long_record.swings(tmp_path / "probes.txt", instants)
    assert found["peak_v1"] == pytest.approx(0.02, rel=1e-3)
    assert found["peak_v2"] == pytest.approx(0.4, rel=1e-3)
    assert found["v1_range"] == pytest.approx((0.47, 0.6), abs=1e-4)
    assert found["v2_range"] == pytest.approx((0.25, 0.65), abs=1e-4)
    # between the peaks the readings are lower
    assert long_record.swings(tmp_path / "probes.txt", instants + 0.125e-6)["peak_v1"] == pytest.approx(0.02 * np.sqrt(0.5),
                                                                                                      rel=1e-3)


def test_swings_fail_on_missing_probes_or_a_short_run(tmp_path):
    np.savetxt(tmp_path / "probes.txt", np.zeros((10, 4)))
    with pytest.raises(ValueError, match="probes"):
        long_record.swings(tmp_path / "probes.txt", np.array([0.0]))
    time = np.linspace(0, 1e-6, 11)
    np.savetxt(tmp_path / "probes.txt", np.column_stack([time, 0 * time] * 4))
    with pytest.raises(ValueError, match="cover"):
        long_record.swings(tmp_path / "probes.txt", np.array([0.5e-6, 1.5e-6]))


def test_bench_refuses_a_corner_other_than_tt(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    with pytest.raises(ngspice.SimulationError, match="tt"):
        long_record.bench("sine", 1152, 139e3, folder=tmp_path / "long")
    assert not (tmp_path / "long").exists()
