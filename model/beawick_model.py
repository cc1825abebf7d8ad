"""Behavioural model of the Beawick receiver: channel, wake path, amplifier chain and sequencer."""

import math
from dataclasses import dataclass

import numpy as np

# channel of benches/channel.sp
SOURCE_OHM = 50.0
COUPLING_F = 1e-12
ANTENNA_H = 10e-9
ANTENNA_F = 9e-12
ANTENNA_OHM = 160.0
EDGE_S = 0.5e-9

# wavelets and sequencer
SLOT_S = 50e-9
CLOCK_S = 20e-9
SYNC_EDGES = 3
PRECHARGE_CYCLES = 5
SETTLE_CYCLES = 1
FIRST_SLOT_S = 190e-9

STEP_S = 2e-12
WAVELET_S = 50e-9


class ModelError(Exception):
    pass


@dataclass
class Parameters:
    # channel
    pin_load_f: float
    # wake path
    n_ut_v: float
    pump_share: float
    hold_rest_v: float
    hold_fast_share: float
    hold_fast_tau_s: float
    hold_slow_tau_s: float
    trip_v: float
    shifter_delay_s: float
    # amplifier chain
    skew_v: float
    coupling: float
    stage1_gain: float
    tau1_s: float
    decision_flux_vs: float
    decision_delay_s: float
    detector_delay_s: float


def pin_wavelet(step_v=1.0, load_f=0.0, duration_s=WAVELET_S, dt_s=STEP_S):
    """Pin voltage after a rising transmitter step of step_v with 0.5 ns edges."""
    count = int(round(duration_s / dt_s))
    times = np.arange(count) * dt_s
    tank_f = ANTENNA_F + load_f

    def source(t):
        return step_v * min(max(t / EDGE_S, 0.0), 1.0)

    # state: coupling capacitor voltage, pin voltage, inductor current
    def slope(t, state):
        v_coupling, v_pin, i_inductor = state
        i_source = (source(t) - v_coupling - v_pin) / SOURCE_OHM
        return (i_source / COUPLING_F,
                (i_source - i_inductor - v_pin / ANTENNA_OHM) / tank_f,
                v_pin / ANTENNA_H)

    state = (0.0, 0.0, 0.0)
    pin = np.empty(count)
    for index, t in enumerate(times):
        pin[index] = state[1]
        k1 = slope(t, state)
        k2 = slope(t + dt_s / 2, [s + dt_s / 2 * k for s, k in zip(state, k1)])
        k3 = slope(t + dt_s / 2, [s + dt_s / 2 * k for s, k in zip(state, k2)])
        k4 = slope(t + dt_s, [s + dt_s * k for s, k in zip(state, k3)])
        state = tuple(s + dt_s / 6 * (a + 2 * b + 2 * c + d)
                      for s, a, b, c, d in zip(state, k1, k2, k3, k4))
    return times, pin


def kchan(load_f=0.0):
    """Largest pin excursion per volt of transmitter step."""
    _, pin = pin_wavelet(1.0, load_f, duration_s=20e-9)
    return float(np.max(np.abs(pin)))


def unit_wavelet(load_f=0.0):
    """Pin wavelet of a rising edge whose unloaded largest excursion is 1 V."""
    times, pin = pin_wavelet(1.0, load_f)
    return times, pin / kchan(0.0)


def load_for_peak_ratio(ratio, low_f=0.0, high_f=10e-12, steps=30):
    """Pin load that lowers the largest excursion to ratio of the unloaded one."""
    if not 0.0 < ratio <= 1.0:
        raise ModelError(f"loaded-to-unloaded pin peak ratio {ratio} is outside (0, 1]")
    unloaded = kchan(0.0)
    for _ in range(steps):
        middle = (low_f + high_f) / 2
        if kchan(middle) / unloaded > ratio:
            low_f = middle
        else:
            high_f = middle
    return (low_f + high_f) / 2


# Wake path

def hold_rise_settled(amplitude_v, n_ut_v, pump_share, wavelet):
    """Hold above its rest under a burst: n UT ln of the time average of the diode current.

    A burst alternates rising and falling wavelets, so the average runs over both signs.
    """
    swing = pump_share * amplitude_v * wavelet / n_ut_v
    peak = np.max(np.abs(swing))
    average = 0.5 * (np.mean(np.exp(swing - peak)) + np.mean(np.exp(-swing - peak)))
    return n_ut_v * (math.log(average) + peak)


