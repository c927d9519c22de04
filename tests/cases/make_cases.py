"""Generates the synthetic bench records and parameters in tests/cases (python3 tests/cases/make_cases.py)."""

import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# First 32 bits of PRBS7 (x^7 + x^6 + 1, seed all ones), typed in so the cases do
# not lean on the code that they test.
DATA = [int(bit) for bit in "11111110000001000001100001010001"]

VDD = 1.8


def write_record(folder, name, columns):
    time = columns["time"]
    names = list(columns)
    lines = [" ".join(names)]
    for row in range(len(time)):
        fields = ["%.10g" % time[row]] + ["%.7g" % columns[key][row] for key in names[1:]]
        lines.append(" ".join(fields))
    (folder / name).write_text("\n".join(lines) + "\n")


def write_params(folder, name, params):
    lines = ["%s = %.10g" % (key, value) for key, value in params.items()]
    (folder / name).write_text("\n".join(lines) + "\n")


def triangle(time, period):
    """Unit triangle wave, 0 at t = 0, +1 at T/4, -1 at 3T/4."""
    phase = np.mod(time / period + 0.25, 1.0)
    return 1.0 - 4.0 * np.abs(phase - 0.5)


def sine_squared(time, start, width):
    x = (time - start) / width
    return np.where((x >= 0) & (x <= 1), np.sin(math.pi * np.clip(x, 0, 1)) ** 2, 0.0)


def ramps(time, edges, levels):
    """Levels switching at the given edges, each edge a linear ramp (start, stop)."""
    values = np.full_like(time, float(levels[0]))
    for (start, stop), before, after in zip(edges, levels[:-1], levels[1:]):
        fraction = np.clip((time - start) / (stop - start), 0.0, 1.0)
        values += (after - before) * fraction
    return values


# Decode bench

BIT = 500e-9
T_FIRST = 3e-6
F_CARRIER = 20e6
RIPPLE_V = 0.060
PULSE_WIDTH = 0.8 * BIT
LOBE_WIDTH = 0.8 * BIT
DECOY_V = 0.045
RINGING_RUN = 19
EDGE_PULSES_MV = [120, 150, 170, 140, 155, 165, 135, 175, 160, 145, 150]
LOBES_MV = [18, 24, 30, 21, 27, 15]

# A preamble of four alternating bits, of which the later two are scored
PREAMBLE = [1, 0, 1, 0]
SCORED_PREAMBLE = 2
PREAMBLE_PULSES_MV = [140, 150]
SMALL_PREAMBLE_PULSES_MV = [100, 150]
# DOUT that keeps the scored preamble's '1' low, one error there
MISSED_PREAMBLE = [1, 0, 0, 0]
# DOUT that leaves the run of seven ones 0.3 bit early, so the eye is 0.7 bit
EARLY_BIT = 7
EARLY_BITS = 0.3


def runs_of(bits):
    runs, first = [], 0
    for k in range(1, len(bits) + 1):
        if k == len(bits) or bits[k] != bits[first]:
            runs.append((first, k - first))
            first = k
    return runs


