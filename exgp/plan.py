import math
from dataclasses import dataclass

import numpy as np

from .spice import Edge

TSTART = 5.0


@dataclass(frozen=True)
class Point:
    slew: float
    load: float
    role: str = "fit"


def output_rises(sense, input_rise):
    return input_rise if sense == "positive_unate" else not input_rise


def window(header, slew, estimate, settings):
    ramp = header.ramp(slew, "rise")
    stop = TSTART + ramp + settings["stop_factor"] * estimate + settings["stop_margin_ps"]
    step = min(max(min(ramp, estimate) / settings["steps_per_edge"], settings["step_min_ps"]), settings["step_max_ps"])
    return stop, step


def transition_estimate(fit_transition, fit_load, load):
    # the transition at the pin-capacitance run, scaled up with the load and never below it
    return fit_transition * max(1.0, load / fit_load)


def edges_for(arc, points, header, estimates, settings, tag):
    edges = []
    for number, point in enumerate(points):
        for input_rise in (True, False):
            rise = output_rises(arc.sense, input_rise)
            estimate = transition_estimate(estimates[rise][0], estimates[rise][1], point.load)
            stop, step = window(header, point.slew, estimate, settings)
            key = f"{tag}.{number}.{'r' if input_rise else 'f'}"
            edges.append(Edge(key, arc.pin, arc.side_levels(), input_rise, rise, point.slew, point.load, stop, step))
    return edges


def nearest_index(values, target):
    return min(values, key=lambda value: (abs(math.log(value / target)), value))


def at_position(index, position):
    """an index value, or for a position between two entries the arithmetic midpoint of that interval"""
    low = int(position)
    if position == low:
        return index[low]
    if position - low != 0.5 or low + 1 >= len(index):
        raise ValueError(f"position {position} is neither an index entry nor an interval midpoint")
    return (index[low] + index[low + 1]) / 2


def reference_points(index_1, index_2, s0, c_in, settings):
    """the reference plan: effort line at S0, then the listed slews at listed loads, by index position"""
    points = [Point(s0, c_in, "h1"), Point(s0, 4 * c_in, "h4")]
    if settings.get("largest_at_s0", True):
        points.append(Point(s0, index_2[-1], "s0max"))
    for slew_position, load_positions in settings["reference"]:
        slew = at_position(index_1, slew_position)
        for load_position in load_positions:
            point = Point(slew, at_position(index_2, load_position))
            if all(abs(point.slew - p.slew) > 1e-9 or abs(point.load - p.load) > 1e-9 for p in points):
                points.append(point)
    return points


def grid_points(index_1, index_2, role="grid"):
    return [Point(slew, load, role) for slew in index_1 for load in index_2]


def random_points(index_1, index_2, count, seed, role, lowest_slew=None):
    # drawn uniformly in (ln S, ln C), kept off the grid lines in both axes
    generator = np.random.default_rng(seed)
    low = np.log([lowest_slew or index_1[0], index_2[0]])
    high = np.log([index_1[-1], index_2[-1]])
    points = []
    while len(points) < count:
        slew, load = np.exp(generator.uniform(low, high))
        off = (min(abs(math.log(slew / s)) for s in index_1) > 0.05 and
               min(abs(math.log(load / c)) for c in index_2) > 0.05)
        if off:
            points.append(Point(round(float(slew), 4), round(float(load), 5), role))
    return points


def transfer_points(index_1, index_2, s0, c_in, placement):
    """a transfer plan: the effort line at S0 and the placement's points, without the largest load at S0"""
    return reference_points(index_1, index_2, s0, c_in, {"reference": placement, "largest_at_s0": False})


def reused_by_fallback(reference, transfer):
    """how many points of an arc state's reference plan its transfer already ran; a transfer point outside the
    reference plan is refused, since the fallback would not reuse it"""
    keys = {(round(point.slew, 6), round(point.load, 6)) for point in reference}
    ran = {(round(point.slew, 6), round(point.load, 6)) for point in transfer}
    outside = sorted(ran - keys)
    if outside:
        raise ValueError(f"transfer point at {outside[0][0]:g} ps, {outside[0][1]:g} fF is not in the reference plan")
    return len(ran)