def fit_rectifier(rises, wavelet, n_ut_range=(0.015, 0.12), steps=40):
    """n UT and the pump's share of the pin from settled rises at two burst amplitudes."""
    (amplitude_high, rise_high), (amplitude_low, rise_low) = sorted(rises, reverse=True)
    if not (amplitude_high > amplitude_low and rise_high > rise_low > 0):
        raise ModelError(f"rectifier rises {rises} do not grow with the burst amplitude")

    def share_for(n_ut_v):
        low, high = 0.0, 4.0
        for _ in range(steps):
            middle = (low + high) / 2
            if hold_rise_settled(amplitude_high, n_ut_v, middle, wavelet) < rise_high:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def miss(n_ut_v):
        return hold_rise_settled(amplitude_low, n_ut_v, share_for(n_ut_v), wavelet) - rise_low

    low, high = n_ut_range
    if miss(low) * miss(high) > 0:
        raise ModelError(f"no n UT between {low} and {high} V fits rises {rises}")
    for _ in range(steps):
        middle = (low + high) / 2
        if miss(low) * miss(middle) <= 0:
            high = middle
        else:
            low = middle
    n_ut_v = (low + high) / 2
    return n_ut_v, share_for(n_ut_v)


def hold_rise(time_s, final_v, parameters):
    """Hold above its rest time_s into a burst that settles it at final_v."""
    fast = parameters.hold_fast_share * np.exp(-np.asarray(time_s) / parameters.hold_fast_tau_s)
    slow = (1 - parameters.hold_fast_share) * np.exp(-np.asarray(time_s) / parameters.hold_slow_tau_s)
    return final_v * (1 - fast - slow)


def settled_from_two(rise_first, rise_second, interval_s):
    """Settled value of a rise read at interval_s and twice that, as one exponential would give.

    Only the late part of the rise is used, where the slow time constant alone is left.
    """
    if not 0 < rise_first < rise_second:
        raise ModelError(f"hold rises {rise_first} and {rise_second} V are not a growing exponential")
    ratio = rise_second / rise_first - 1.0
    if not 0 < ratio < 1:
        raise ModelError(f"hold rises {rise_first} and {rise_second} V give no time constant")
    return rise_second / (1 - ratio ** 2)


def fit_hold_shape(times_s, rise, final_v, fast_range_s=(0.02e-6, 2e-6),
                   slow_range_s=(0.2e-6, 20e-6), steps=80):
    """Fast share and the two time constants of a hold trace that settles at final_v.

    For each pair of time constants the share is linear, so the pair is found on a grid.
    Returns the share, both time constants and the rms error.
    """
    times_s = np.asarray(times_s, dtype=float)
    rise = np.asarray(rise, dtype=float)
    if len(times_s) < 6 or rise.shape != times_s.shape or not np.all(np.isfinite(rise)):
        raise ModelError(f"a hold trace needs at least 6 points with one time each, not "
                         f"{rise.size} rises at {times_s.size} times")
    if not (0 < rise[0] < rise[-1] < final_v):
        raise ModelError(f"the hold trace ({rise[0]} to {rise[-1]} V) does not rise towards {final_v} V")

    best = None
    for fast_s in np.geomspace(*fast_range_s, steps):
        for slow_s in np.geomspace(*slow_range_s, steps):
            if slow_s < 1.5 * fast_s:
                continue
            difference = np.exp(-times_s / slow_s) - np.exp(-times_s / fast_s)
            target = rise - final_v * (1 - np.exp(-times_s / slow_s))
            share = float(np.dot(difference, target) / np.dot(difference, difference) / final_v)
            if not 0 <= share <= 1:
                continue
            fitted = final_v * (1 - share * np.exp(-times_s / fast_s)
                                - (1 - share) * np.exp(-times_s / slow_s))
            error = float(np.sqrt(np.mean((fitted - rise) ** 2)))
            if best is None or error < best[3]:
                best = (share, float(fast_s), float(slow_s), error)
    if best is None:
        raise ModelError("no pair of time constants fits the hold trace")
    return best


def wake_time(amplitude_v, parameters, wavelet, steps=60):
    """From the burst's start to wake: hold reaches the trip, then the shifter decides."""
    final = hold_rise_settled(amplitude_v, parameters.n_ut_v, parameters.pump_share, wavelet)
    needed = parameters.trip_v - parameters.hold_rest_v
    if final <= needed:
        return math.inf
    low, high = 0.0, parameters.hold_slow_tau_s
    while hold_rise(high, final, parameters) < needed:
        high *= 2
    for _ in range(steps):
        middle = (low + high) / 2
        if hold_rise(middle, final, parameters) < needed:
            low = middle
        else:
            high = middle
    return high + parameters.shifter_delay_s


