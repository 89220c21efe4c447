from dataclasses import dataclass

import numpy as np
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import RBF, ConstantKernel, Matern, WhiteKernel
from sklearn.linear_model import LinearRegression


class FitError(Exception):
    pass


BASES = {
    "linear": lambda slew: np.stack([slew], axis=-1),
    "quadratic": lambda slew: np.stack([slew, slew ** 2], axis=-1),
    "log": lambda slew: np.stack([np.log(slew)], axis=-1),
    "linear_log": lambda slew: np.stack([slew, np.log(slew)], axis=-1),
}
KERNELS = ("rbf", "matern52", "matern32")


def kernel(name, shortest=1e-2):
    start = max(1.0, shortest)
    if name == "rbf":
        core = RBF(length_scale=[start, start], length_scale_bounds=(shortest, 1e3))
    elif name == "matern52":
        core = Matern(length_scale=[start, start], length_scale_bounds=(shortest, 1e3), nu=2.5)
    elif name == "matern32":
        core = Matern(length_scale=[start, start], length_scale_bounds=(shortest, 1e3), nu=1.5)
    else:
        raise FitError(f"unknown kernel {name}")
    return ConstantKernel(1.0, (1e-4, 1e4)) * core + WhiteKernel(1e-6, (1e-10, 1e-2))


def effort_line(h1, q1, h4, q4):
    if not h4 > h1:
        raise FitError(f"effort line needs two efforts in order, got h {h1} and {h4}")
    slope = (q4 - q1) / (h4 - h1)
    return slope, q1 - slope * h1


class Ranged:
    """a model that knows the slew and load range of its own fit points, and is evaluated as a prior only
    inside it"""
    # relative slack on the range ends, for values that went through a unit change and back
    SLACK = 1e-9

    def inside(self, slew, load):
        slew, load = np.asarray(slew, dtype=float), np.asarray(load, dtype=float)
        for name, values, (low, high) in (("slew", slew, self.slew_range), ("load", load, self.load_range)):
            if values.size and (values.min() < low * (1 - self.SLACK) or values.max() > high * (1 + self.SLACK)):
                raise FitError(f"a prior is evaluated at {name} {values.min():g} to {values.max():g}, outside the "
                               f"{low:g} to {high:g} of its own fit points")

    def held(self, slew, load):
        """slews and loads moved onto the nearest end of the fit range"""
        return (np.clip(np.asarray(slew, dtype=float), *self.slew_range),
                np.clip(np.asarray(load, dtype=float), *self.load_range))

    def predict_inside(self, slew, load):
        self.inside(slew, load)
        return self.predict(slew, load)


def fit_range(slews, loads):
    return (float(np.min(slews)), float(np.max(slews))), (float(np.min(loads)), float(np.max(loads)))


class WeightedResidual(Ranged):
    """the residual Gaussian process on (ln S, ln h), in ps after its scale and the weight 1 + h / spread"""

    def weight(self, h):
        return 1.0 + np.asarray(h, dtype=float) / self.spread if self.spread else np.ones_like(np.asarray(h, dtype=float))

    def residual(self, slew, load, return_std=False):
        h = np.asarray(load, dtype=float) / self.c_in
        inputs = np.column_stack([np.log(np.asarray(slew, dtype=float)), np.log(h)])
        factor = self.scale * self.weight(h)
        if return_std:
            mean, std = self.gp.predict(inputs, return_std=True)
            return mean * factor, std * factor
        return self.gp.predict(inputs) * factor


@dataclass
class Model(WeightedResidual):
    """q = s0(S) h + s1(S) + r(ln S, ln h) for one arc state, output edge and quantity"""
    c_in: float
    s_ref: float
    s0_ref: float
    s1_ref: float
    basis: str
    slope_terms: np.ndarray
    offset_terms: np.ndarray
    gp: object
    scale: float
    spread: float = 0.0
    slew_range: tuple = (0.0, np.inf)
    load_range: tuple = (0.0, np.inf)

    def _features(self, slew):
        phi = BASES[self.basis](np.asarray(slew, dtype=float))
        return phi - BASES[self.basis](np.asarray([self.s_ref], dtype=float))[0]

    def s0(self, slew):
        return self.s0_ref + self._features(slew) @ self.slope_terms

    def s1(self, slew):
        return self.s1_ref + self._features(slew) @ self.offset_terms

    def backbone(self, slew, load):
        slew, load = np.asarray(slew, dtype=float), np.asarray(load, dtype=float)
        return self.s0(slew) * load / self.c_in + self.s1(slew)

    def predict(self, slew, load):
        return self.backbone(slew, load) + self.residual(slew, load)


