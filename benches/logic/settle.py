"""Hop settling from the feedback edges the bench records."""

import math

TOLERANCE = 1e-3
# a hop counts as settled once it has stayed within tolerance this long
CONFIRM = 1.0e-6


def settle_time(start, edges, target_hz, tolerance=TOLERANCE, confirm=CONFIRM):
    """Seconds from start until the output frequency stays within tolerance of target_hz.

    edges holds one (time, count, open) a feedback edge, in order: count is the
    output cycles of the period that the edge begins, open whether the loop was still
    open there. The frequency of each period is its count over its length, as the
    model's hop figure takes it, and a period that ends with the loop open counts as
    out of tolerance. Returns math.inf when the last violation is not followed by
    confirm seconds of edges.
    """
    if target_hz <= 0:
        raise ValueError("target frequency must be positive")
    edges = list(edges)
    if len(edges) < 2:
        raise ValueError("fewer than two feedback edges")
    last_violation = start
    for (time, count, _), (after, _, open_loop) in zip(edges, edges[1:]):
        if not after > time:
            raise ValueError(f"feedback edges out of order at {after:.9e} s")
        if count <= 0:
            raise ValueError(f"period at {time:.9e} s counts {count} cycles")
        frequency = count / (after - time)
        if open_loop or abs(frequency / target_hz - 1) > tolerance:
            last_violation = after
    if edges[-1][0] - last_violation < confirm:
        return math.inf
    return last_violation - start
