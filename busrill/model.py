# =============================================================================
# model.py : static output, supply rejection and accuracy yield
# =============================================================================
# Symbols
#   v_rf     reference at the pair's gate, after the 10 kOhm source and rfilt
#   v_id     pair input difference, tap less reference, that holds n1 at a level
#   A_1      pair gain, dn1 / dv_id
#   beta     tap ratio of the selected setting, fb / vout
#   G_div    divider conductance seen from vout
#   I_p      pass device current out of vout, a function of n1 and vout
#   T, A_s   main loop gain and open-loop supply gain
import numpy as np
from scipy import optimize

LOADS    = {"2ma": 2e-3, "10ma": 10e-3}
ACCURACY = 10e-3


class ModelError(ValueError):
    pass


def _monotonic(x, y, what):
    """The longest stretch over which y rises strictly with x."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 3 or len(x) != len(y):
        raise ModelError(f"{what}: {len(x)} points")
    rising = np.diff(y) > 0
    best, start = (0, 0), 0
    for index in range(len(rising) + 1):
        if index == len(rising) or not rising[index]:
            if index - start > best[1] - best[0]:
                best = (start, index)
            start = index + 1
    low, high = best
    if high - low < 2:
        raise ModelError(f"{what}: not monotonic anywhere")
    return x[low:high + 1], y[low:high + 1]


# -----------------------------------------------------------------------------
# Block curves
# -----------------------------------------------------------------------------
class Pair:
    """First stage alone: v_id needed to put n1 at a level.

    The pair's finite gain and its systematic offset are one curve: where the
    buffer needs n1 away from the mirror's balance, the pair needs v_id of
    that distance over A_1 on top of its offset at balance.
    """

    def __init__(self, v_tap, n1, v_rf):
        self.v_rf = float(np.median(v_rf))
        v_id = np.asarray(v_tap, float) - self.v_rf
        self.v_id, self.n1 = _monotonic(v_id, n1, "pair sweep")

    def input_difference(self, n1):
        if not self.n1[0] <= n1 <= self.n1[-1]:
            raise ModelError(f"n1 {n1:.4f} V is outside the pair's swept range "
                             f"{self.n1[0]:.3f} to {self.n1[-1]:.3f} V")
        return float(np.interp(n1, self.n1, self.v_id))

    def gain(self, n1):
        """A_1 at n1, from the slope of the swept curve."""
        return float(np.interp(n1, self.n1, np.gradient(self.n1, self.v_id)))


class Drive:
    """Buffer and pass device: I_p(n1, vout) from sweeps of n1 at two outputs.

    n1 to vg is non-inverting and the pass device inverts, so I_p falls as
    n1 rises.
    """

    def __init__(self, vout_low, vout_high, n1, current_low, current_high):
        if not vout_low < vout_high:
            raise ModelError("drive sweeps need two distinct outputs")
        self.vout = (float(vout_low), float(vout_high))
        self.n1, low = _monotonic(n1, -np.asarray(current_low, float), "drive sweep, low output")
        n1_high, high = _monotonic(n1, -np.asarray(current_high, float), "drive sweep, high output")
        span = (max(self.n1[0], n1_high[0]), min(self.n1[-1], n1_high[-1]))
        keep = (self.n1 >= span[0]) & (self.n1 <= span[1])
        self.n1 = self.n1[keep]
        self.current = (-low[keep], -np.interp(self.n1, n1_high, high))

    def pass_current(self, n1, vout):
        """I_p, linear in vout between the two sweeps (gds of the pass device)."""
        low = np.interp(n1, self.n1, self.current[0])
        high = np.interp(n1, self.n1, self.current[1])
        share = (vout - self.vout[0]) / (self.vout[1] - self.vout[0])
        return float(low + share * (high - low))

    def level(self, current, vout):
        """n1 at which the pass device carries current into vout."""
        def excess(n1):
            return self.pass_current(n1, vout) - current
        low, high = self.n1[0], self.n1[-1]
        if excess(low) < 0 or excess(high) > 0:
            raise ModelError(f"{1e3 * current:.3f} mA at {vout:.4f} V is outside "
                             f"the drive sweep")
        return optimize.brentq(excess, low, high, xtol=1e-9)

    def transconductance(self, n1, vout, step=1e-3):
        """A_buf gm_pass, the pass current's slope against n1."""
        return (self.pass_current(n1 + step, vout)
                - self.pass_current(n1 - step, vout)) / (2 * step)

    def output_conductance(self, n1, vout):
        """gds of the pass device with the gate held by the buffer."""
        return ((self.pass_current(n1, self.vout[1]) - self.pass_current(n1, self.vout[0]))
                / (self.vout[1] - self.vout[0]))


