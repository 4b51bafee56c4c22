import math


class TransferError(Exception):
    pass


def trip(inputs, outputs, level, edge):
    """Input voltage at which the output first crosses level on one sweep, interpolated between
    the two points around the crossing. edge is 'fall' for an upward sweep of an inverting stage
    and 'rise' for a downward one. Returns (trip, step, jump) with step the input spacing of the
    crossing pair and jump the output change over it, or None when the output never crosses."""
    if edge not in ("fall", "rise"):
        raise TransferError(f"edge must be fall or rise, not {edge!r}")
    if len(inputs) != len(outputs) or len(inputs) < 2:
        raise TransferError(f"a sweep needs two or more points, got {len(inputs)} and {len(outputs)}")
    if not all(math.isfinite(value) for value in [*inputs, *outputs]):
        raise TransferError("sweep holds a value that is not a number")
    steps = [b - a for a, b in zip(inputs, inputs[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise TransferError("sweep input is not monotonic")

    for k in range(len(outputs) - 1):
        before, after = outputs[k], outputs[k + 1]
        crossed = before > level >= after if edge == "fall" else before < level <= after
        if crossed:
            share = (level - before) / (after - before)
            point = inputs[k] + share * (inputs[k + 1] - inputs[k])
            return point, abs(inputs[k + 1] - inputs[k]), after - before
    return None


def level_at(inputs, outputs, value):
    """Output at the sweep point nearest to value, which must lie within one step of it."""
    if not inputs:
        raise TransferError("empty sweep")
    nearest = min(range(len(inputs)), key=lambda k: abs(inputs[k] - value))
    spacing = abs(inputs[1] - inputs[0]) if len(inputs) > 1 else 0.0
    if abs(inputs[nearest] - value) > spacing / 2 + 1e-12:
        raise TransferError(f"the sweep does not reach {value:g}")
    return outputs[nearest], nearest
