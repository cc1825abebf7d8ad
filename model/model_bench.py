"""model bench: block runs for the model's parameters, then the transistors' own minimum
detectable amplitude from a bisection of the short packet, at the corner that signoff sets."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import beawick_model as model  # noqa: E402
from packet_measure import MeasureError, decoded, read_waves  # noqa: E402

ROOT = Path.cwd()
DECKS = ROOT / "model" / "decks"
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# block runs
SMALL_STEP_V = 0.002
OVERDRIVES_V = (0.004, 0.016)
BURSTS_V = (0.25, 0.15)
BURST_START_S = 1e-6
HOLD_MID_S = 2.8e-6
BURST_END_S = 4.6e-6
SLOT_PAIR_S = 100e-9

# bisection of the short packet
PACKET_HIGH_V = 0.1
PACKET_WIDE_V = 0.2
PACKET_LOW_V = 0.02
PACKET_STEPS = 5


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def figure(name, value):
    print(f"{name} = {value:.6g}")


def run_deck(work, name, deck, parameters, includes, stopped=False):
    """Write a deck around one of model/decks, run ngspice on it and return its log."""
    lines = [f"Beawick model bench: {name}",
             f".include {environment('SIGNOFF_HEADER')}",
             f".include {environment('SIGNOFF_NETLIST')}",
             f".include {os.path.expandvars(KIT_CELLS)}",
             f".include {ROOT / 'benches' / 'channel.sp'}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".param {key}={value}" for key, value in parameters.items()]
    lines += [f".include {DECKS / deck}", ".end", ""]
    path = work / f"{name}.sp"
    path.write_text("\n".join(lines))

    result = subprocess.run(["ngspice", "-b", path.name], cwd=work,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped with code {result.returncode} on {name} (see {name}.log)")

    problem = log_problem(log, stopped)
    if problem:
        raise BenchError(f"{name}: {problem} (see {name}.log)")
    return log


def log_problem(log, stopped=False):
    """The first line of an ngspice log that voids the run, or None.

    A failed measure keeps its old value, so every failure voids the run. The one exception is
    a gmin or source stepping that fails while a later one completes, which ngspice reports
    on its way to an operating point that it then finds.
    """
    lines = log.splitlines()
    for index, line in enumerate(lines):
        lowered = line.lower()
        if "stepping failed" in lowered and any("stepping completed" in later.lower()
                                                for later in lines[index + 1:]):
            continue
        if ("failed" in lowered or "out of interval" in lowered or "unable to open" in lowered
                or lowered.startswith("error")):
            return line.strip()
        if "too many iterations" in lowered and not stopped:
            return line.strip()
    return None


def echoed(log, name, count):
    """Every 'name = v1 v2 ...' line of a log, as lists of count numbers."""
    rows = []
    for match in re.finditer(rf"^{name} = (.*)$", log, re.MULTILINE):
        fields = match.group(1).split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"'{name} = {match.group(1)}' is not {count} numbers")
        if len(values) != count:
            raise BenchError(f"'{name} = {match.group(1)}' is not {count} numbers")
        rows.append(values)
    if not rows:
        raise BenchError(f"no line '{name} = ...' in the log")
    return rows


def amplifier(work):
    log = run_deck(work, "stage1", "stage1.sp", {}, [ROOT / "spice" / "rx_core.sp"])
    skew = echoed(log, "skew_v", 1)[0][0]
    coupling = echoed(log, "coupling", 1)[0][0]
    gain = echoed(log, "a1", 1)[0][0]
    tau1 = echoed(log, "tau1_s", 1)[0][0]
    decisions = dict((round(o, 6), t) for o, t in echoed(log, "decision_s", 2))
    detectors = [t for _, t in echoed(log, "detector_s", 2)]
    if set(decisions) != {round(o, 6) for o in OVERDRIVES_V}:
        raise BenchError(f"stage1 decided at overdrives {sorted(decisions)}, not {OVERDRIVES_V}")
    if not (skew > 0 and 0 < coupling <= 1 and gain > 1 and tau1 > 0):
        raise BenchError(f"stage1 figures out of their physical range: skew {skew}, "
                         f"coupling {coupling}, A1 {gain}, tau1 {tau1}")
    flux, delay = model.decision_from_steps(list(decisions), list(decisions.values()), tau1)
    return dict(skew_v=skew, coupling=coupling, stage1_gain=gain, tau1_s=tau1,
                decision_flux_vs=flux, decision_delay_s=delay,
                detector_delay_s=max(detectors))


def wake_path(work):
    log = run_deck(work, "wake_path", "wake_path.sp", {},
                   [ROOT / "spice" / "rx_core.sp"])
    rises = {round(a, 6): (rest, middle, end) for a, rest, middle, end in
             echoed(log, "hold_rise_v", 4)}
    peaks = {round(a, 6): p for a, p in echoed(log, "pin_peak_v", 2)}
    wakes = {round(a, 6): t for a, t in echoed(log, "wake_at_s", 2)}
    if set(rises) != {round(b, 6) for b in BURSTS_V}:
        raise BenchError(f"wake_path ran bursts of {sorted(rises)} V, not {BURSTS_V}")

    settled = {amplitude: model.settled_from_two(middle - rest, end - rest, HOLD_MID_S - BURST_START_S)
               for amplitude, (rest, middle, end) in rises.items()}
    high = round(max(BURSTS_V), 6)
    rest = rises[high][0]
    times, means = slot_means(work / f"hold_{high:g}.dat")
    share, fast_tau, slow_tau, error = model.fit_hold_shape(times, means - rest, settled[high])
    return dict(rest=rest, settled=settled, fast_share=share, fast_tau=fast_tau,
                slow_tau=slow_tau, fit_error=error, peak_ratio=peaks[high] / high,
                wake_at=wakes[high], times=times, trace=means - rest)


def slot_means(path):
    """Hold above ref averaged over each pair of slots of the burst, a rising and a falling
    wavelet, against the time from the burst's start to the middle of the pair."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the hold trace {path}: {error}")
    if data.shape[1] < 2 or len(data) < 2:
        raise BenchError(f"{path} holds no hold trace")
    times, rise = data[:, 0], data[:, 1]
    if times[-1] < BURST_END_S - SLOT_PAIR_S:
        raise BenchError(f"the hold trace {path} ends at {times[-1]} s, before the burst does")

    starts = BURST_START_S + SLOT_PAIR_S * np.arange(round((BURST_END_S - BURST_START_S) / SLOT_PAIR_S))
    means = []
    for start in starts:
        inside = (times >= start) & (times < start + SLOT_PAIR_S)
        if np.count_nonzero(inside) < 10:
            raise BenchError(f"the hold trace {path} has too few points from {start} s")
        steps = np.diff(times[inside])
        middles = (rise[inside][1:] + rise[inside][:-1]) / 2
        means.append(np.sum(middles * steps) / np.sum(steps))
    return starts + SLOT_PAIR_S / 2 - BURST_START_S, np.array(means)


