import numpy as np

from budra.spectrum import hann

# A coherent tone under a Hann window lands in its own bin and the two beside it.
HALF_WIDTH = 1
# the tone must stand this far above the in-band floor of three bins
PRESENT_DB = 30.0
SHORTEST = 256


def _record(code):
    code = np.asarray(code, dtype=float)
    if code.ndim != 1 or code.size < SHORTEST:
        raise ValueError(f"need a record of at least {SHORTEST} samples")
    if not np.all(np.isfinite(code)):
        raise ValueError("record holds a value that is not finite")
    return code


def _spectrum(code, rate, bandwidth, frequency):
    n = code.size
    exact = frequency * n / rate
    tone = int(round(exact))
    if abs(exact - tone) > 1e-6:
        raise ValueError(f"the tone ({frequency:.6g} Hz) is not coherent with {n} samples")
    edge = int(bandwidth * n / rate)
    if tone - HALF_WIDTH <= 1 or tone + HALF_WIDTH > edge:
        raise ValueError("tone too close to DC or outside the band for this record")
    power = np.abs(np.fft.rfft((code - code.mean()) * hann(n))) ** 2
    return power, tone, edge


def _bins(power, center):
    return power[center - HALF_WIDTH:center + HALF_WIDTH + 1].sum()


def tone_power(code, rate, bandwidth, frequency):
    """Power of the tone and the in-band floor over as many bins, checking that the
    tone is there."""
    power, tone, edge = _spectrum(_record(code), rate, bandwidth, frequency)
    taken = {bin for order in range(1, edge // tone + 2) for bin in range(order * tone - HALF_WIDTH,
                                                                          order * tone + HALF_WIDTH + 1)}
    rest = [bin for bin in range(2, edge + 1) if bin not in taken]
    if len(rest) < 3:
        raise ValueError("too few in-band bins besides the tone and its harmonics")
    signal = _bins(power, tone)
    floor = (2 * HALF_WIDTH + 1) * np.median(power[rest])
    if not signal > floor * 10 ** (PRESENT_DB / 10):
        raise ValueError(f"no tone at {frequency:.6g} Hz: it stands less than {PRESENT_DB:g} dB above the in-band floor")
    return signal, floor


def harmonic_dbc(code, rate, bandwidth, frequency, order):
    """Power at order times the tone over the tone's power, in dBc."""
    if order != int(order) or order < 2:
        raise ValueError("a harmonic's order is a whole number of 2 or more")
    code = _record(code)
    signal, _ = tone_power(code, rate, bandwidth, frequency)
    power, tone, _ = _spectrum(code, rate, bandwidth, frequency)
    harmonic = int(order) * tone
    if harmonic + HALF_WIDTH >= power.size:
        raise ValueError(f"harmonic {order} lies above half the rate")
    return 10 * np.log10(_bins(power, harmonic) / signal)


def floor_dbc(code, rate, bandwidth, frequency):
    """In-band floor over a tone's bins, against the tone, in dBc: the smallest
    harmonic that the record resolves."""
    signal, floor = tone_power(code, rate, bandwidth, frequency)
    return 10 * np.log10(floor / signal)


def regime(code):
    """'dead zone' if the code stays at 0, 'stuck' if it stays at +1 or -1, 'limit
    cycle' with its period in samples if it repeats within a quarter of the record,
    and otherwise 'no period'."""
    code = np.asarray(code, dtype=float)
    if code.ndim != 1 or code.size < 16:
        raise ValueError("need a record of at least 16 codes")
    if not np.all(np.isin(code, (-1.0, 0.0, 1.0))):
        raise ValueError("record holds a value that is not a tri-level code")
    if not np.any(code):
        return "dead zone", None
    if np.all(code == code[0]):
        return "stuck", None
    for period in range(1, code.size // 4 + 1):
        if np.array_equal(code[period:], code[:-period]):
            return "limit cycle", period
    return "no period", None