def regressor(kernel_name, seed, restarts, shortest=1e-2, fixed=None, start=None):
    """the residual process, or with a fitted kernel given, that kernel as it stands; with a start given, one run
    of the optimiser from that kernel's values within its bounds"""
    if fixed is not None:
        return GaussianProcessRegressor(kernel=fixed, optimizer=None, normalize_y=False, random_state=seed)
    if start is not None:
        return GaussianProcessRegressor(kernel=start, normalize_y=False, random_state=seed, n_restarts_optimizer=0)
    return GaussianProcessRegressor(kernel=kernel(kernel_name, shortest), normalize_y=False, random_state=seed,
                                    n_restarts_optimizer=restarts)


def fit(slews, loads, values, c_in, s_ref, basis="linear", kernel_name="matern52", seed=0, restarts=4, spread=0.0,
        fixed=None, start=None):
    """fit one quantity; the points at S0 with h = 1 and h = 4 must be among the data"""
    slews, loads, values = (np.asarray(item, dtype=float) for item in (slews, loads, values))
    if not (len(slews) == len(loads) == len(values)) or len(values) < 4:
        raise FitError(f"{len(values)} points are too few to fit")
    if not np.all(np.isfinite(values)):
        raise FitError("a value to fit is not finite")
    h = loads / c_in

    # effort line at S0
    at_ref = np.isclose(slews, s_ref)
    first = np.flatnonzero(at_ref & np.isclose(h, 1.0))
    fourth = np.flatnonzero(at_ref & np.isclose(h, 4.0))
    if len(first) != 1 or len(fourth) != 1:
        raise FitError(f"the effort line needs one point each at h = 1 and h = 4 at S0 = {s_ref} ps")
    s0_ref, s1_ref = effort_line(1.0, values[first[0]], 4.0, values[fourth[0]])

    # slew regression anchored at S0
    phi = BASES[basis](slews) - BASES[basis](np.asarray([s_ref]))[0]
    features = np.hstack([phi * h[:, None], phi])
    target = values - (s0_ref * h + s1_ref)
    regression = LinearRegression(fit_intercept=False).fit(features, target)
    terms = regression.coef_
    width = phi.shape[1]

    # residual in ps, scaled to order one for the kernel
    partial = Model(c_in, s_ref, s0_ref, s1_ref, basis, terms[:width], terms[width:], None, 1.0, spread,
                    *fit_range(slews, loads))
    residual = (values - partial.backbone(slews, loads)) / partial.weight(h)
    scale = max(float(np.std(residual)), 1e-3)
    inputs = np.column_stack([np.log(slews), np.log(h)])
    gp = regressor(kernel_name, seed, restarts, fixed=fixed, start=start)
    gp.fit(inputs, residual / scale)
    partial.gp, partial.scale = gp, scale
    return partial


SLEW_AXES = ("unscaled", "scaled")
CORRECTIONS = ("none", "offset", "gain")


@dataclass
class TransferModel(WeightedResidual):
    """the prior model of the same arc state, at another corner or in another flavour, with its time axis
    scaled by the ratio of the two tau and its slew axis scaled by that ratio or not, held inside the prior's
    own fit range; a least-squares correction and a residual fitted to the new points go on top"""
    prior: Model
    ratio: float
    c_in: float
    gp: object
    scale: float
    spread: float = 0.0
    slew_axis: str = "scaled"
    correction: str = "none"
    terms: object = None
    slew_range: tuple = (0.0, np.inf)
    load_range: tuple = (0.0, np.inf)

    def scaled_prior(self, slew, load):
        slew, load = np.asarray(slew, dtype=float), np.asarray(load, dtype=float)
        axis = slew / self.ratio if self.slew_axis == "scaled" else slew
        held_slew, held_load = self.prior.held(axis, load / self.c_in * self.prior.c_in)
        return self.ratio * self.prior.predict_inside(held_slew, held_load)

    def correction_basis(self, slew, load, base):
        # a threshold shift moves the delay in proportion to the input ramp, and the drive in proportion to h;
        # the gain takes a change of the time scale that tau does not give
        slew, h = np.asarray(slew, dtype=float), np.asarray(load, dtype=float) / self.c_in
        columns = [np.ones_like(slew), slew, h, slew * h]
        if self.correction == "gain":
            columns.insert(0, base)
        return np.column_stack(columns)

    def prior_mean(self, slew, load):
        base = self.scaled_prior(slew, load)
        if self.correction == "none":
            return base
        basis = self.correction_basis(np.ravel(slew), np.ravel(load), base.ravel())
        return base + (basis @ self.terms).reshape(base.shape)

    def predict(self, slew, load):
        return self.prior_mean(slew, load) + self.residual(slew, load)


