from bisect import bisect_left

from .records import RecordError

BITS = 8


def value_at(times, values, t):
    """Linear interpolation of a sampled waveform."""
    if not times[0] <= t <= times[-1]:
        raise RecordError(f"time {t:g} outside the record")
    i = bisect_left(times, t)
    if times[i] == t or i == 0:
        return values[i]
    t0, t1 = times[i - 1], times[i]
    return values[i - 1] + (values[i] - values[i - 1]) * (t - t0) / (t1 - t0)


def rising_edges(times, values, threshold):
    edges = []
    for i in range(1, len(times)):
        if values[i - 1] < threshold <= values[i]:
            t0, t1 = times[i - 1], times[i]
            edges.append(t0 + (threshold - values[i - 1]) * (t1 - t0) / (values[i] - values[i - 1]))
    return edges


def read_conversions(columns, vdd, delay):
    """(time, code) of each result on data[7:0], read `delay` seconds after valid rises."""
    threshold = vdd / 2
    times = columns["time"]
    conversions = []
    for edge in rising_edges(times, columns["v(valid)"], threshold):
        t = edge + delay
        if t > times[-1]:
            break
        code = 0
        for bit in range(BITS - 1, -1, -1):
            level = value_at(times, columns[f"v(d{bit})"], t)
            if abs(level - threshold) < 0.25 * vdd:
                raise RecordError(f"data bit {bit} at {level:.3f} V is no logic level at {t:g} s")
            code = code << 1 | (level > threshold)
        conversions.append((edge, code))
    return conversions


def code_centre(code, lsb):
    """Differential input at the centre of a code, with transitions at (k - 128) LSB."""
    if not 0 <= code < 1 << BITS:
        raise ValueError(f"no code {code}")
    return (code - 127.5) * lsb


CODE_COLUMNS = [f"v(d{bit})" for bit in range(BITS - 1, -1, -1)] + ["v(valid)"]
