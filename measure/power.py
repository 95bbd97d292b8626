from .waves import MeasureError


def average_power(waves, found, iref):
    """Mean of vdd times (supply current + iref) over the whole cycles between the first and last cycle start."""
    if len(found) < 2:
        raise MeasureError("power needs at least two cycle starts")
    start, stop = found[0].sample, found[-1].sample
    return waves.mean(waves["vdd"] * (waves["idd"] + iref), start, stop)
