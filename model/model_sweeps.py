"""Model sweeps at the corner that signoff sets, on parameters from the model bench's block runs."""

import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import beawick_model as model  # noqa: E402
import model_bench as bench  # noqa: E402

DATA_MV = range(20, 105, 5)
BURST_MV = (100, 125, 150, 175, 200, 250, 300, 400, 500)
HOLD_MV = range(25, 275, 25)
PHASE_NS = range(0, 21)

# Sigma of the trip less the resting hold over 20 samples of the third cut of the wake path,
# the largest of the corners, from the design note on the wake window.
TRIP_SIGMA_V = 6.7e-3

TABLES = {
    "decision": ("data_mv", "margin_rising", "margin_falling", "missed_polarities"),
    "wake_time": ("burst_mv", "hold_settled_mv", "wake_time_us"),
    "first_bit": ("phase_ns", "listening_ns", "first_bit_ns"),
    "false_wake": ("burst_mv", "hold_settled_mv", "trip_less_rest_mv", "margin_mv",
                   "margin_sigma", "wake_share"),
}


def write(work, name, rows):
    with open(work / f"sweep_{name}.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(TABLES[name])
        table.writerows(rows)


def main():
    work = Path(bench.environment("SIGNOFF_DIR"))
    parameters, wavelet, wake = bench.corner_parameters(work)
    window = parameters.trip_v - parameters.hold_rest_v

    # decision margin
    rows = []
    for data in DATA_MV:
        rising, falling = model.decision_margin(data * 1e-3, parameters, wavelet)
        rows.append((data, f"{rising:.3f}", f"{falling:.3f}", int(rising < 1) + int(falling < 1)))
    write(work, "decision", rows)

    # wake time
    rows = []
    for burst in BURST_MV:
        settled = model.hold_rise_settled(burst * 1e-3, parameters.n_ut_v, parameters.pump_share,
                                          wavelet)
        time = model.wake_time(burst * 1e-3, parameters, wavelet)
        rows.append((burst, f"{settled * 1e3:.2f}", "none" if time == float("inf") else f"{time * 1e6:.3f}"))
    write(work, "wake_time", rows)

    # first bit
    write(work, "first_bit", [(phase, f"{model.listening_after_wake(phase * 1e-9) * 1e9:.1f}",
                               f"{model.first_bit_latency(phase * 1e-9) * 1e9:.1f}")
                              for phase in PHASE_NS])

    # false wake
    rows = []
    for burst in HOLD_MV:
        settled, margin, share = model.false_wake_odds(burst * 1e-3, parameters, wavelet, TRIP_SIGMA_V)
        rows.append((burst, f"{settled * 1e3:.2f}", f"{window * 1e3:.2f}", f"{margin * 1e3:.2f}",
                     f"{margin / TRIP_SIGMA_V:.2f}", f"{share:.3g}"))
    write(work, "false_wake", rows)

    bench.figure("trip_mv", parameters.trip_v * 1e3)
    bench.figure("wake_time_model_us", model.wake_time(0.25, parameters, wavelet) * 1e6)
    bench.figure("wake_time_transistor_us", (wake["wake_at"] - bench.BURST_START_S) * 1e6)
    bench.figure("mda_model_mv", model.minimum_detectable_amplitude(parameters, wavelet)[0] * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, model.ModelError) as error:
        print(f"model sweeps: {error}", file=sys.stderr)
        sys.exit(1)
