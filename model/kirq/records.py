# ----------------------------------------------------------------------------
# records.py   Statistics and tables of the long model records
# ----------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np
from scipy import stats

NOISE_GROUPS = (("Input resistors",             ("input_",)),
                ("Termination and ladder",      ("termination", "ladder")),
                ("Cross resistors",             ("cross",)),
                ("Rc with switches",            ("zero_",)),
                ("Op-amps",                     ("opamp_",)),
                ("Isolation and load",          ("isolation", "load")))


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------
def _samples(name, values, least=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values)
    if array.ndim != 1 or not np.issubdtype(array.dtype, np.number) or np.iscomplexobj(array):
        raise ValueError(f"{name} must be a 1-D array of real numbers")
    if array.size < least:
        raise ValueError(f"{name} has {array.size} values, needs {least}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array.astype(float)


def _real(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.number)):
        raise ValueError(f"{name} is not a number")
    if not np.isfinite(value):
        raise ValueError(f"{name} is {value}")
    return float(value)


# ----------------------------------------------------------------------------
# Spread of samples
# ----------------------------------------------------------------------------
def relative_sigma(values):
    """Sample standard deviation over the mean, for positive block values."""
    values = _samples("values", values, least=2)
    if np.any(values <= 0):
        raise ValueError("block values must be positive")
    return float(np.std(values, ddof=1) / np.mean(values))


def pair_sigma(sigma, segments=1):
    """Relative sigma of a differential element from that of one device.

    Each side is segments devices in series, which averages their draws, and
    the differential value averages the two sides.
    """
    sigma = _real("sigma", sigma)
    if sigma < 0:
        raise ValueError(f"sigma {sigma} is negative")
    if isinstance(segments, bool) or not isinstance(segments, (int, np.integer)) or segments < 1:
        raise ValueError(f"segments must be a positive whole number, not {segments}")
    return sigma / np.sqrt(2 * segments)


def corner_sigmas(typical, high, low):
    """Relative sigmas below and above typical, each corner taken as 3 sigma."""
    typical, high, low = (_real(name, value) for name, value in
                          (("typical", typical), ("high", high), ("low", low)))
    if not 0 < low < typical < high:
        raise ValueError(f"corners {low:g} and {high:g} do not bracket typical {typical:g}")
    return (typical - low) / typical / 3, (high - typical) / typical / 3


def split_normal(deviates, sigma_low, sigma_high):
    """Relative errors with one sigma below zero and another above it."""
    deviates = np.asarray(deviates, dtype=float)
    if not np.all(np.isfinite(deviates)):
        raise ValueError("deviates hold NaN or infinite values")
    for name, sigma in (("sigma_low", sigma_low), ("sigma_high", sigma_high)):
        if _real(name, sigma) < 0:
            raise ValueError(f"{name} {sigma} is negative")
    return np.where(deviates < 0, deviates * sigma_low, deviates * sigma_high)


def correlation_span(samples):
    """Least and greatest correlation between columns, one row per draw."""
    if samples is None:
        raise ValueError("samples are missing")
    array = np.asarray(samples)
    if array.ndim != 2 or not np.issubdtype(array.dtype, np.number) or np.iscomplexobj(array):
        raise ValueError("samples must be a 2-D array of real numbers")
    if array.shape[0] < 3 or array.shape[1] < 2:
        raise ValueError(f"samples of shape {array.shape} need 3 draws of 2 columns")
    if not np.all(np.isfinite(array)) or np.any(np.ptp(array, axis=0) == 0):
        raise ValueError("every column must be finite and vary")
    matrix = np.corrcoef(array.astype(float), rowvar=False)
    pairs = matrix[np.triu_indices_from(matrix, k=1)]
    return float(pairs.min()), float(pairs.max())


# ----------------------------------------------------------------------------
# Figures over dies
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Summary:
    count: int
    mean: float
    sigma: float
    worst: float