def decode_vdiff(time, ripple, skip_edge=None, preamble_pulses_mv=PREAMBLE_PULSES_MV):
    vdiff = np.zeros_like(time)

    # Pulses at the edges into the scored preamble bits and the data edges
    for k, pulse in zip(range(-SCORED_PREAMBLE, 0), preamble_pulses_mv):
        sign = -1.0 if PREAMBLE[k] else 1.0
        vdiff += sign * pulse * 1e-3 * sine_squared(time, T_FIRST + (k + 0.05) * BIT, PULSE_WIDTH)
    previous = [0] + DATA[:-1]
    edges = [k for k in range(len(DATA)) if DATA[k] != previous[k]]
    assert len(edges) == len(EDGE_PULSES_MV)
    for k, pulse in zip(edges, EDGE_PULSES_MV):
        if k == skip_edge:
            continue
        sign = -1.0 if DATA[k] else 1.0
        if k == RINGING_RUN:
            # A short pulse that rings back within its own bit, which is no lobe.
            vdiff += sign * pulse * 1e-3 * sine_squared(time, T_FIRST + (k + 0.05) * BIT, 0.4 * BIT)
            vdiff -= sign * DECOY_V * sine_squared(time, T_FIRST + (k + 0.5) * BIT, 0.4 * BIT)
            continue
        vdiff += sign * pulse * 1e-3 * sine_squared(time, T_FIRST + (k + 0.05) * BIT, PULSE_WIDTH)

    # Reversed lobes, and same-sign decoys that the lobe figure must ignore
    long_runs = [(first, length) for first, length in runs_of(DATA) if length >= 2]
    assert len(long_runs) == len(LOBES_MV)
    for (first, length), lobe in zip(long_runs, LOBES_MV):
        sign = 1.0 if DATA[first] else -1.0
        width = min(length - 1, 2) * LOBE_WIDTH
        vdiff += sign * lobe * 1e-3 * sine_squared(time, T_FIRST + (first + 1.1) * BIT, width)
        if length >= 4:
            vdiff -= sign * DECOY_V * sine_squared(time, T_FIRST + (first + 3.1) * BIT, 0.8 * BIT)

    if ripple:
        vdiff += RIPPLE_V * triangle(time, 1.0 / F_CARRIER)
    return vdiff


def decode_dout(time, delay_bits, inverted=False, data=DATA, early=None, preamble=PREAMBLE):
    # The preamble, the data, then the last bit held. early = (bit, fraction) moves the
    # edge into that bit earlier by a fraction of a bit.
    bits = list(preamble) + list(data)
    if inverted:
        bits = [1 - bit for bit in bits]
    edges, levels = [], [bits[0]]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            # Edge ends 0.1 ns before the delayed boundary, so a sample exactly on
            # the boundary already sees the new bit.
            shift = early[1] if early and early[0] == index - len(preamble) else 0.0
            stop = T_FIRST + (index - len(preamble) + delay_bits - shift) * BIT - 0.1e-9
            edges.append((stop - 0.5e-9, stop))
            levels.append(bits[index])
    return VDD * ramps(time, edges, levels), [point for edge in edges for point in edge]


def decode_env(time, amp=0.2, h=0.2):
    bits = PREAMBLE + DATA
    levels = [amp if bit else amp * (1 - h) for bit in bits]
    edges, values = [], [levels[0]]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = T_FIRST + (index - len(PREAMBLE)) * BIT
            edges.append((start, start + BIT / 10))
            values.append(levels[index])
    return ramps(time, edges, values)


def decode_case(folder, name, delay_bits, ripple=False, inverted=False, skip_edge=None,
                stop_bits=34, seed=1, early=None, preamble=PREAMBLE,
                preamble_pulses_mv=PREAMBLE_PULSES_MV):
    rng = np.random.default_rng(seed)
    start = T_FIRST - len(PREAMBLE) * BIT
    stop = T_FIRST + stop_bits * BIT
    step = (1.0 / F_CARRIER) / 4 if ripple else BIT / 20
    grid = start + step * np.arange(int(round((stop - start) / step)) + 1)
    extra = rng.uniform(start, stop, 100)
    _, dout_points = decode_dout(grid, delay_bits, inverted, early=early, preamble=preamble)
    time = np.unique(np.concatenate((grid, extra, dout_points)))
    time = time[time <= stop]

    dout, _ = decode_dout(time, delay_bits, inverted, early=early, preamble=preamble)
    write_record(folder, name + ".dat", {
        "time": time,
        "dout": dout,
        "vdiff": decode_vdiff(time, ripple, skip_edge, preamble_pulses_mv),
        "env": decode_env(time),
    })
    write_params(folder, name + ".params", {
        "bit_s": BIT,
        "t_first_s": T_FIRST,
        "n_bits": len(DATA),
        "n_preamble": len(PREAMBLE),
        "vdd": VDD,
        "f_carrier_hz": F_CARRIER,
        "amp": 0.2,
    })