class Divider:
    """Tap ratio beta and conductance G_div of one setting."""

    def __init__(self, vout, fb, current):
        if vout <= 0 or current <= 0:
            raise ModelError(f"divider run at {vout} V draws {current} A")
        self.beta = fb / vout
        self.conductance = current / vout


# -----------------------------------------------------------------------------
# Static output
# -----------------------------------------------------------------------------
def static_output(pair, drive, divider, load, tolerance=1e-8, rounds=50):
    """vout = (v_rf + v_id(n1)) / beta, with n1 set by I_p(n1, vout) = I_L + G_div vout.

    Each round moves vout by the change of v_id over beta, which the pair's
    gain makes small, so the iteration contracts in a few rounds.
    """
    vout = pair.v_rf / divider.beta
    for _ in range(rounds):
        n1 = drive.level(load + divider.conductance * vout, vout)
        updated = (pair.v_rf + pair.input_difference(n1)) / divider.beta
        if abs(updated - vout) < tolerance:
            return updated, n1
        vout = updated
    raise ModelError(f"static output did not settle in {rounds} rounds")


def error_budget(pair, drive, divider, nominal, light=LOADS["2ma"], heavy=LOADS["10ma"]):
    """The static error split into its terms, each referred to vout.

    divider: the tap ratio and the reference path, v_rf / beta - nominal
    offset: the pair's v_id at the light load, over beta
    load regulation: the change of v_id from light to heavy load, over beta
    """
    out_light, n1_light = static_output(pair, drive, divider, light)
    out_heavy, n1_heavy = static_output(pair, drive, divider, heavy)
    v_id_light = pair.input_difference(n1_light)
    v_id_heavy = pair.input_difference(n1_heavy)
    return {
        "divider": pair.v_rf / divider.beta - nominal,
        "offset": v_id_light / divider.beta,
        "load_regulation": (v_id_heavy - v_id_light) / divider.beta,
        "light": out_light - nominal,
        "heavy": out_heavy - nominal,
    }


# -----------------------------------------------------------------------------
# Supply rejection
# -----------------------------------------------------------------------------
def supply_rejection_db(loop_gain, supply_gain):
    """PSRR = |1 + T| / |A_s|: the open-loop ripple at vout, cut by the loop."""
    loop_gain = np.asarray(loop_gain, complex)
    supply_gain = np.asarray(supply_gain, complex)
    return 20 * np.log10(np.abs(1 + loop_gain)) - 20 * np.log10(np.abs(supply_gain))


# -----------------------------------------------------------------------------
# Accuracy yield
# -----------------------------------------------------------------------------
def output_errors(systematic, sigmas, weights, draws, seed):
    """Output error of each draw at each load.

    systematic: the model's static error at each load (volts)
    sigmas:     standard deviation of each independent mismatch source
    weights:    its gain to vout, the same at every load
    Each draw takes every source once from a normal distribution, so the two
    loads of one draw share their mismatch.
    """
    sigmas = np.asarray(sigmas, float)
    weights = np.asarray(weights, float)
    if sigmas.shape != weights.shape or sigmas.ndim != 1:
        raise ModelError("one weight for each mismatch source")
    generator = np.random.default_rng(seed)
    shift = generator.standard_normal((draws, len(sigmas))) @ (sigmas * weights)
    return np.asarray(systematic, float)[None, :] + shift[:, None]


def accuracy_yield(errors, bound=ACCURACY):
    """Fraction of draws whose error stays within the bound at every load."""
    worst = np.max(np.abs(errors), axis=1)
    return float(np.mean(worst <= bound))


def divider_weights(low_units, total_units, nominal):
    """Gain of each unit's relative error to vout.

    beta = R_low / R_total gives d beta / beta = (1 - beta) (dR_low / R_low
    - dR_high / R_high), and vout = v_rf / beta moves by -nominal d beta / beta.
    A unit of the lower part carries 1 / low_units of dR_low / R_low.
    """
    beta = low_units / total_units
    high_units = total_units - low_units
    lower = -nominal * (1 - beta) / low_units
    upper = nominal * (1 - beta) / high_units
    return np.array([lower] * low_units + [upper] * high_units)


def tap_ratio_spread(low_units, total_units, sigma_unit):
    """sigma of beta over beta from units of relative sigma sigma_unit."""
    beta = low_units / total_units
    high_units = total_units - low_units
    return (1 - beta) * sigma_unit * np.hypot(1 / np.sqrt(low_units), 1 / np.sqrt(high_units))
