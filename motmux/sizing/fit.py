"""Posynomial device models."""

from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import least_squares, nnls

EXPONENT_LIMIT = 3.0
EXPONENT_STEP = 0.05
MAX_TERMS = 5
POPULATION = 60
GENERATIONS = 80
SEED = 20240611
TOURNAMENT = 3
ELITE = 2


@dataclass
class Posynomial:
    """Sum of monomials c * prod(x_i ** a_i) over named variables."""

    variables: tuple
    coefficients: np.ndarray
    exponents: np.ndarray

    def __post_init__(self):
        self.coefficients = np.asarray(self.coefficients, dtype=float)
        self.exponents = np.atleast_2d(np.asarray(self.exponents, dtype=float))
        if self.exponents.shape != (len(self.coefficients), len(self.variables)):
            raise ValueError("exponents must hold one row per coefficient and one column per variable")
        if np.any(self.coefficients < 0):
            raise ValueError("posynomial coefficients must not be negative")

    def __call__(self, *values):
        logs = np.log(np.stack(np.broadcast_arrays(*[np.asarray(v, dtype=float) for v in values]),
                               axis=-1))
        return np.exp(logs @ self.exponents.T) @ self.coefficients

    def evaluate(self, points):
        return self(*np.asarray(points, dtype=float).T)

    def terms(self):
        """Active terms as (coefficient, exponents), largest coefficient first."""
        active = [(c, tuple(e)) for c, e in zip(self.coefficients, self.exponents) if c > 0]
        return sorted(active, key=lambda term: -term[0])

    def describe(self):
        parts = []
        for coefficient, exponents in self.terms():
            factors = [f"{name}^{a:g}" for name, a in zip(self.variables, exponents) if a != 0]
            parts.append(" ".join([f"{coefficient:.4g}"] + factors))
        return " + ".join(parts) if parts else "0"


@dataclass
class FitResult:
    model: Posynomial
    monomial: Posynomial
    mean_error: float
    max_error: float
    monomial_mean_error: float
    monomial_max_error: float
    history: list = field(default_factory=list)


def relative_errors(model, points, values):
    """|model / value - 1| at each point."""
    return np.abs(model.evaluate(points) / np.asarray(values, dtype=float) - 1.0)


def _check_data(points, values):
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if points.ndim != 2 or len(points) != len(values):
        raise ValueError("points must be an (n, m) array with one value per point")
    if len(values) < 3:
        raise ValueError("at least three points are needed for a fit")
    if np.any(points <= 0) or np.any(values <= 0) or not np.all(np.isfinite(points)):
        raise ValueError("posynomial fits need positive, finite points and values")
    return points, values


def fit_monomial(points, values, variables):
    """Single monomial by least squares on the logarithms."""
    points, values = _check_data(points, values)
    design = np.column_stack([np.ones(len(values)), np.log(points)])
    solution, *_ = np.linalg.lstsq(design, np.log(values), rcond=None)
    return Posynomial(variables, [np.exp(solution[0])], [solution[1:]])


def fit_coefficients(log_points, values, exponents):
    """Non-negative coefficients minimising the squared relative error."""
    columns = np.exp(log_points @ exponents.T) / values[:, None]
    scale = np.linalg.norm(columns, axis=0)
    scale[scale == 0] = 1.0
    scaled, residual = nnls(columns / scale, np.ones(len(values)), maxiter=50 * columns.shape[1])
    return scaled / scale, residual / np.sqrt(len(values))


def _check_bounds(bounds, variables):
    if bounds is None:
        return [(-EXPONENT_LIMIT, EXPONENT_LIMIT)] * variables
    if len(bounds) != variables:
        raise ValueError("exponent bounds must name one (low, high) pair per variable")
    for low, high in bounds:
        if not -EXPONENT_LIMIT <= low <= high <= EXPONENT_LIMIT:
            raise ValueError(f"exponent bounds ({low}, {high}) must lie within "
                             f"-{EXPONENT_LIMIT:g} to {EXPONENT_LIMIT:g}")
    return list(bounds)


