# ======================================================================
# searches.py  what a chain search deck prints, for the tests
# ======================================================================

import math

from sweepflop import characterise


def lost_bits(ramp):
    """A count of lost bits that differs from ramp to ramp."""
    return 3 + int(ramp * 1e9) % 5


def printed(search, shifts, finer=None, head=""):
    """Results that a search deck prints for a chain for which shifts(ramp)
    tells whether every bit arrives; finer(ramp) gives the count on the
    finer integrator, by default the same as the first."""
    good, fail = search.shortest, search.longest

    def lost(ramp):
        return 0 if shifts(ramp) else lost_bits(ramp)

    finer = finer or lost
    ramps, errors = [good, fail], [lost(good), lost(fail)]
    searching = errors[0] == 0 and errors[1] > 0
    for _ in range(search.steps):
        if not searching:
            ramps.append(0.0)
            errors.append(characterise.NOT_RUN)
            continue
        middle = math.sqrt(good * fail) if search.geometric else (good + fail) / 2
        ramps.append(middle)
        errors.append(lost(middle))
        if shifts(middle):
            good = middle
        else:
            fail = middle
    reruns = [(0.0, characterise.NOT_RUN), (0.0, characterise.NOT_RUN)]
    if searching:
        reruns = [(good, finer(good)), (fail, finer(fail))]
    elif errors[0] == 0:
        reruns[0] = (fail, finer(fail))
    return as_results(ramps, errors, reruns, head)


def as_results(ramps, errors, reruns=((0.0, characterise.NOT_RUN), (0.0, characterise.NOT_RUN)), head=""):
    results = {}
    for number, (ramp, count) in enumerate(zip(ramps, errors)):
        results[f"{head}chain_ramp_{number}"] = ramp
        results[f"{head}chain_errors_{number}"] = float(count)
    for number, (ramp, count) in enumerate(reruns):
        results[f"{head}rerun_ramp_{number}"] = ramp
        results[f"{head}rerun_errors_{number}"] = float(count)
    return results
