from .codes import value_at

SINK_SUPPLY = 1.8


def average(times, values, start, stop):
    """Time average of a sampled waveform over [start, stop], trapezoidal."""
    if not times[0] <= start < stop <= times[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s outside the record")
    points = [(start, value_at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def source_power(times, voltage, current, start, stop):
    """Average power that one bench source delivers; `current` is positive out of the source.

    A source that sinks on average counts as a 1.8 V supply delivering that current."""
    mean_current = average(times, current, start, stop)
    if mean_current < 0:
        return SINK_SUPPLY * -mean_current
    return average(times, [v * i for v, i in zip(voltage, current)], start, stop)