def polish(log_points, values, exponents, bounds):
    """Refine the grid exponents continuously, coefficients still by NNLS at each step."""
    shape = exponents.shape
    lower = np.tile([b[0] for b in bounds], shape[0])
    upper = np.tile([b[1] for b in bounds], shape[0])

    def residual(flat):
        trial = flat.reshape(shape)
        coefficients, _ = fit_coefficients(log_points, values, trial)
        return np.exp(log_points @ trial.T) @ coefficients / values - 1.0

    upper = np.maximum(upper, lower + 1e-9)
    start = np.clip(exponents.ravel(), lower, upper)
    solution = least_squares(residual, start, bounds=(lower, upper),
                             diff_step=1e-6, max_nfev=50 * len(start))
    if np.sum(solution.fun ** 2) < np.sum(residual(start) ** 2):
        return solution.x.reshape(shape)
    return exponents


class _Search:
    """Genetic search over exponent grids, with a cache of evaluated individuals."""

    def __init__(self, log_points, values, terms, rng, bounds):
        self.log_points = log_points
        self.values = values
        self.terms = terms
        self.rng = rng
        self.lower = np.rint(np.asarray([b[0] for b in bounds]) / EXPONENT_STEP).astype(int)
        self.upper = np.rint(np.asarray([b[1] for b in bounds]) / EXPONENT_STEP).astype(int)
        self.cache = {}

    def clip(self, term):
        return np.clip(term, self.lower, self.upper).astype(int)

    def canonical(self, genome):
        return np.array(sorted(map(tuple, genome)), dtype=int)

    def fitness(self, genome):
        key = self.canonical(genome).tobytes()
        if key not in self.cache:
            exponents = self.canonical(genome) * EXPONENT_STEP
            coefficients, rms = fit_coefficients(self.log_points, self.values, exponents)
            self.cache[key] = (rms, coefficients)
        return self.cache[key][0]

    def random_term(self):
        step = self.rng.normal(0.0, 1.0 / EXPONENT_STEP, size=self.log_points.shape[1])
        return self.clip(np.rint(step))

    def mutate(self, genome):
        child = genome.copy()
        for t in range(self.terms):
            if self.rng.random() < 0.05:
                child[t] = self.random_term()
                continue
            for v in range(child.shape[1]):
                if self.rng.random() < 0.15:
                    step = self.rng.normal(0.0, 0.3 / EXPONENT_STEP)
                    child[t, v] = int(np.clip(child[t, v] + np.rint(step),
                                              self.lower[v], self.upper[v]))
        return child

    def crossover(self, first, second):
        mask = self.rng.random(self.terms) < 0.5
        return np.where(mask[:, None], first, second)

    def moves(self, variables):
        """Grid steps tried by the hill climb: single exponents and pairs moved together."""
        steps = []
        for v in range(variables):
            for size in (1, -1, 4, -4):
                step = np.zeros(variables, dtype=int)
                step[v] = size
                steps.append(step)
        for first in range(variables):
            for second in range(first + 1, variables):
                for signs in ((1, 1), (-1, -1), (1, -1), (-1, 1)):
                    step = np.zeros(variables, dtype=int)
                    step[first], step[second] = signs
                    steps.append(step)
        return steps

    def climb(self, genome, passes=3):
        """Hill climb on the grid from the best individual, keeping each improvement."""
        best = genome.copy()
        best_score = self.fitness(best)
        steps = self.moves(best.shape[1])
        for _ in range(passes):
            improved = False
            for t in range(self.terms):
                for step in steps:
                    trial = best.copy()
                    trial[t] = self.clip(trial[t] + step)
                    score = self.fitness(trial)
                    if score < best_score:
                        best, best_score, improved = trial, score, True
            if not improved:
                break
        return best

    def select(self, population, scores):
        picks = self.rng.integers(0, len(population), size=TOURNAMENT)
        return population[min(picks, key=lambda i: scores[i])]