def decode_cases(folder):
    decode_case(folder, "decode_edges", 0.3, ripple=True)
    decode_case(folder, "decode_late", 0.8)
    decode_case(folder, "decode_half", 0.5)
    decode_case(folder, "decode_inverted", 0.5, inverted=True)
    decode_case(folder, "decode_slipped", 1.5)
    decode_case(folder, "decode_no_pulse", 0.3, skip_edge=13)
    decode_case(folder, "decode_truncated", 0.3, stop_bits=32.5)
    decode_case(folder, "decode_early_flip", 0.5, early=(EARLY_BIT, EARLY_BITS))
    decode_case(folder, "decode_preamble_miss", 0.5, preamble=MISSED_PREAMBLE)
    decode_case(folder, "decode_small_preamble", 0.5, ripple=True, preamble_pulses_mv=SMALL_PREAMBLE_PULSES_MV)

    # Damaged copies of a good record
    good = (folder / "decode_late.dat").read_text().splitlines()
    params = (folder / "decode_late.params").read_text()

    cut = good[:-1] + [" ".join(good[-1].split()[:2])]
    (folder / "decode_cut_row.dat").write_text("\n".join(cut) + "\n")

    garbled = list(good)
    fields = garbled[200].split()
    fields[2] = "0.01.2"
    garbled[200] = " ".join(fields)
    (folder / "decode_garbled.dat").write_text("\n".join(garbled) + "\n")

    header = good[0].split()
    renamed = [" ".join("d_out" if name == "dout" else name for name in header)] + good[1:]
    (folder / "decode_no_dout.dat").write_text("\n".join(renamed) + "\n")

    (folder / "decode_no_bit.params").write_text(
        "".join(line + "\n" for line in params.splitlines() if not line.startswith("bit_s")))
    (folder / "decode_garbled.params").write_text(params.replace("vdd = 1.8", "vdd = 1,8"))
    (folder / "decode_empty.dat").write_text("")


# Envelope bench

ENV_CARRIER = 20e6
ENV_WINDOWS = ((1e-6, 5e-6), (6e-6, 10e-6), (11e-6, 15e-6))
ENV_AMPS = (0.05, 0.2, 0.5)
ENV_SWINGS_V = (2.0e-3, 7.0e-3, 12.5e-3)
ENV_VO_V = (0.62, 0.60, 0.57)


def modulation(time, period=1e-6):
    """Unit square at the modulation rate, 0.1 us edges, +1 for the first half."""
    phase = np.mod(time / period, 1.0)
    rising = np.clip(phase / 0.1, 0, 1)
    falling = np.clip((phase - 0.5) / 0.1, 0, 1)
    return 2.0 * (rising - falling) - 1.0


def envelope_case(folder, name, iav_ua, drift_mv, order=(1, 2, 3), ripple_mv=0.0):
    period = 1.0 / ENV_CARRIER
    grid = period / 4 * np.arange(int(round(16e-6 / (period / 4))) + 1)

    # Extra samples in the positive half of the IAV ripple catch an untimed mean.
    extra = []
    for start, stop in ENV_WINDOWS:
        extra.append(start + period * (np.arange(round((stop - start) / period)) + 5 / 16))
    time = np.unique(np.concatenate([grid] + extra))

    slow_vo = ramps(time, ((5.4e-6, 5.6e-6), (10.4e-6, 10.6e-6)), ENV_VO_V)
    swing = ramps(time, ((5.4e-6, 5.6e-6), (10.4e-6, 10.6e-6)), ENV_SWINGS_V)
    vo = slow_vo + swing / 2 * modulation(time) + 4e-3 * triangle(time, period)

    current = ramps(time, ((5.4e-6, 5.6e-6), (10.4e-6, 10.6e-6)), np.array(iav_ua) * 1e-6)
    iav = current * (1 + 0.4 * triangle(time, period))

    # VB ramps across each window and is flat between them.
    knots = [0.0, 0.5e-6, 5.5e-6, 10.5e-6, 15.5e-6, 16e-6]
    rises = [0.0, 0.0] + [drift * 1e-3 * 5 / 4 for drift in drift_mv] + [0.0]
    vb = 0.55 + np.interp(time, knots, np.cumsum(rises)) + 2e-3 * triangle(time, period)
    # ripple that follows the modulation, as the loop answers each period alike
    vb = vb + ripple_mv * 1e-3 / 2 * modulation(time)

    write_record(folder, name + ".dat", {"time": time, "vo": vo, "iav": iav, "vb": vb})
    params = {"f_carrier_hz": ENV_CARRIER, "f_mod_hz": 1e6, "h": 0.1}
    for level, index in enumerate(order, start=1):
        params["amp_%d_v" % level] = ENV_AMPS[index - 1]
        params["from_%d_s" % level] = ENV_WINDOWS[index - 1][0]
        params["to_%d_s" % level] = ENV_WINDOWS[index - 1][1]
    write_params(folder, name + ".params", params)


