"""Fits of the behavioural model's parameters to block runs, and its delay error."""
import math
import re

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5
RESULT = re.compile(r"^fit (\w+) (\S+)\s*$")


def read_results(log_text, names):
    """Values that a block deck echoed as 'fit NAME VALUE', each of names present."""
    values = {}
    for line in log_text.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ValueError(f"unreadable value: {line.strip()}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError("block runs left out " + ", ".join(missing))
    for name in names:
        if not math.isfinite(values[name]):
            raise ValueError(f"{name} is not a number")
    return values


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def tanh_limit(slope, x, y):
    """Limit L of y = L tanh(slope x / L) that passes through (x, y)."""
    x, y = abs(x), abs(y)
    if slope <= 0 or x <= 0 or y <= 0:
        raise ValueError("the tanh limit needs a positive slope and point")
    if y >= slope * x:
        raise ValueError("the point lies above the small-signal line, so no tanh passes through it")
    low, high = y, 1e3 * y
    for _ in range(200):
        middle = math.sqrt(low * high)
        if middle * math.tanh(slope * x / middle) > y:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def corner_frequency(frequency, gain):
    """First frequency at which the gain falls 3 dB below its first point, by log interpolation."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.size < 2 or frequency.size != gain.size:
        raise ValueError("a gain curve needs two or more points of frequency and gain")
    target = gain[0] / math.sqrt(2)
    below = np.nonzero(gain < target)[0]
    if below.size == 0:
        raise ValueError("the gain does not fall 3 dB within the curve")
    k = below[0]
    if k == 0:
        raise ValueError("the gain curve starts below its own corner")
    fraction = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
    return float(np.exp(np.log(frequency[k - 1]) + fraction * np.log(frequency[k] / frequency[k - 1])))


def ekv_current(v, spec_current, threshold, slope_factor, ut):
    """Saturation current of a MOSFET in the EKV form, from weak to strong inversion."""
    return spec_current * np.log1p(np.exp((np.asarray(v) - threshold) / (2 * slope_factor * ut))) ** 2


def fit_ekv(v, current, ut):
    """Spec current, threshold and slope factor that fit a gate sweep's currents in log space."""
    v = np.asarray(v, dtype=float)
    current = np.asarray(current, dtype=float)
    if v.size < 3 or v.size != current.size:
        raise ValueError("an EKV fit needs three or more points")
    if np.any(current <= 0):
        raise ValueError("an EKV fit needs positive currents")
    best = None
    for slope_factor in np.linspace(1.0, 2.0, 101):
        for threshold in np.linspace(v.min() - 0.3, v.max() + 0.1, 161):
            shape = np.log1p(np.exp((v - threshold) / (2 * slope_factor * ut))) ** 2
            log_scale = np.mean(np.log(current) - np.log(shape))
            error = np.sum((np.log(current) - np.log(shape) - log_scale) ** 2)
            if best is None or error < best[0]:
                best = (error, math.exp(log_scale), threshold, slope_factor)
    _, spec_current, threshold, slope_factor = best
    return spec_current, threshold, slope_factor


def supply_terms(trips, step):
    """Linear and even-order coefficients of the trip point against the supply deviation."""
    low, middle, high = trips
    linear = (high - low) / (2 * step)
    even = (high + low - 2 * middle) / (2 * step * step)
    return linear, even


def delay_error_pct(model, transistors):
    """Largest absolute relative error of the rising and falling delays, in percent."""
    errors = []
    for direction in ("rise", "fall"):
        if direction not in model or direction not in transistors:
            raise ValueError(f"no {direction} delay")
        reference = transistors[direction]
        if not reference > 0 or not model[direction] > 0:
            raise ValueError(f"the {direction} delay is not positive")
        errors.append(abs(model[direction] - reference) / reference)
    return 100 * max(errors)


def second_order_response(frequency, gain_dc, zero, natural, quality):
    """Gain of a1 (1 + jf/fz) / (1 - (f/f0)^2 + j f/(f0 Q))."""
    f = np.asarray(frequency, dtype=float)
    x = f / natural
    return np.abs(gain_dc * (1 + 1j * f / zero) / (1 - x * x + 1j * x / quality))


def fit_second_order(frequency, gain):
    """Zero, natural frequency and quality factor that fit a gain curve up to twice its corner, in log magnitude."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    corner = corner_frequency(frequency, gain)
    used = frequency <= 2 * corner
    f, g = frequency[used], np.log(gain[used])
    naturals = np.geomspace(corner / 3, corner * 3, 160)
    qualities = np.linspace(0.3, 2.0, 86)
    zeros = np.geomspace(corner / 2, corner * 100, 80)

    # the log gain splits into a zero term and a pole term, so the squared error over the
    # grid is sum(z^2) - 2 z.p + sum(p^2), one matrix product for every zero at once
    x = f[None, None, :] / naturals[:, None, None]
    poles = -0.5 * np.log((1 - x * x) ** 2 + (x / qualities[None, :, None]) ** 2)
    poles = poles.reshape(-1, f.size)
    rest = math.log(gain[0]) + 0.5 * np.log1p((f[None, :] / zeros[:, None]) ** 2) - g[None, :]
    error = (np.sum(rest ** 2, axis=1)[None, :] + 2 * poles @ rest.T
             + np.sum(poles ** 2, axis=1)[:, None])
    k_pole, k_zero = np.unravel_index(np.argmin(error), error.shape)
    k_natural, k_quality = np.unravel_index(k_pole, (naturals.size, qualities.size))
    best = (error[k_pole, k_zero], zeros[k_zero], float(naturals[k_natural]), float(qualities[k_quality]))

    # refined from the best point of the grid
    def residuals(x):
        return np.log(second_order_response(f, gain[0], math.exp(x[0]), math.exp(x[1]), x[2])) - g
    start = [math.log(best[1]), math.log(best[2]), best[3]]
    x, _ = least_squares(residuals, start, [start[0] - 1, start[1] - 1, 0.2], [start[0] + 1, start[1] + 1, 3.0])
    return math.exp(x[0]), math.exp(x[1]), float(x[2])


def fit_pole_pair(frequency, gain):
    """Natural frequency and quality factor of a pole pair alone that fit a gain curve up to twice its corner."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    corner = corner_frequency(frequency, gain)
    used = frequency <= 2 * corner
    f, g = frequency[used], np.log(gain[used])

    def residuals(x):
        return np.log(second_order_response(f, gain[0], math.inf, math.exp(x[0]), x[1])) - g
    start = [math.log(corner), 0.6]
    x, _ = least_squares(residuals, start, [start[0] - 2, 0.2], [start[0] + 2, 3.0])
    return math.exp(x[0]), float(x[1])


def window_scales(windows):
    """Scales of the basis answers whose sum best gives the measured answer over every window.

    Each window is (basis, measured): one answer of each basis term and the
    measured answer, on the same points. Every window is weighted by its own
    peak, so a small answer counts as much as a large one.
    """
    rows, targets = [], []
    for basis, measured in windows:
        measured = np.asarray(measured, dtype=float)
        columns = np.column_stack([np.asarray(answer, dtype=float) for answer in basis])
        if measured.ndim != 1 or measured.size == 0 or columns.shape[0] != measured.size:
            raise ValueError("every window needs its measured answer and each basis answer on the same points")
        if not (np.all(np.isfinite(columns)) and np.all(np.isfinite(measured))):
            raise ValueError("a window holds a value that is not a number")
        weight = 1 / max(float(np.max(np.abs(measured))), 1e-12)
        rows.append(weight * columns)
        targets.append(weight * measured)
    if not rows or len({block.shape[1] for block in rows}) != 1:
        raise ValueError("every window needs the same basis terms")
    scales, _, rank, _ = np.linalg.lstsq(np.vstack(rows), np.concatenate(targets), rcond=None)
    if rank < rows[0].shape[1]:
        raise ValueError("the basis answers cannot be told apart")
    return [float(scale) for scale in scales]


def least_squares(residuals, start, lower, upper, iterations=60):
    """Levenberg-Marquardt within bounds, with a forward-difference Jacobian."""
    x = np.clip(np.asarray(start, dtype=float), lower, upper)
    lower, upper = np.asarray(lower, dtype=float), np.asarray(upper, dtype=float)
    r = residuals(x)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((r.size, x.size))
        for k in range(x.size):
            step = 1e-6 * max(abs(x[k]), 1e-3)
            trial = x.copy()
            trial[k] += step
            jacobian[:, k] = (residuals(trial) - r) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = np.clip(x + delta, lower, upper)
            r_trial = residuals(trial)
            cost_trial = float(r_trial @ r_trial)
            if cost_trial < cost:
                x, r, cost = trial, r_trial, cost_trial
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e9:
                return x, cost
    return x, cost


def length_factor(clm, distance):
    """1 + clm distance, kept above zero by a softplus 0.02 wide, as the model writes it."""
    return 0.02 * np.logaddexp(0.0, (1 + clm * np.asarray(distance, dtype=float)) / 0.02)


def stage2_current(params, drive, vx):
    """Net current into X of the model's second stage."""
    i2, gm2, vos2 = params["i2"], params["gm2"], params["vos2"]
    steer = np.tanh(gm2 * (np.asarray(drive) - vos2) / i2)
    vx = np.asarray(vx, dtype=float)
    up = 0.5 * i2 * (1 + steer) * np.tanh((params["xtop"] - vx) / params["knee_up"]) \
        * length_factor(params["clm_up"], params["xbal"] - vx)
    down = 0.5 * i2 * (1 - steer) * np.tanh(vx / params["knee_down"]) \
        * length_factor(params["clm_down"], vx - params["xbal"])
    return up - down


def crossing(time, signal, level, start, rising):
    """First time after start at which signal crosses level in the given sense, interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    k = np.searchsorted(time, start)
    s = signal[k:] if rising else -signal[k:]
    hits = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    if hits.size == 0:
        raise ValueError("no crossing after the step")
    i = k + hits[0]
    return float(time[i] + (time[i + 1] - time[i]) * (-signal[i]) / (signal[i + 1] - signal[i]))


def integrate(derivative, state, start, stop, step, time, inputs):
    """Fixed-step Runge-Kutta from start to stop, returning the grid and the states at each step.

    derivative(y, *u) takes the state list and the inputs, each sampled from (time, input)
    at the step's ends and middle.
    """
    steps = int(np.ceil((stop - start) / step - 1e-6))
    half = start + 0.5 * step * np.arange(2 * steps + 1)
    sampled = [np.interp(half, time, values).tolist() for values in inputs]
    y = list(state)
    out = [y]
    for n in range(steps):
        u0 = [u[2 * n] for u in sampled]
        u1 = [u[2 * n + 1] for u in sampled]
        u2 = [u[2 * n + 2] for u in sampled]
        k1 = derivative(y, *u0)
        k2 = derivative([a + step / 2 * b for a, b in zip(y, k1)], *u1)
        k3 = derivative([a + step / 2 * b for a, b in zip(y, k2)], *u1)
        k4 = derivative([a + step * b for a, b in zip(y, k3)], *u2)
        y = [a + step / 6 * (b + 2 * c + 2 * d + e) for a, b, c, d, e in zip(y, k1, k2, k3, k4)]
        out.append(y)
    return half[::2], np.array(out)


def integrate_node(rate, state, start, stop, step, time, inputs, level, after, rising, prepare=None):
    """First crossing of level after the time after, by fixed-step Runge-Kutta of one state.

    It takes the same steps as integrate, and stops at the crossing that crossing
    would find on integrate's grid. Each input is sampled at the steps' ends and
    middle; prepare maps the sampled inputs to the arrays that rate(y, *u) takes.
    """
    steps = int(np.ceil((stop - start) / step - 1e-6))
    half = start + 0.5 * step * np.arange(2 * steps + 1)
    sampled = [np.interp(half, time, values) for values in inputs]
    if prepare:
        sampled = prepare(*sampled)
    columns = list(zip(*(u.tolist() for u in sampled)))
    grid = half[::2]
    first = int(np.searchsorted(grid, after))
    sense = 1.0 if rising else -1.0
    y = state
    distance = sense * (y - level)
    for n in range(steps):
        u0, u1, u2 = columns[2 * n], columns[2 * n + 1], columns[2 * n + 2]
        k1 = rate(y, *u0)
        k2 = rate(y + step / 2 * k1, *u1)
        k3 = rate(y + step / 2 * k2, *u1)
        k4 = rate(y + step * k3, *u2)
        y_next = y + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        distance_next = sense * (y_next - level)
        if n >= first and distance < 0 <= distance_next:
            return float(grid[n] + (grid[n + 1] - grid[n]) * (level - y) / (y_next - y))
        y, distance = y_next, distance_next
    raise ValueError("no crossing after the step")


def search_parameter(delay_of, target, low, high, iterations=30):
    """The parameter that bisect_parameter finds, to the same bracket, in fewer trials.

    Regula falsi with the Illinois weighting, each point kept 1% of the bracket
    inside it; a trial that never crosses is met by bisection.
    """
    def miss(value):
        try:
            return delay_of(value) - target
        except ValueError:
            return math.inf

    tolerance = (high - low) / 2 ** iterations
    miss_low, miss_high = miss(low), miss(high)
    if not miss_low <= 0 <= miss_high:
        raise ValueError("the target delay lies outside what the parameter can reach")
    side = 0
    while high - low > tolerance:
        if math.isfinite(miss_high) and miss_high > miss_low:
            middle = low - miss_low * (high - low) / (miss_high - miss_low)
            margin = 0.01 * (high - low)
            middle = min(max(middle, low + margin), high - margin)
        else:
            middle = 0.5 * (low + high)
        value = miss(middle)
        if value < 0:
            low, miss_low = middle, value
            if side == -1:
                miss_high *= 0.5
            side = -1
        else:
            high, miss_high = middle, value
            if side == 1:
                miss_low *= 0.5
            side = 1
        if value == 0:
            return middle
    return 0.5 * (low + high)


def bisect_parameter(delay_of, target, low, high, iterations=30):
    """Parameter in [low, high] for which the rising function delay_of meets target.

    A trial that never crosses counts as slower than any target.
    """
    def delay_of(value, function=delay_of):
        try:
            return function(value)
        except ValueError:
            return math.inf

    if not delay_of(low) <= target <= delay_of(high):
        raise ValueError("the target delay lies outside what the parameter can reach")
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        if delay_of(middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def supply_shape(frequency, coupling, plateau):
    """Pole and high-frequency share of a supply coupling curve (k_dc + k_hf jf/fp)/(1 + jf/fp).

    The share is the real part at the plateau frequency over the real part at the first
    point. The magnitude passes the geometric mean of the two at fp sqrt(k_dc/k_hf).
    """
    frequency = np.asarray(frequency, dtype=float)
    coupling = np.asarray(coupling, dtype=complex)
    if frequency.size < 2 or frequency[-1] < plateau:
        raise ValueError("the supply curve does not reach its plateau frequency")
    low = coupling[0]
    high = coupling[np.searchsorted(frequency, plateau)]
    if low.real == 0:
        raise ValueError("no supply coupling at low frequency")
    share = high.real / low.real
    middle = math.sqrt(abs(low) * abs(high))
    magnitude = np.abs(coupling[: np.searchsorted(frequency, plateau) + 1])
    rising = abs(high) > abs(low)
    passed = np.nonzero(magnitude >= middle if rising else magnitude <= middle)[0]
    if passed.size == 0 or passed[0] == 0:
        return float(frequency[0]), float(share)
    k = passed[0]
    fraction = (middle - magnitude[k - 1]) / (magnitude[k] - magnitude[k - 1])
    crossing = math.exp(math.log(frequency[k - 1]) + fraction * math.log(frequency[k] / frequency[k - 1]))
    return crossing * math.sqrt(abs(high) / abs(low)), float(share)