def false_wake_odds(amplitude_v, parameters, wavelet, sigma_v):
    """Settled hold, its margin to the trip and the share of samples that wake on it.

    The trip less the resting hold is taken as normal with sigma_v over mismatch.
    """
    if not sigma_v > 0:
        raise ModelError(f"mismatch sigma {sigma_v} V must be positive")
    settled = hold_rise_settled(amplitude_v, parameters.n_ut_v, parameters.pump_share, wavelet)
    margin = parameters.trip_v - parameters.hold_rest_v - settled
    return settled, margin, 0.5 * math.erfc(margin / sigma_v / math.sqrt(2))


# Amplifier chain

def low_pass(signal, tau_s, dt_s=STEP_S):
    share = dt_s / (tau_s + dt_s)
    result = np.empty_like(signal)
    level = 0.0
    for index, value in enumerate(signal):
        level += share * (value - level)
        result[index] = level
    return result


def largest_flux(amplitude_v, sign, parameters, wavelet, dt_s=STEP_S):
    """Stage 1 as a comparator: the gate beyond its skew, through tau1, integrated.

    The integral stops at zero below the threshold, because a stage 2 held off by stage 1's
    resting output keeps no memory of the wrong sign.
    """
    gate = parameters.coupling * low_pass(sign * amplitude_v * wavelet, parameters.tau1_s, dt_s)
    flux = 0.0
    largest = 0.0
    for overdrive in gate - parameters.skew_v:
        flux = max(0.0, flux + overdrive * dt_s)
        largest = max(largest, flux)
    return largest


def chain_fires(amplitude_v, sign, parameters, wavelet, dt_s=STEP_S):
    return largest_flux(amplitude_v, sign, parameters, wavelet, dt_s) >= parameters.decision_flux_vs


def decision_margin(amplitude_v, parameters, wavelet):
    """Largest flux over the decision flux for a rising and a falling wavelet; below 1 is a bit error."""
    return tuple(largest_flux(amplitude_v, sign, parameters, wavelet) / parameters.decision_flux_vs
                 for sign in (1, -1))


def smallest_wavelet(sign, parameters, wavelet, low_v=0.001, high_v=1.0, steps=30):
    if not chain_fires(high_v, sign, parameters, wavelet):
        raise ModelError(f"the model chain does not fire even at {high_v} V")
    for _ in range(steps):
        middle = (low_v + high_v) / 2
        if chain_fires(middle, sign, parameters, wavelet):
            high_v = middle
        else:
            low_v = middle
    return high_v


def minimum_detectable_amplitude(parameters, wavelet):
    """The worse polarity: every frame carries wavelets of both signs."""
    rising = smallest_wavelet(1, parameters, wavelet)
    falling = smallest_wavelet(-1, parameters, wavelet)
    return max(rising, falling), rising, falling


def decision_from_steps(overdrives_v, decisions_s, tau1_s):
    """Decision flux and fixed delay from two steps: t = delay + tau1 + flux / overdrive."""
    (low_v, low_s), (high_v, high_s) = sorted(zip(overdrives_v, decisions_s))
    if not (0 < low_v < high_v):
        raise ModelError(f"overdrives {overdrives_v} must be two positive, unequal values")
    if not (low_s > high_s > 0):
        raise ModelError(f"decision times {decisions_s} must fall as the overdrive grows")
    flux = (low_s - high_s) / (1 / low_v - 1 / high_v)
    delay = high_s - flux / high_v - tau1_s
    return flux, delay


# Sequencer

def listening_after_wake(wake_phase_s, gate_delay_s=0.0):
    """First instant that a wavelet can be captured, after wake at a phase of the clock."""
    first_edge = (CLOCK_S - wake_phase_s % CLOCK_S) % CLOCK_S + gate_delay_s
    return first_edge + (SYNC_EDGES - 1 + PRECHARGE_CYCLES + SETTLE_CYCLES) * CLOCK_S


def first_bit_latency(wake_phase_s, gate_delay_s=0.0):
    """Arrival of the first data wavelet that can be captured, with slots from 190 ns after wake."""
    listening = listening_after_wake(wake_phase_s, gate_delay_s)
    slot = FIRST_SLOT_S
    while slot < listening:
        slot += SLOT_S
    return slot