def envelope_cases(folder):
    envelope_case(folder, "envelope_low_worse", (1.40, 1.50, 1.55), (0.1, 0.3, 0.2))
    envelope_case(folder, "envelope_high_worse", (1.45, 1.50, 1.62), (0.2, 0.1, 0.4))
    envelope_case(folder, "envelope_reordered", (1.40, 1.50, 1.55), (0.1, 0.3, 0.2), order=(3, 1, 2))
    envelope_case(folder, "envelope_drifting", (1.40, 1.50, 1.55), (0.1, 0.3, 0.8))
    envelope_case(folder, "envelope_rippled", (1.40, 1.50, 1.55), (0.1, 0.3, 0.2), ripple_mv=0.8)

    good = (folder / "envelope_low_worse.dat").read_text().splitlines()
    garbled = list(good)
    fields = garbled[500].split()
    fields[3] = "1.2.3"
    garbled[500] = " ".join(fields)
    (folder / "envelope_garbled.dat").write_text("\n".join(garbled) + "\n")
    params = (folder / "envelope_low_worse.params").read_text()
    (folder / "envelope_no_ref.params").write_text(params.replace("amp_2_v = 0.2", "amp_2_v = 0.25"))


# Startup bench

T_EN = 2.005e-6
TAU = 8e-6
START_RECORD = 220e-6


def startup_case(folder, name, t_ready=None, glitch=None, stop=START_RECORD):
    rng = np.random.default_rng(7)
    grid = np.arange(0, stop + 1e-12, 0.25e-6)
    points = [grid, rng.uniform(0, stop, 80), [2.0e-6, 2.01e-6]]
    if t_ready is not None:
        points.append([t_ready - 1e-9, t_ready + 1e-9])
    if glitch is not None:
        points.append([glitch, glitch + 0.5e-6, glitch + 1e-6])
    time = np.unique(np.concatenate(points))
    time = time[time <= stop]

    en = VDD * ramps(time, ((2.0e-6, 2.01e-6),), (0, 1))
    if t_ready is None:
        ready = np.zeros_like(time)
    else:
        ready = VDD * ramps(time, ((t_ready - 1e-9, t_ready + 1e-9),), (0, 1))
    vb = np.where(time > T_EN, 0.6 * (1 - np.exp(-(time - T_EN) / TAU)), 0.0)
    if glitch is not None:
        vb += 3e-3 * np.interp(time, [glitch, glitch + 0.5e-6, glitch + 1e-6], [0, 1, 0])

    write_record(folder, name + ".dat", {"time": time, "en": en, "ready": ready, "vb": vb})
    write_params(folder, name + ".params", {"t_ref_s": 200e-6, "vdd": VDD})