def fit_transfer(slews, loads, values, prior, ratio, c_in, kernel_name="matern52", seed=0, restarts=4, spread=0.0,
                 shortest=1.0, slew_axis="scaled", correction="none", fixed=None, start=None):
    slews, loads, values = (np.asarray(item, dtype=float) for item in (slews, loads, values))
    if not (len(slews) == len(loads) == len(values)) or len(values) < 3:
        raise FitError(f"{len(values)} points are too few for a transfer fit")
    if not np.all(np.isfinite(values)) or not ratio > 0:
        raise FitError("a value or the tau ratio of a transfer fit is not finite and positive")
    if slew_axis not in SLEW_AXES or correction not in CORRECTIONS:
        raise FitError(f"unknown slew axis {slew_axis!r} or correction {correction!r}")
    model = TransferModel(prior, ratio, c_in, None, 1.0, spread, slew_axis, correction, None,
                          *fit_range(slews, loads))
    h = loads / c_in
    if correction != "none":
        base = model.scaled_prior(slews, loads)
        basis = model.correction_basis(slews, loads, base)
        if basis.shape[1] >= len(values):
            raise FitError(f"{len(values)} points are too few for the {correction} correction")
        model.terms = np.linalg.lstsq(basis, values - base, rcond=None)[0]
    residual = (values - model.prior_mean(slews, loads)) / model.weight(h)
    model.scale = max(float(np.std(residual)), float(np.mean(np.abs(residual))), 1e-3)
    gp = regressor(kernel_name, seed, restarts, shortest, fixed, start)
    gp.fit(np.column_stack([np.log(slews), np.log(h)]), residual / model.scale)
    model.gp = gp
    return model


def leave_one_out(model, slews, loads, values):
    """per fit point, the error of the model refitted without it, with its own fitted kernel held, at that point;
    nan at the two points of the effort line, which a reference model cannot leave out"""
    slews, loads, values = (np.asarray(item, dtype=float) for item in (slews, loads, values))
    errors = np.full(len(values), np.nan)
    kernel_ = model.gp.kernel_
    for number in range(len(values)):
        keep = np.arange(len(values)) != number
        if isinstance(model, TransferModel):
            refitted = fit_transfer(slews[keep], loads[keep], values[keep], model.prior, model.ratio, model.c_in,
                                    spread=model.spread, slew_axis=model.slew_axis, correction=model.correction,
                                    fixed=kernel_)
        else:
            h = loads[number] / model.c_in
            if np.isclose(slews[number], model.s_ref) and (np.isclose(h, 1.0) or np.isclose(h, 4.0)):
                continue
            refitted = fit(slews[keep], loads[keep], values[keep], model.c_in, model.s_ref, model.basis,
                           spread=model.spread, fixed=kernel_)
        errors[number] = float(refitted.predict([slews[number]], [loads[number]])[0]) - values[number]
    return errors


QUANTITIES = ("delay", "transition")
EDGES = ("rise", "fall")


def series_of(rows):
    """slews, loads and values by (output edge, quantity) of (point, rising input, falling input) rows"""
    result = {}
    for edge in EDGES:
        slews, loads, series = [], [], {quantity: [] for quantity in QUANTITIES}
        for point, rising, falling in rows:
            measured = rising if rising.edge.output_rise == (edge == "rise") else falling
            if measured.edge.output_rise != (edge == "rise"):
                raise FitError(f"no {edge} output edge at {point}")
            slews.append(point.slew)
            loads.append(point.load)
            for quantity in QUANTITIES:
                series[quantity].append(measured.values[quantity])
        for quantity in QUANTITIES:
            result[(edge, quantity)] = (slews, loads, series[quantity])
    return result


def transfer_arc(rows, priors, ratio, c_in, kernel_name, seed, restarts, spread, shortest, slew_axis="scaled",
                 correction="none", starts=None):
    """with starts given, each quantity's optimiser starts once from the kernel that starts holds for it"""
    starts = starts or {}
    return {key: fit_transfer(slews, loads, values, priors[key], ratio, c_in, kernel_name, seed, restarts, spread,
                              shortest, slew_axis, correction, start=starts.get(key))
            for key, (slews, loads, values) in series_of(rows).items()}


def fit_arc(rows, c_in, s_ref, basis, kernel_name, seed, restarts, spread=0.0, starts=None):
    """rows: (point, measured for the rising input, measured for the falling input); with starts given, each
    quantity's optimiser starts once from the kernel that starts holds for it"""
    starts = starts or {}
    return {key: fit(slews, loads, values, c_in, s_ref, basis, kernel_name, seed, restarts, spread,
                     start=starts.get(key))
            for key, (slews, loads, values) in series_of(rows).items()}


def bound(reference, percent=5.0, floor_ps=2.0):
    return max(percent / 100.0 * abs(reference), floor_ps)


def relative_error(predicted, reference, percent=5.0, floor_ps=2.0):
    """error as a share of the bound: at most 1 passes"""
    return abs(predicted - reference) / bound(reference, percent, floor_ps)
