"""Decode check of the short packet: one rx_edge for each wavelet and rx_data toggling with it."""

import math

COLUMNS = ("time", "wake", "tx_data", "rx_edge", "rx_data")
WAVELETS = 6

# rx_edge follows its wavelet by one det_q sample and one more cycle, as in the packet decoder
LATENCY_MIN_S = 12e-9
LATENCY_MAX_S = 62e-9
SLOT_S = 50e-9


class MeasureError(Exception):
    pass


def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().strip().splitlines()
    except OSError as error:
        raise MeasureError(f"no waveform file {path}: {error.strerror}")
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no samples")
    names = lines[0].split()
    for name in COLUMNS:
        if name not in names:
            raise MeasureError(f"{path} has no column {name}")
    waves = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"line {number} of {path} has {len(fields)} fields, not {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"line {number} of {path}: '{field}' is not a number")
            if not math.isfinite(value):
                raise MeasureError(f"line {number} of {path}: '{field}' is not a finite number")
            waves[name].append(value)
    return waves


def crossings(times, values, level, direction):
    """Times where values cross level, by linear interpolation; direction is rise, fall or both."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        rising = before < level <= after
        falling = before >= level > after
        if (rising and direction != "fall") or (falling and direction != "rise"):
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def value_at(times, values, at):
    for index in range(1, len(times)):
        if times[index] >= at:
            span = times[index] - times[index - 1]
            share = 0.0 if span == 0 else (at - times[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise MeasureError(f"the run ends at {times[-1]:.4g} s, before {at:.4g} s")


def decoded(waves, level):
    """Judge one short packet; level is half the supply, and tx_data swings from 0 to 1."""
    times = waves["time"]
    wakes = crossings(times, waves["wake"], level, "rise")
    if not wakes:
        raise MeasureError("wake never rose, so no data were sent")
    wake = wakes[0]

    wavelets = [t for t in crossings(times, waves["tx_data"], 0.5, "both") if t > wake]
    if len(wavelets) != WAVELETS:
        raise MeasureError(f"the transmitter sent {len(wavelets)} wavelets after wake, not {WAVELETS}")
    edges = [t for t in crossings(times, waves["rx_edge"], level, "rise") if t > wake]

    owners = {}
    spurious = 0
    for edge in edges:
        owner = [w for w in wavelets if LATENCY_MIN_S <= edge - w < LATENCY_MAX_S]
        if not owner or owner[0] in owners:
            spurious += 1
        else:
            owners[owner[0]] = edge
    missed = len(wavelets) - len(owners)

    # rx_data is read once each slot's edge has settled; it starts from 0 after precharge
    wrong = 0
    for number, wavelet in enumerate(wavelets):
        expected = (number + 1) % 2
        got = 1 if value_at(times, waves["rx_data"], wavelet + LATENCY_MAX_S) >= level else 0
        wrong += got != expected

    summary = f"{len(owners)} of {len(wavelets)} wavelets captured, {spurious} spurious, {wrong} wrong bits"
    return {"decoded": missed == 0 and spurious == 0 and wrong == 0,
            "missed": missed, "spurious": spurious, "wrong": wrong,
            "wake_s": wake, "summary": summary}
