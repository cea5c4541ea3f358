# ==============================================================================
# rlgc.py : coupled-line RLGC model, Foster fits and S-parameters
# ==============================================================================

import math
import pathlib
import tomllib

import numpy as np

TWO_PI = 2.0 * math.pi
NEAR_PORTS = ("in_p", "in_n", "agg_in_p", "agg_in_n")
FAR_PORTS = ("out_p", "out_n", "agg_out_p", "agg_out_n")

# differential ports as (p, n) indices into the 8-port order NEAR_PORTS + FAR_PORTS
VICTIM_NEAR = (0, 1)
AGGRESSOR_NEAR = (2, 3)
VICTIM_FAR = (4, 5)
AGGRESSOR_FAR = (6, 7)

SCHEMA = {
    "line": {"length": float},
    "conductor": {"inductance": list, "r_dc": float, "skin": float},
    "dielectric": {"capacitance": list, "tan_delta": float, "f_ref": float,
                   "debye_band": list},
    "ends": {"far": float, "aggressor_near": float, "victim_near": float},
    "ladder": {"sections": int, "loss_every": int, "fit_band": list,
               "skin_branches": int, "skin_corners": list,
               "dielectric_branches": int, "dielectric_corners": list},
}


class ChannelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def _matrix(value, name):
    try:
        matrix = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise ChannelError(f"{name} is not a numeric matrix")
    if matrix.shape != (4, 4):
        raise ChannelError(f"{name} must be 4 x 4, got shape {matrix.shape}")
    if not np.all(np.isfinite(matrix)):
        raise ChannelError(f"{name} holds a value that is not finite")
    if not np.allclose(matrix, matrix.T, rtol=1e-9, atol=0.0):
        raise ChannelError(f"{name} is not symmetric")
    try:
        np.linalg.cholesky(matrix)
    except np.linalg.LinAlgError:
        raise ChannelError(f"{name} is not positive definite")
    return matrix


def _pair(value, name):
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in value)):
        raise ChannelError(f"{name} must be a list of two numbers")
    low, high = (float(x) for x in value)
    if not 0.0 < low < high < math.inf:
        raise ChannelError(f"{name} must be increasing and positive")
    return low, high


def _check_types(data):
    for table, keys in SCHEMA.items():
        if not isinstance(data.get(table), dict):
            raise ChannelError(f"missing table [{table}]")
        for key, kind in keys.items():
            if key not in data[table]:
                raise ChannelError(f"missing {table}.{key}")
            value = data[table][key]
            if kind is float and isinstance(value, int) and not isinstance(value, bool):
                value = float(value)
            if not isinstance(value, kind) or isinstance(value, bool):
                raise ChannelError(f"{table}.{key} must be {kind.__name__}")
            if kind is float and not math.isfinite(value):
                raise ChannelError(f"{table}.{key} is not finite")
        for key in data[table]:
            if key not in keys:
                raise ChannelError(f"unknown key {table}.{key}")
    for table in data:
        if table not in SCHEMA:
            raise ChannelError(f"unknown table [{table}]")


