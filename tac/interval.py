# Trigger, clock edges and interval

import numpy as np

from tac.waves import MeasurementError, crossings

PEDESTAL = 64
STRETCH = 128


def triggers(time, trig, vdd):
    found = crossings(time, trig, vdd / 2, "rise")
    if found.size == 0:
        raise MeasurementError("trig never rises through vdd/2")
    return found


def clock_edges(time, clk, vdd):
    edges = crossings(time, clk, vdd / 2, "rise")
    if edges.size < 2:
        raise MeasurementError(f"clk has {edges.size} rising edges, need at least 2")
    return edges


def edge_after(edges, when, count):
    later = edges[edges > when]
    if later.size < count:
        raise MeasurementError(
            f"only {later.size} clock edges after {when * 1e9:.3f} ns, need {count}")
    return float(later[count - 1])


def period_at(edges, when):
    # Average over the edge before the trigger and the two after it
    before = edges[edges <= when][-1:]
    after = edges[edges > when][:2]
    around = np.concatenate((before, after))
    if around.size < 2 or after.size < 2:
        raise MeasurementError(f"too few clock edges around {when * 1e9:.3f} ns")
    return float((around[-1] - around[0]) / (around.size - 1))


def spec_interval(edges, trigger):
    end = edge_after(edges, trigger, 2)
    period = period_at(edges, trigger)
    return end - trigger, end, period


def ideal_code(interval, period):
    # Round halves up, not to even, so the ideal code steps at the same fraction every time
    lsb = period / STRETCH
    return int(np.floor(interval / lsb + 0.5)) - PEDESTAL