def crossing_time(times, rise, level):
    """First time at which the slot-pair means of the hold reach level, interpolated."""
    above = np.nonzero(rise >= level)[0]
    if len(above) == 0:
        raise BenchError(f"the hold never reached the trip ({level * 1e3:.1f} mV)")
    index = above[0]
    if index == 0:
        return times[0]
    share = (level - rise[index - 1]) / (rise[index] - rise[index - 1])
    return times[index - 1] + share * (times[index] - times[index - 1])


def shifter(work):
    log = run_deck(work, "level_shifter", "level_shifter.sp", {}, [], stopped=True)
    if "condition met" not in log:
        raise BenchError("level_shifter: wake never rose on the ramp")
    return echoed(log, "trip_v", 1)[0][0]


def short_packet(work, amplitude_v, logic):
    name = f"packet_{amplitude_v * 1e3:.2f}mv"
    run_deck(work, name, "short_packet.sp", {"adata": amplitude_v, "aburst": 0.25},
             [ROOT / "spice" / "beawick_rx.sp", ROOT / "spice" / "rx_core.sp", logic],
             stopped=True)
    waves = read_waves(work / "short_packet.dat")
    (work / "short_packet.dat").rename(work / f"{name}.dat")
    result = decoded(waves, float(environment("SIGNOFF_VDD")) / 2)
    print(f"packet at {amplitude_v * 1e3:.2f} mV: {result['summary']}")
    return result["decoded"]


def transistor_mda(work, logic):
    # The packet's top level names the sequencer's build under $ROOT, which ngspice does not
    # expand, so the logic level is copied into the run folder with the path filled in.
    low, high = PACKET_LOW_V, PACKET_HIGH_V
    if not short_packet(work, PACKET_HIGH_V, logic):
        low, high = PACKET_HIGH_V, PACKET_WIDE_V
        if not short_packet(work, PACKET_WIDE_V, logic):
            raise BenchError(f"the short packet does not decode even at {PACKET_WIDE_V * 1e3:g} mV")
    for _ in range(PACKET_STEPS):
        middle = (low + high) / 2
        if short_packet(work, middle, logic):
            high = middle
        else:
            low = middle
    return high, low