def startup_cases(folder):
    startup_case(folder, "startup_settle_last", t_ready=30e-6)
    startup_case(folder, "startup_ready_last", t_ready=70e-6)
    startup_case(folder, "startup_glitch", t_ready=30e-6, glitch=90e-6)
    startup_case(folder, "startup_no_ready")
    startup_case(folder, "startup_short", t_ready=30e-6, stop=150e-6)
    text = (folder / "startup_ready_last.params").read_text()
    (folder / "startup_garbled.params").write_text(text.replace("t_ref_s = ", "t_ref_s = 2OO"))


# Offset bench

OFFSET_WINDOWS = ((50e-6, 450e-6), (550e-6, 950e-6))


def crossing_time(level, start, stop, from_value, to_value):
    return start + (level - from_value) / (to_value - from_value) * (stop - start)


def offset_case(folder, name, falling_first, trips_mv, chatter=False):
    peak = 20e-3
    sign = 1.0 if falling_first else -1.0
    knots, values = [0.0], [sign * peak]
    for start, stop in OFFSET_WINDOWS:
        knots += [start, (start + stop) / 2, stop]
        values += [sign * peak, -sign * peak, sign * peak]
    knots.append(1000e-6)
    values.append(sign * peak)

    # Comparator crossings of the triangle
    edges, levels = [], [0 if falling_first else 1]
    for (start, stop), (lower, upper) in zip(OFFSET_WINDOWS, trips_mv):
        middle = (start + stop) / 2
        if falling_first:
            crossings = [(crossing_time(lower * 1e-3, start, middle, peak, -peak), 1),
                         (crossing_time(upper * 1e-3, middle, stop, -peak, peak), 0)]
        else:
            crossings = [(crossing_time(upper * 1e-3, start, middle, -peak, peak), 0),
                         (crossing_time(lower * 1e-3, middle, stop, peak, -peak), 1)]
        for when, level in crossings:
            edges.append((when, when + 10e-9))
            levels.append(level)
    if chatter:
        level = levels[0]
        edges.insert(0, (100e-6, 100.01e-6))
        edges.insert(1, (101e-6, 101.01e-6))
        levels[1:1] = [1 - level, level]

    grid = np.arange(0, 1000e-6 + 1e-12, 5e-6)
    rng = np.random.default_rng(11)
    time = np.unique(np.concatenate([grid, rng.uniform(0, 1000e-6, 60), knots,
                                     [point for edge in edges for point in edge]]))
    vdiff = np.interp(time, knots, values)
    dout = VDD * ramps(time, edges, levels)
    en = VDD * ramps(time, ((470e-6, 470.01e-6), (480e-6, 480.01e-6)), (1, 0, 1))
    ready = VDD * ramps(time, ((20e-6, 20.01e-6), (470e-6, 470.01e-6), (520e-6, 520.01e-6)),
                        (0, 1, 0, 1))

    write_record(folder, name + ".dat", {"time": time, "vdiff": vdiff, "dout": dout,
                                         "ready": ready, "en": en})
    write_params(folder, name + ".params", {
        "raw_from_s": OFFSET_WINDOWS[0][0], "raw_to_s": OFFSET_WINDOWS[0][1],
        "trim_from_s": OFFSET_WINDOWS[1][0], "trim_to_s": OFFSET_WINDOWS[1][1],
        "vdd": VDD,
    })


def offset_cases(folder):
    offset_case(folder, "offset_falling_first", True, ((-12.0, 4.0), (-5.5, 6.5)))
    offset_case(folder, "offset_rising_first", False, ((-3.0, 11.0), (-6.9, 5.5)))
    offset_case(folder, "offset_chatter", True, ((-12.0, 4.0), (-5.5, 6.5)), chatter=True)
    text = (folder / "offset_falling_first.dat").read_text().splitlines()
    (folder / "offset_no_vdiff.dat").write_text(
        "\n".join([text[0].replace("vdiff", "vdif")] + text[1:]) + "\n")


def main(folder=HERE):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    decode_cases(folder)
    envelope_cases(folder)
    startup_cases(folder)
    offset_cases(folder)


if __name__ == "__main__":
    main(*sys.argv[1:])
