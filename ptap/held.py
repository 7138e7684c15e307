import numpy as np

STAGES = 10


def _record(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.shape != value.shape:
        raise ValueError("time and value must be matching records of two points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)) or np.any(np.diff(time) < 0):
        raise ValueError("time and value must be finite, with time rising")
    return time, value


def _inside(time, start, end):
    if not (np.isfinite(start) and np.isfinite(end)) or end <= start:
        raise ValueError("span %.4g to %.4g is empty" % (start, end))
    if start < time[0] or end > time[-1]:
        raise ValueError("span %.4g to %.4g is outside the record" % (start, end))


# EDGES

def first_after(times, after, within):
    """First edge time later than after and no more than within after it."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)) or not within > 0:
        raise ValueError("edge times must be finite and the span positive")
    later = times[(times > after) & (times <= after + within)]
    if later.size == 0:
        raise ValueError("no edge within %.4g of %.4g" % (within, after))
    return float(later.min())


# LEVELS

def sample(time, value, at):
    """Value of a record at one time, interpolated."""
    time, value = _record(time, value)
    if not time[0] <= at <= time[-1]:
        raise ValueError("time %.4g is outside the record" % at)
    return float(np.interp(at, time, value))


def _span(time, value, start, end):
    time, value = _record(time, value)
    _inside(time, start, end)
    keep = (time > start) & (time < end)
    span_time = np.concatenate(([start], time[keep], [end]))
    span_value = np.concatenate(([np.interp(start, time, value)], value[keep], [np.interp(end, time, value)]))
    return span_time, span_value


def span_mean(time, value, start, end):
    """Time average of a record from start to end."""
    span_time, span_value = _span(time, value, start, end)
    area = np.sum(0.5 * (span_value[1:] + span_value[:-1]) * np.diff(span_time))
    return float(area / (end - start))


def span_least(time, value, start, end):
    return float(_span(time, value, start, end)[1].min())


def span_most(time, value, start, end):
    return float(_span(time, value, start, end)[1].max())


# CONVERTER WINDOWS

def windows(table, row, opens, closes, stage):
    """Trigger, opening, closing and reset opening of each converter's window in one row.

    table is the rising tap edges (mismatch.tap_table), opens and closes the falling and
    rising edges of each converter's charging switch gate (pulse_n), stage the stage delay.
    Converter 1's window starts from the row before's tap10 and the others' from tap k-1.
    A ramp is reset by the window before its own, so its reset opens in the next row.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != STAGES + 1:
        raise ValueError("need a table of %d tap edges a row" % (STAGES + 1))
    if not 1 <= row < len(table):
        raise ValueError("row %d has no row before it in the table" % row)
    if len(opens) != STAGES or len(closes) != STAGES:
        raise ValueError("need the switch edges of %d converters" % STAGES)
    if not stage > 0:
        raise ValueError("stage delay must be positive")
    triggers = np.array([table[row - 1, -1]] + list(table[row, 1:STAGES]))
    openings, closings, resets = [], [], []
    for k in range(STAGES):
        try:
            opening = first_after(opens[k], triggers[k], 0.5 * stage)
            closing = first_after(closes[k], opening, 1.5 * stage)
            if closing < table[row, k + 1] - 0.5 * stage:
                raise ValueError("window closes %.4g before its tap edge" % (table[row, k + 1] - closing))
            reset = first_after(opens[k - 1], closing, STAGES * stage)
        except ValueError as error:
            raise ValueError("converter %d: %s" % (k + 1, error))
        openings.append(opening)
        closings.append(closing)
        resets.append(reset)
    return {"trigger": triggers, "opening": np.array(openings), "closing": np.array(closings),
            "reset": np.array(resets)}


def converter1_lead(delays):
    """Converter 1's opening delay less the mean of the other nine, negative when it opens early."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (STAGES,) or not np.all(np.isfinite(delays)):
        raise ValueError("need %d finite opening delays" % STAGES)
    return float(delays[0] - delays[1:].mean())


def rms_spread(values):
    """rms deviation of the values from their mean."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("need two or more finite values")
    return float(np.sqrt(np.mean((values - values.mean()) ** 2)))


def full_spread(values):
    """Largest less smallest of the values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("need two or more finite values")
    return float(values.max() - values.min())