class Channel:
    def __init__(self, data):
        _check_types(data)
        conductor, dielectric = data["conductor"], data["dielectric"]
        ends, ladder = data["ends"], data["ladder"]

        self.length = float(data["line"]["length"])
        self.inductance = _matrix(conductor["inductance"], "conductor.inductance")
        self.r_dc = float(conductor["r_dc"])
        self.skin = float(conductor["skin"])
        self.capacitance = _matrix(dielectric["capacitance"], "dielectric.capacitance")
        self.tan_delta = float(dielectric["tan_delta"])
        self.f_ref = float(dielectric["f_ref"])
        self.debye_band = _pair(dielectric["debye_band"], "dielectric.debye_band")
        self.far = float(ends["far"])
        self.aggressor_near = float(ends["aggressor_near"])
        self.victim_near = float(ends["victim_near"])
        self.sections = ladder["sections"]
        self.loss_every = ladder["loss_every"]
        self.fit_band = _pair(ladder["fit_band"], "ladder.fit_band")
        self.skin_branches = ladder["skin_branches"]
        self.skin_corners = _pair(ladder["skin_corners"], "ladder.skin_corners")
        self.dielectric_branches = ladder["dielectric_branches"]
        self.dielectric_corners = _pair(ladder["dielectric_corners"],
                                        "ladder.dielectric_corners")

        if self.length <= 0.0 or not 1 <= self.sections <= 2000:
            raise ChannelError("length must be positive and sections within 1..2000")
        if self.loss_every < 1 or self.sections % self.loss_every:
            raise ChannelError("ladder.sections must be a multiple of ladder.loss_every")
        if self.r_dc <= 0.0 or self.skin < 0.0:
            raise ChannelError("r_dc must be positive and skin not negative")
        if not 0.0 <= self.tan_delta < 0.5 or self.f_ref <= 0.0:
            raise ChannelError("tan_delta must be within 0..0.5 and f_ref positive")
        if min(self.far, self.aggressor_near, self.victim_near) < 0.0:
            raise ChannelError("end capacitances must not be negative")
        if not 1 <= self.skin_branches <= 16 or not 1 <= self.dielectric_branches <= 16:
            raise ChannelError("branch counts must be within 1..16")
        offdiagonal = ~np.eye(4, dtype=bool)
        if np.any(self.inductance[offdiagonal] < 0.0):
            raise ChannelError("mutual inductances must not be negative")
        if np.any(self.capacitance[offdiagonal] > 0.0):
            raise ChannelError("off-diagonal Maxwell capacitances must not be positive")
        if np.any(self.capacitance.sum(axis=1) <= 0.0):
            raise ChannelError("capacitance to ground must be positive on every line")

    # ---- per-metre values ----

    def internal_impedance(self, f):
        """Skin impedance of one conductor, R_dc at DC and skin*sqrt(f)*(1+j) well above."""
        f = np.asarray(f, dtype=float)
        return np.sqrt(self.r_dc ** 2 + 2j * f * self.skin ** 2)

    def permittivity_ratio(self, f):
        """C(f) / C(f_ref) of a wideband Debye dielectric, tan_delta at f_ref."""
        low, high = self.debye_band

        def spread(f):
            return (np.log((high + 1j * f) / (low + 1j * f)) / np.log(high / low))

        at_ref = spread(self.f_ref)
        if self.tan_delta == 0.0:
            return np.ones_like(np.asarray(f, dtype=complex))
        strength = self.tan_delta / -at_ref.imag
        return 1.0 + strength * (spread(np.asarray(f, dtype=float)) - at_ref.real)

    def series_impedance(self, f):
        f = np.atleast_1d(np.asarray(f, dtype=float))
        omega = TWO_PI * f
        return (self.internal_impedance(f)[:, None, None] * np.eye(4)
                + 1j * omega[:, None, None] * self.inductance)

    def shunt_admittance(self, f):
        f = np.atleast_1d(np.asarray(f, dtype=float))
        omega = TWO_PI * f
        ratio = self.permittivity_ratio(f)
        return 1j * omega[:, None, None] * ratio[:, None, None] * self.capacitance

    # ---- Foster fits ----

    def _fit_points(self):
        low, high = self.fit_band
        return np.logspace(math.log10(low), math.log10(high), 300)

    @staticmethod
    def _corners(limits, count):
        low, high = limits
        return np.logspace(math.log10(low), math.log10(high), count)

    def skin_fit(self):
        """R0 in series with parallel R-L branches: list of (R_k, L_k) per metre."""
        f = self._fit_points()
        s = 1j * TWO_PI * f
        target = self.internal_impedance(f)
        poles = TWO_PI * self._corners(self.skin_corners, self.skin_branches)
        basis = s[:, None] / (s[:, None] + poles[None, :])
        weight = 1.0 / np.abs(target)
        system = basis * weight[:, None]
        rhs = (target - self.r_dc) * weight
        resistances = _real_lstsq(system, rhs)
        if np.any(resistances <= 0.0):
            raise ChannelError("skin fit gave a non-positive branch; change ladder.skin_corners")
        return [(r, r / p) for r, p in zip(resistances, poles)]

    def dielectric_fit(self):
        """Normalised capacitor: c0 plus series R-C branches (c_k, tau_k)."""
        f = self._fit_points()
        s = 1j * TWO_PI * f
        target = self.permittivity_ratio(f)
        taus = 1.0 / (TWO_PI * self._corners(self.dielectric_corners,
                                                  self.dielectric_branches))
        basis = np.hstack([np.ones((len(f), 1)), 1.0 / (1.0 + s[:, None] * taus[None, :])])
        coefficients = _real_lstsq(basis, target)
        if np.any(coefficients <= 0.0):
            raise ChannelError("dielectric fit gave a non-positive branch; "
                               "change ladder.dielectric_corners")
        return coefficients[0], list(zip(coefficients[1:], taus))

    def fitted_internal_impedance(self, f):
        s = 1j * TWO_PI * np.asarray(f, dtype=float)
        total = np.full(s.shape, self.r_dc, dtype=complex)
        for resistance, inductance in self.skin_fit():
            total += resistance * s * inductance / (resistance + s * inductance)
        return total

    def fitted_permittivity_ratio(self, f):
        s = 1j * TWO_PI * np.asarray(f, dtype=float)
        base, branches = self.dielectric_fit()
        total = np.full(s.shape, base, dtype=complex)
        for weight, tau in branches:
            total += weight / (1.0 + s * tau)
        return total