def corner_parameters(work):
    """Block runs at the corner that signoff set, and the model's parameters from them."""
    chain = amplifier(work)
    wake = wake_path(work)
    trip = shifter(work)

    load = model.load_for_peak_ratio(wake["peak_ratio"])
    _, wavelet = model.unit_wavelet(load)
    n_ut, share = model.fit_rectifier(list(wake["settled"].items()), wavelet)
    crossing = crossing_time(wake["times"], wake["trace"], trip - wake["rest"])
    wake_after = wake["wake_at"] - BURST_START_S
    if wake_after <= crossing:
        raise BenchError(f"wake {wake_after} s into the burst comes before the hold reaches the trip")
    parameters = model.Parameters(
        pin_load_f=load, n_ut_v=n_ut, pump_share=share, hold_rest_v=wake["rest"],
        hold_fast_share=wake["fast_share"], hold_fast_tau_s=wake["fast_tau"],
        hold_slow_tau_s=wake["slow_tau"], trip_v=trip, shifter_delay_s=wake_after - crossing,
        **chain)
    return parameters, wavelet, wake


def main():
    work = Path(environment("SIGNOFF_DIR"))
    environment("SIGNOFF_HEADER")
    environment("SIGNOFF_NETLIST")
    if not (ROOT / "build" / "rtl" / "rx_sequencer.vvp").is_file():
        raise BenchError("build/rtl/rx_sequencer.vvp is missing; run make all first")
    logic = work / "rx_logic.sp"
    logic.write_text((ROOT / "spice" / "rx_logic.sp").read_text().replace("$ROOT", str(ROOT)))

    parameters, wavelet_loaded, wake = corner_parameters(work)
    load, n_ut, share, trip = (parameters.pin_load_f, parameters.n_ut_v, parameters.pump_share,
                               parameters.trip_v)

    # model figures
    mda, rising, falling = model.minimum_detectable_amplitude(parameters, wavelet_loaded)
    wake_model = model.wake_time(0.25, parameters, wavelet_loaded)
    listening = max(model.listening_after_wake(phase * 1e-9) for phase in range(20))
    first_bit = max(model.first_bit_latency(phase * 1e-9) for phase in range(20))

    figure("kchan", model.kchan())
    figure("pin_load_pf", load * 1e12)
    figure("skew_mv", parameters.skew_v * 1e3)
    figure("stage1_coupling", parameters.coupling)
    figure("stage1_gain", parameters.stage1_gain)
    figure("tau1_ns", parameters.tau1_s * 1e9)
    figure("decision_flux_mv_ns", parameters.decision_flux_vs * 1e12)
    figure("decision_delay_ns", parameters.decision_delay_s * 1e9)
    figure("detector_delay_ns", parameters.detector_delay_s * 1e9)
    figure("n_ut_mv", n_ut * 1e3)
    figure("pump_share", share)
    figure("hold_rest_mv", wake["rest"] * 1e3)
    figure("hold_fast_share", parameters.hold_fast_share)
    figure("hold_fast_tau_us", parameters.hold_fast_tau_s * 1e6)
    figure("hold_slow_tau_us", parameters.hold_slow_tau_s * 1e6)
    figure("hold_fit_rms_mv", wake["fit_error"] * 1e3)
    for amplitude, settled in sorted(wake["settled"].items()):
        figure(f"hold_settled_{amplitude * 1e3:.0f}mv_mv", settled * 1e3)
    figure("trip_mv", trip * 1e3)
    figure("shifter_delay_us", parameters.shifter_delay_s * 1e6)
    figure("wake_time_model_us", wake_model * 1e6)
    figure("wake_time_transistor_us", (wake["wake_at"] - BURST_START_S) * 1e6)
    figure("listening_model_ns", listening * 1e9)
    figure("first_bit_model_ns", first_bit * 1e9)
    figure("mda_model_rising_mv", rising * 1e3)
    figure("mda_model_falling_mv", falling * 1e3)
    figure("mda_model_mv", mda * 1e3)
    sys.stdout.flush()

    # transistors, unless only the model's figures are asked for
    if "--model-only" in sys.argv[1:]:
        return
    high, low = transistor_mda(work, logic)
    figure("mda_transistor_mv", high * 1e3)
    figure("mda_transistor_resolution_mv", (high - low) * 1e3)
    figure("mda_error_pct", 100 * abs(mda - high) / high)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