def summary(values, worst):
    """Mean, sigma and worst value of a figure over dies.

    worst is "high" or "low" for the side that is worse, or a target, in which
    case the value farthest from it on either side is worst.
    """
    values = _samples("values", values)
    if worst == "high":
        extreme = values.max()
    elif worst == "low":
        extreme = values.min()
    else:
        target = _real("target", worst)
        extreme = values[np.argmax(np.abs(values - target))]
    sigma = float(np.std(values, ddof=1)) if values.size > 1 else 0.0
    return Summary(int(values.size), float(values.mean()), sigma, float(extreme))


def outside(values, low=None, high=None):
    """Number of values below low or above high."""
    values = _samples("values", values, least=0)
    if low is None and high is None:
        raise ValueError("no limit given")
    count = 0
    if low is not None:
        count += int(np.sum(values < _real("low", low)))
    if high is not None:
        count += int(np.sum(values > _real("high", high)))
    return count


def failure_rate_bound(failures, count, confidence=0.95):
    """One-sided upper Clopper-Pearson bound on a failure rate from failures of count dies.

    With no failure it is 1 - (1 - confidence)^(1/count), about 3/count at 95%.
    """
    for name, value in (("failures", failures), ("count", count)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise ValueError(f"{name} must be a whole number, not {value!r}")
    confidence = _real("confidence", confidence)
    if count < 1 or not 0 <= failures <= count:
        raise ValueError(f"{failures} failures of {count} dies")
    if not 0 < confidence < 1:
        raise ValueError(f"confidence {confidence} is not between 0 and 1")
    if failures == count:
        return 1.0
    return float(stats.beta.ppf(confidence, failures + 1, count - failures))


# ----------------------------------------------------------------------------
# Drift over temperature
# ----------------------------------------------------------------------------
def drift_per_degree(temperatures, errors_pct):
    """Slope of a least-squares line through the centre errors, %/C."""
    temperatures = _samples("temperatures", temperatures, least=2)
    errors = _samples("errors_pct", errors_pct, least=2)
    if errors.size != temperatures.size:
        raise ValueError(f"{errors.size} errors for {temperatures.size} temperatures")
    if np.ptp(temperatures) == 0:
        raise ValueError("temperatures are all the same")
    return float(np.polyfit(temperatures, errors, 1)[0])


def interval(slope_pct_per_c, limit_pct):
    """Temperature change at which a drift reaches the limit, C."""
    slope = _real("slope", slope_pct_per_c)
    limit = _real("limit", limit_pct)
    if slope == 0 or limit <= 0:
        raise ValueError(f"no interval for a {slope:g} %/C drift and a {limit:g} % limit")
    return limit / abs(slope)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def noise_groups(sources):
    """Output noise power of each source added up by group, in NOISE_GROUPS order."""
    if not sources:
        raise ValueError("no noise sources")
    groups = {name: 0.0 for name, _ in NOISE_GROUPS}
    for source, power in sources.items():
        power = np.asarray(power, dtype=float)
        if power.size != 1 or not np.isfinite(power).all() or power.item() < 0:
            raise ValueError(f"noise of {source} is not one positive power")
        group = next((name for name, prefixes in NOISE_GROUPS
                      if source.startswith(prefixes)), None)
        if group is None:
            raise ValueError(f"noise source {source} belongs to no group")
        groups[group] += power.item()
    return groups


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def list_table(title, header, rows):
    """A reStructuredText list table, in which an empty cell reads as a dash."""
    if not rows:
        raise ValueError(f"table {title} has no rows")
    for row in rows:
        if len(row) != len(header):
            raise ValueError(f"row {row} of {title} has {len(row)} cells, not {len(header)}")
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        cells = [str(cell) if cell not in (None, "") else "-" for cell in row]
        lines.append("   * - " + "\n     - ".join(cells))
    return "\n".join(lines) + "\n"


def generated(generator, parts):
    """A generated document from its tables and paragraphs."""
    if not parts:
        raise ValueError("a generated document needs at least one part")
    return f".. Written by {generator}; do not edit.\n\n" + "\n".join(parts)