def _real_lstsq(basis, target):
    system = np.vstack([basis.real, basis.imag])
    rhs = np.concatenate([target.real, target.imag])
    solution, *_ = np.linalg.lstsq(system, rhs, rcond=None)
    return solution


def load(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ChannelError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise ChannelError(f"{path} is not text")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ChannelError(f"{path}: {error}")
    return Channel(data)


# ------------------------------------------------------------------------------
# Uniform coupled line, analytic
# ------------------------------------------------------------------------------

def line_admittance(channel, f):
    """8-port Y matrix of the uniform line alone, ports NEAR_PORTS + FAR_PORTS."""
    z = channel.series_impedance(f)
    y = channel.shunt_admittance(f)
    eigenvalues, modes = np.linalg.eig(z @ y)
    gamma = np.sqrt(eigenvalues)
    gamma = np.where(gamma.real < 0.0, -gamma, gamma)
    inverse = np.linalg.inv(modes)
    wave = np.linalg.solve(z, modes * gamma[:, None, :])
    electrical = gamma * channel.length
    coth = 1.0 / np.tanh(electrical)
    csch = 1.0 / np.sinh(electrical)
    self_term = wave @ (coth[:, :, None] * inverse)
    transfer = -wave @ (csch[:, :, None] * inverse)
    result = np.empty((len(gamma), 8, 8), dtype=complex)
    result[:, :4, :4] = self_term
    result[:, :4, 4:] = transfer
    result[:, 4:, :4] = transfer
    result[:, 4:, 4:] = self_term
    return result


def end_capacitances(channel, victim_near=None):
    near = channel.victim_near if victim_near is None else victim_near
    return np.array([near, near, channel.aggressor_near, channel.aggressor_near]
                    + [channel.far] * 4)


def s_parameters(channel, f, victim_near=None, reference=50.0):
    """Single-ended S matrix with every line end loaded by its capacitance."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    admittance = line_admittance(channel, f)
    caps = end_capacitances(channel, victim_near)
    admittance += (1j * TWO_PI * f[:, None, None]) * np.diag(caps)
    identity = np.eye(8)
    left = identity + reference * admittance
    right = identity - reference * admittance
    # S = (I - Z0 Y)(I + Z0 Y)^-1, solved through the transpose
    return np.linalg.solve(np.swapaxes(left, 1, 2), np.swapaxes(right, 1, 2)).swapaxes(1, 2)


def differential(s, to_port, from_port):
    """Mixed-mode SDD entry between differential ports given as (p, n) index pairs."""
    p_out, n_out = to_port
    p_in, n_in = from_port
    return 0.5 * (s[:, p_out, p_in] - s[:, p_out, n_in]
                  - s[:, n_out, p_in] + s[:, n_out, n_in])


def sdd21(channel, f):
    return differential(s_parameters(channel, f), VICTIM_FAR, VICTIM_NEAR)


def fext(channel, f):
    return differential(s_parameters(channel, f), VICTIM_FAR, AGGRESSOR_NEAR)


# ------------------------------------------------------------------------------
# Pulse response through the analytic line
# ------------------------------------------------------------------------------

def pulse_response(channel, source, step):
    """Far-end differential voltage for an open-circuit differential source.

    The source drives the victim through 50 ohm per line into a 100 ohm
    differential load, so the far-end voltage is SDD21 / 2 times the source.
    """
    count = len(source)
    f = np.fft.rfftfreq(count, step)
    f[0] = f[1] * 1e-3
    transfer = sdd21(channel, f)
    transfer[0] = transfer[0].real
    return np.fft.irfft(np.fft.rfft(source) * transfer / 2.0, count)