def fit_posynomial(points, values, variables, terms=MAX_TERMS, generations=GENERATIONS,
                   population=POPULATION, seed=SEED, bounds=None):
    """Fit up to `terms` monomials: exponents by a genetic search, coefficients by NNLS.

    bounds gives (low, high) exponents per variable, within -3 to 3, for instance to keep
    a model monotone in one variable.
    """
    points, values = _check_data(points, values)
    bounds = _check_bounds(bounds, points.shape[1])
    monomial = fit_monomial(points, values, variables)
    log_points = np.log(points)
    rng = np.random.default_rng(seed)
    search = _Search(log_points, values, terms, rng, bounds)

    seed_term = search.clip(np.rint(monomial.exponents[0] / EXPONENT_STEP))
    pool = []
    for i in range(population):
        genome = np.array([search.random_term() for _ in range(terms)])
        if i < population // 4:
            genome[0] = seed_term
            if i > 0:
                genome = search.mutate(genome)
        pool.append(genome)

    history = []
    for _ in range(generations):
        scores = [search.fitness(genome) for genome in pool]
        order = np.argsort(scores, kind="stable")
        history.append(float(scores[order[0]]))
        offspring = [search.climb(pool[order[0]])] + [pool[i].copy() for i in order[1:ELITE]]
        while len(offspring) < population:
            child = search.crossover(search.select(pool, scores), search.select(pool, scores))
            offspring.append(search.mutate(child))
        pool = offspring

    scores = [search.fitness(genome) for genome in pool]
    best = pool[int(np.argmin(scores))]
    exponents = polish(log_points, values, search.canonical(best) * EXPONENT_STEP, bounds)
    coefficients, _ = fit_coefficients(log_points, values, exponents)
    keep = coefficients > 0
    model = Posynomial(variables, coefficients[keep], exponents[keep])

    errors = relative_errors(model, points, values)
    monomial_errors = relative_errors(monomial, points, values)
    return FitResult(model, monomial, float(errors.mean()), float(errors.max()),
                     float(monomial_errors.mean()), float(monomial_errors.max()), history)


@dataclass(frozen=True)
class BodyEffect:
    """Threshold shift gamma * (sqrt(phi + vsb) - sqrt(phi))."""

    gamma: float
    phi: float

    def __call__(self, vsb):
        vsb = np.maximum(np.asarray(vsb, dtype=float), 0.0)
        return self.gamma * (np.sqrt(self.phi + vsb) - np.sqrt(self.phi))


def fit_body_effect(vsb, shift):
    """Body coefficient and surface potential from threshold shifts against VSB."""
    vsb = np.asarray(vsb, dtype=float)
    shift = np.asarray(shift, dtype=float)
    if len(vsb) < 2 or len(vsb) != len(shift):
        raise ValueError("the body-effect fit needs two or more (vsb, shift) pairs")

    def residual(parameters):
        return BodyEffect(*parameters)(vsb) - shift

    solution = least_squares(residual, x0=[0.5, 0.8], bounds=([0.0, 0.05], [5.0, 5.0]))
    return BodyEffect(float(solution.x[0]), float(solution.x[1]))


@dataclass(frozen=True)
class DrainShift:
    """Gate voltage shift at fixed current, slope * (vds - reference), from DIBL."""

    slope: float
    reference: float

    def __call__(self, vds):
        return self.slope * (np.asarray(vds, dtype=float) - self.reference)


def fit_drain_shift(vds, shift, reference):
    """Slope of the gate voltage shift against VDS through the reference point."""
    vds = np.asarray(vds, dtype=float)
    shift = np.asarray(shift, dtype=float)
    if len(vds) < 2 or len(vds) != len(shift):
        raise ValueError("the drain-shift fit needs two or more (vds, shift) pairs")
    if not np.all(np.isfinite(vds)) or not np.all(np.isfinite(shift)):
        raise ValueError("the drain-shift fit needs finite values")
    step = vds - reference
    if np.allclose(step, 0.0):
        raise ValueError("the drain-shift fit needs VDS away from its reference")
    return DrainShift(float(np.dot(step, shift) / np.dot(step, step)), float(reference))
