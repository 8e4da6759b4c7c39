# =============================================================================
# settling.py -- lock time from the phase error of each cycle
# =============================================================================

import math

# Lock time: from the write of N (or the release of reset) to the reference
# edge after which the mean phase error over each three merged edges stays
# within SETTLE_BAND of its final value to the end of the run.  The final
# value is the mean of the last FINAL_CYCLES cycles, and the run must go on
# for AFTER_CYCLES or more past the lock time.
SETTLE_BAND  = 10e-12
MERGES       = 3
FINAL_CYCLES = 30
AFTER_CYCLES = 300


class SettlingError(ValueError):
    pass


def _numbers(values, name):
    try:
        numbers = [float(value) for value in values]
    except (TypeError, ValueError):
        raise SettlingError(f"{name} holds a value that is not a number") from None
    return numbers


def merged_means(errors):
    """Mean of each three consecutive errors, nan where one is missing."""
    means = [math.nan] * len(errors)
    for index in range(MERGES - 1, len(errors)):
        window = errors[index - MERGES + 1:index + 1]
        if all(math.isfinite(value) for value in window):
            means[index] = sum(window) / MERGES
    return means


def lock_time(times, errors, start, band=SETTLE_BAND, after=AFTER_CYCLES):
    """Seconds from start to settling, and the final mean phase error (s).

    times are the reference edges (s) and errors fb minus ref at each, nan
    where a cycle held no single feedback edge.  A run that never settles,
    or settles with fewer than after cycles left, raises SettlingError.
    """
    times = _numbers(times, "times")
    errors = _numbers(errors, "errors")
    start = _numbers([start], "start")[0]
    if len(times) != len(errors):
        raise SettlingError(f"{len(times)} times and {len(errors)} errors")
    if len(times) < FINAL_CYCLES + after:
        raise SettlingError(f"{len(times)} cycles, {FINAL_CYCLES + after} needed")
    if not all(math.isfinite(t) for t in times) or not math.isfinite(start):
        raise SettlingError("a time is not finite")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SettlingError("the reference edges do not rise")
    if start > times[0]:
        raise SettlingError("the run starts before its start time")
    if not band > 0:
        raise SettlingError("band must be positive")

    tail = errors[-FINAL_CYCLES:]
    if not all(math.isfinite(value) for value in tail):
        raise SettlingError("the run ends with cycles of no single feedback edge")
    final = sum(tail) / FINAL_CYCLES

    means = merged_means(errors)
    settled = len(means)
    for index in range(len(means) - 1, -1, -1):
        if not (math.isfinite(means[index]) and abs(means[index] - final) <= band):
            break
        settled = index
    if settled > len(means) - after:
        raise SettlingError(f"the mean phase error stays within {band * 1e12:.0f} ps of "
                            f"its final value for only {len(means) - settled} cycles")
    return times[settled] - start, final
