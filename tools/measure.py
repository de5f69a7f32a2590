"""Figures of the modulator benches, computed from the samples that the decks write.

Run as `python3 -m tools.measure BENCH` from the project root; the deck's folder is $SIGNOFF_DIR
(or the current folder). Every missing file, column or value is an error, never a zero.
"""

import csv
import math
import os
import sys


class MeasureError(Exception):
    pass


def read_table(path, columns):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise MeasureError(f"{path}: no rows")
    table = {name: [] for name in columns}
    for number, row in enumerate(rows, start=2):
        for name in columns:
            text = row.get(name)
            if text is None:
                raise MeasureError(f"{path}: no column {name}")
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path} line {number}: {name} = {text!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path} line {number}: {name} is {value}")
            table[name].append(value)
    return table


def read_values(path, names):
    """name = number lines, as the decks echo them."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            name, sep, text = line.partition("=")
            if not sep:
                raise MeasureError(f"{path} line {number}: {line.strip()!r} is not name = number")
            try:
                values[name.strip()] = float(text)
            except ValueError:
                raise MeasureError(f"{path} line {number}: {text.strip()!r} is not a number") from None
    for name in names:
        if name not in values:
            raise MeasureError(f"{path}: no value {name}")
    return values


# bitstream

def bits_from_levels(levels, vdd):
    """Logic levels of BS to +1 and -1; a level within 10% of VDD/2 is no bit."""
    bits = []
    for level in levels:
        if not -0.1 * vdd <= level <= 1.1 * vdd:
            raise MeasureError(f"bitstream level {level:.3f} V lies outside the supply")
        if abs(level - vdd / 2) < 0.1 * vdd:
            raise MeasureError(f"bitstream level {level:.3f} V is neither 0 nor 1")
        bits.append(1 if level > vdd / 2 else -1)
    return bits


def bitstream_mean(bits, settle, count):
    if settle < 0 or count <= 0:
        raise MeasureError("settle must be >= 0 and count > 0")
    if len(bits) < settle + count:
        raise MeasureError(f"{len(bits)} bits, need {settle + count}")
    window = bits[settle:settle + count]
    return sum(window) / count


def dc_error(bits, target, settle=16, count=128):
    return abs(bitstream_mean(bits, settle, count) - target)


# common mode at the end of each transfer

def peak_to_peak(values):
    if not values:
        raise MeasureError("no values")
    return max(values) - min(values)


def common_mode_spread(positive, negative, last=64):
    if len(positive) != len(negative):
        raise MeasureError("outputs of unequal length")
    if len(positive) < last:
        raise MeasureError(f"{len(positive)} samples, need {last}")
    common = [(p + n) / 2 for p, n in zip(positive[-last:], negative[-last:])]
    return peak_to_peak(common)


# power

def delivered_power(sources):
    """Sum of -V * I over (volts, amperes) pairs, with ngspice's sign for a source's current."""
    if not sources:
        raise MeasureError("no sources")
    return sum(-volts * amperes for volts, amperes in sources)


# tracking of a sine through a sinc3 moving filter

def moving_average(values, length):
    if length <= 0 or len(values) < length:
        raise MeasureError(f"{len(values)} values for an average of {length}")
    total = sum(values[:length])
    out = [total / length]
    for index in range(length, len(values)):
        total += values[index] - values[index - length]
        out.append(total / length)
    return out


def sinc3(values, length=32):
    return moving_average(moving_average(moving_average(values, length), length), length)


def track_error(bits, inputs, lag=1, settle=16, length=32):
    """rms of sinc3(bits[n]) - sinc3(inputs[n - lag]), mean removed, over the cycles after settle.

    bits are +1/-1 and inputs are in FS, one per cycle, with inputs[n] the input sampled in cycle n.
    """
    if len(bits) != len(inputs):
        raise MeasureError("bits and inputs of unequal length")
    if lag < 0:
        raise MeasureError("lag must be >= 0")
    start = settle + lag
    paired_bits = bits[start:]
    paired_inputs = inputs[start - lag:len(inputs) - lag]
    filtered_bits = sinc3(paired_bits, length)
    filtered_inputs = sinc3(paired_inputs, length)
    difference = [b - u for b, u in zip(filtered_bits, filtered_inputs)]
    mean = sum(difference) / len(difference)
    return math.sqrt(sum((d - mean) ** 2 for d in difference) / len(difference))


# ideal loop, for tests and for scale

def ideal_loop(inputs, a1=0.25, a2=0.5, b2=0.125):
    """Bits of the plan's loop: y1 += a1 (u - v), y2 += a2 y1[n-1] - b2 v[n-1], v = sgn y2."""
    y1 = y2 = 0.0
    v_previous = 1
    bits = []
    for u in inputs:
        y1_previous = y1
        y2 = y2 + a2 * y1_previous - b2 * v_previous
        v = 1 if y2 >= 0 else -1
        y1 = y1 + a1 * (u - v)
        bits.append(v)
        v_previous = v
    return bits


# settling of a bias current after a supply ramp

def read_columns(path, names):
    """Whitespace table with a header line, as wrdata writes it with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    header = lines[0]
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column {name}")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, header has {len(header)}")
        for name in names:
            try:
                value = float(fields[header.index(name)])
            except ValueError:
                raise MeasureError(f"{path} line {number}: {name} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path} line {number}: {name} is {value}")
            columns[name].append(value)
    return columns


def crossing_time(times, values, level):
    """First time the values reach level from below."""
    for index, value in enumerate(values):
        if value >= level:
            if index == 0:
                return times[0]
            t0, t1 = times[index - 1], times[index]
            v0, v1 = values[index - 1], value
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise MeasureError(f"never reaches {level}")


def settling_time(times, values, start, tolerance=0.05, final_window=1e-6):
    """Time after start from which the values stay within tolerance of their final mean."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("times and values must be of equal length, two or more")
    tail = [v for t, v in zip(times, values) if t >= times[-1] - final_window]
    final = sum(tail) / len(tail)
    if final == 0:
        raise MeasureError("final value is zero")
    band = abs(final) * tolerance
    last_outside = None
    for t, v in zip(times, values):
        if abs(v - final) > band:
            last_outside = t
    if last_outside is not None and last_outside >= times[-1] - final_window:
        raise MeasureError("still outside the band at the end of the run")
    if last_outside is None or last_outside < start:
        return 0.0
    return last_outside - start


def worst(values):
    if not values:
        raise MeasureError("no values")
    return max(values)


# undershoot of the first integrator against its output level

def undershoot_variation(virtual_ground, feedback_ratio):
    """Output-referred undershoot (V) at each level from the differential virtual-ground error left at the
    end of the transfer, and its max - min. feedback_ratio is Cf / (Cf + Cs + Cp)."""
    if not 0 < feedback_ratio <= 1:
        raise MeasureError("feedback ratio must lie in (0, 1]")
    if len(virtual_ground) < 2:
        raise MeasureError("need two levels or more")
    undershoot = [-v / feedback_ratio for v in virtual_ground]
    return undershoot, max(undershoot) - min(undershoot)


# in-band input-referred noise of the first stage

def threshold_referral(cs, cf, cp, frequency, clock):
    """Magnitude of (a - b z^-1) at a frequency: how a detector threshold error e[n] reaches the input, with
    a = (cs+cf+cp)/cs and b = (cf+cp)/cs, because the charge it leaves on cf is taken back at the next transfer."""
    for name, value in (("cs", cs), ("cf", cf), ("clock", clock)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be positive, not {value}")
    if not (math.isfinite(cp) and cp >= 0):
        raise MeasureError(f"cp must not be negative, not {cp}")
    a = (cs + cf + cp) / cs
    b = (cf + cp) / cs
    angle = 2 * math.pi * frequency / clock
    return math.hypot(a - b * math.cos(angle), b * math.sin(angle))


def chopped_referral(cs, cg):
    """In-band gain of an error that the chopper does not modulate once the detector's inputs are swapped each
    cycle: the gate charge cg moves between the virtual grounds at each toggle, so 1 + 2 cg / cs."""
    if not (math.isfinite(cs) and cs > 0):
        raise MeasureError(f"cs must be positive, not {cs}")
    if not (math.isfinite(cg) and cg >= 0):
        raise MeasureError(f"cg must not be negative, not {cg}")
    return 1 + 2 * cg / cs


def chopper_residue(densities, white_density, band=(78.0, 40e3)):
    """In-band power (V^2) that a chopper at fs/2 folds down: the density above the white floor at each odd
    multiple of fs/2 (V/rtHz, one-sided) lands in band from both sidebands. The white part is counted per
    decision instead."""
    if not densities:
        raise MeasureError("no densities at the odd multiples of fs/2")
    for value in list(densities) + [white_density]:
        if not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
            raise MeasureError(f"density must be positive, not {value}")
    low, high = band
    return 2 * (high - low) * sum(max(d * d - white_density ** 2, 0.0) for d in densities)


def inband_noise(ktc_v2, det_decision_v2, osr, cs, cg=0.0, chopped=False, det_band_v2=None,
                 det_white_density=None, fold_densities=(), band=(78.0, 40e3), kt=None):
    """Differential in-band noise at the input (Vrms) and its parts (V^2).

    ktc_v2 is the noise sampled on one side's cs; sampling and transfer each leave it once on each side. The
    detector's white noise per decision (det_decision_v2, at its input) is spread over the Nyquist band, so
    1/osr of it lands in band. A threshold error refers to the input one to one in band. Without a chopper the
    detector's flicker noise (what det_band_v2 holds above the white density over the band) counts in full. With
    one, its white part refers by 1 + 2 cg / cs, and its flicker moves to fs/2, leaving only what the chopper
    folds down from the odd multiples of fs/2 (fold_densities). The chopped detector's gates are also cut from
    VCMI and later from the virtual ground once each per cycle. Each cut leaves a charge of rms sqrt(kt cg) on one
    side, which refers to the input by 1/cs."""
    for name, value in (("ktc_v2", ktc_v2), ("det_decision_v2", det_decision_v2), ("osr", osr), ("cs", cs)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be positive, not {value}")
    sampled = 2 * 2 * ktc_v2 / osr
    if chopped:
        gain = chopped_referral(cs, cg)
        white = gain ** 2 * det_decision_v2 / osr
        flicker = chopper_residue(fold_densities, det_white_density, band)
        if kt is None or not (math.isfinite(kt) and kt > 0):
            raise MeasureError(f"kt must be positive, not {kt}")
        gate = 2 * 2 * kt * cg / cs ** 2 / osr
    else:
        for name, value in (("det_band_v2", det_band_v2), ("det_white_density", det_white_density)):
            if value is None or not (math.isfinite(value) and value > 0):
                raise MeasureError(f"{name} must be positive, not {value}")
        low, high = band
        white = det_decision_v2 / osr
        flicker = max(det_band_v2 - det_white_density ** 2 * (high - low), 0.0)
        gate = 0.0
    parts = {"sampled": sampled, "white": white, "flicker": flicker, "gate": gate}
    return math.sqrt(sampled + white + flicker + gate), parts


# noise contributions of each device, from an ascii rawfile of integrated noise

NOISE_SOURCES = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs",
                 "thermal")


def read_raw_point(path):
    """name = value of every vector in a one-point ascii rawfile, as ngspice writes it with filetype=ascii."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ascii rawfile") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise MeasureError(f"{path}: garbled variable line {line!r}")
        name = fields[1]
        names.append(name[2:-1] if name.startswith("v(") and name.endswith(")") else name)
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if fields:
            try:
                numbers.append(float(fields[-1]))
            except ValueError:
                raise MeasureError(f"{path}: {line.strip()!r} is not a number") from None
    if len(numbers) != count:
        raise MeasureError(f"{path}: {len(numbers)} values for {count} variables")
    return dict(zip(names, numbers))


def noise_shares(values, total="onoise_total"):
    """Each instance's share of the total noise power, from the per-device integrated noise in values; an
    instance inside a kit cell counts towards the cell (xdet.xeqb for xdet.xeqb.x0), and an element of the
    bench counts under its own name."""
    if total not in values or not values[total] > 0:
        raise MeasureError(f"no positive {total}")
    power = {}
    for name, value in values.items():
        if not name.startswith(total) or name == total:
            continue
        tokens = name[len(total) + 1:].split(".")
        if tokens[-1] in NOISE_SOURCES or tokens[-1].split("_")[-1] in NOISE_SOURCES:
            continue
        if len(tokens) == 1:
            # an element of the bench itself, such as its source resistor
            instance = tokens[0]
        elif len(tokens) >= 3:
            instance = ".".join(tokens[1:3])
        else:
            raise MeasureError(f"cannot place {name}")
        power[instance] = power.get(instance, 0.0) + value ** 2
    if not power:
        raise MeasureError("no device contributions")
    return {instance: p / values[total] ** 2 for instance, p in power.items()}


# offset through the first stage, from its y1 steps with and without the chopper

def offset_steps(steps, chop, source, cs_over_cf):
    """Mean y1 step over both chop states against (cs/cf) times the source in series with a detector input,
    and the half-difference between the chop states against the source. steps and chop are per transfer, the
    first transfer after a change already dropped; both states must be present in equal numbers."""
    if len(steps) != len(chop) or not steps:
        raise MeasureError("steps and chop states of unequal length or empty")
    if source == 0 or not math.isfinite(source):
        raise MeasureError(f"source must be nonzero, not {source}")
    high = [s for s, c in zip(steps, chop) if c]
    low = [s for s, c in zip(steps, chop) if not c]
    if not high or len(high) != len(low):
        raise MeasureError(f"{len(high)} steps in one chop state and {len(low)} in the other")
    mean_high = sum(high) / len(high)
    mean_low = sum(low) / len(low)
    mean = (mean_high + mean_low) / 2
    return {"mean_ratio": mean / (cs_over_cf * source), "half_diff_ratio": (mean_high - mean_low) / 2 / source}


# bench entry points

# The dc deck gives each phase's E1 high time from its integral, and E1's level where y1 is read.
# A coarse ramp counts as run when E1 was high for at least 0.2 ns, about one gate delay (less is a
# glitch that moves no charge), and had ended by then. A coarse ramp longer than the 80 ns transfer-time
# limit ran on to the phase edge, even where the phase's end reset E1 before y1 is read.
E1_MIN_WIDTH = 0.2e-9
E1_MAX_WIDTH = 80e-9


def run_dc(folder):
    samples = read_table(os.path.join(folder, "samples.csv"), ["cycle", "bs", "y1p", "y1n", "e1a", "e1a_end", "e1b"])
    values = read_values(os.path.join(folder, "values.txt"),
                         ["vdd", "settle", "count", "target", "isup", "vsup", "irefp", "vrefp", "irefn", "vrefn",
                          "v_changes_in_ph1"])
    bits = bits_from_levels(samples["bs"], values["vdd"])
    settle, count = int(values["settle"]), int(values["count"])
    error = dc_error(bits, values["target"], settle, count)
    measured = slice(settle, settle + count)
    cm = common_mode_spread(samples["y1p"][measured], samples["y1n"][measured], 64)
    power = delivered_power([(values["vsup"], values["isup"]), (values["vrefp"], values["irefp"]),
                             (values["vrefn"], values["irefn"])])
    first = samples["e1a"][measured]
    high_at_end = samples["e1a_end"][measured]
    # a phase counts as missed when no coarse ramp ran, or when it never found the crossing
    ran = [w for w, end in zip(first, high_at_end)
           if E1_MIN_WIDTH <= w <= E1_MAX_WIDTH and end < values["vdd"] / 2]
    return {
        "err_fs": error,
        "mean_fs": bitstream_mean(bits, settle, count),
        "p_mw": power * 1e3,
        "cm_err_mv": cm * 1e3,
        "e1_missed": len(first) - len(ran),
        "e1_min_ns": min(ran) * 1e9 if ran else 0.0,
        "v_changes_in_ph1": values["v_changes_in_ph1"],
    }


def run_agree(folder):
    samples = read_table(os.path.join(folder, "samples.csv"), ["cycle", "bs", "u", "y1p", "y1n"])
    values = read_values(os.path.join(folder, "values.txt"), ["vdd", "settle", "fs"])
    bits = bits_from_levels(samples["bs"], values["vdd"])
    inputs = [u / values["fs"] for u in samples["u"]]
    settle = int(values["settle"])
    return {
        "track_fs": track_error(bits, inputs, lag=1, settle=settle),
        "track_lag0_fs": track_error(bits, inputs, lag=0, settle=settle),
    }


def run_startup(folder):
    data = read_columns(os.path.join(folder, "startup.txt"), ["time", "v(supply)", "i(vprobep)", "i(vproben)"])
    supply = data["v(supply)"]
    start = crossing_time(data["time"], supply, 0.9 * max(supply))
    times = data["time"]
    settled = 1
    try:
        source = settling_time(times, data["i(vprobep)"], start)
        sink = settling_time(times, data["i(vproben)"], start)
    except MeasureError as error:
        if "still outside" not in str(error):
            raise
        # a current that never settles has taken at least the rest of the run, which the deck makes 25 us
        source = sink = times[-1] - start
        settled = 0
    return {
        "t_us": worst([source, sink]) * 1e6,
        "settled": settled,
        "source_ua": abs(data["i(vprobep)"][-1]) * 1e6,
        "sink_ua": abs(data["i(vproben)"][-1]) * 1e6,
    }


def run_transfer(folder):
    samples = read_table(os.path.join(folder, "samples.csv"),
                         ["cycle", "t_ns", "p_ns", "e1_ns", "e2_ns", "delay1_ns", "delay2_ns", "y1", "done"])
    times = samples["t_ns"]
    for name in ("t_ns", "p_ns"):
        if min(samples[name]) <= 0:
            raise MeasureError(f"{name} has a missing or negative width")
    slowest = times.index(worst(times))
    delay1 = [d for d in samples["delay1_ns"] if d > 0]
    delay2 = [d for d in samples["delay2_ns"] if d > 0]
    if not delay1:
        raise MeasureError("no coarse-ramp loop delay was measured")
    return {
        "t_ns": times[slowest],
        "p_ns": samples["p_ns"][slowest],
        "e1_ns": samples["e1_ns"][slowest],
        "e2_ns": samples["e2_ns"][slowest],
        "delay1_ns": worst(delay1),
        "delay2_ns": worst(delay2) if delay2 else -1.0,
        "delay2_missed": len(samples["delay2_ns"]) - len(delay2),
        "incomplete": sum(1 for d in samples["done"] if d < 0.5),
        "y1_max_v": max(samples["y1"]),
        "y1_min_v": min(samples["y1"]),
    }


def level_means(rows, drop=1, kept=2, spread=0.1):
    """Mean virtual-ground error and output of each held level, from (level, hold, vg, y1) rows.

    The first `drop` transfers of a level are dropped and the next `kept` are averaged, so that a
    detector offset that alternates from one transfer to the next cancels. Rows of level -1 are the
    steps between levels."""
    readings = {}
    for level, hold, vg, y1 in rows:
        if level < 0:
            continue
        if level != int(level) or hold != int(hold) or hold < 0:
            raise MeasureError(f"level {level} hold {hold} is not a place in a hold")
        key = (int(level), int(hold))
        if key in readings:
            raise MeasureError(f"level {key[0]} has hold {key[1]} twice")
        readings[key] = (vg, y1)
    levels = sorted({level for level, _ in readings})
    if not levels:
        raise MeasureError("no held levels")
    means = []
    for level in levels:
        wanted = range(drop, drop + kept)
        missing = [hold for hold in range(drop + kept) if (level, hold) not in readings]
        if missing:
            raise MeasureError(f"level {level} has no hold {missing[0]}")
        vg = [readings[(level, hold)][0] for hold in wanted]
        y1 = [readings[(level, hold)][1] for hold in wanted]
        if max(y1) - min(y1) > spread:
            raise MeasureError(f"level {level} was not held: y1 moved {max(y1) - min(y1):.3f} V")
        means.append((sum(y1) / kept, sum(vg) / kept))
    return means


def run_undershoot(folder, swing=0.6, margin=0.05):
    samples = read_table(os.path.join(folder, "samples.csv"), ["cycle", "level", "hold", "vg", "y1"])
    values = read_values(os.path.join(folder, "values.txt"), ["feedback_ratio", "vg_min"])
    rows = zip(samples["level"], samples["hold"], samples["vg"], samples["y1"])
    levels = [(y, v) for y, v in level_means(rows) if abs(y) <= swing + margin]
    if not levels or min(y for y, _ in levels) > -swing + margin or max(y for y, _ in levels) < swing - margin:
        raise MeasureError(f"the output levels do not span +/-{swing} V")
    undershoot, spread = undershoot_variation([v for _, v in levels], values["feedback_ratio"])
    return {
        "var_mv": spread * 1e3,
        "undershoot_mean_mv": sum(undershoot) / len(undershoot) * 1e3,
        "levels": len(levels),
        "vg_min_v": values["vg_min"],
    }


# common-mode restore, step response

def geometric_fit(values, resolution=1e-4):
    """Ratio r, amplitude a and final value c of the best fit c + a r^n to a per-cycle sequence.

    The final value is fitted too, so a restore that has not settled before its step, which decays at the
    same ratio, does not bias r. Ratios from -1.5 to 1.5 are searched."""
    count = len(values)
    if count < 4:
        raise MeasureError(f"{count} samples, need 4 or more for a ratio")
    best = None
    steps = int(round(3.0 / resolution))
    for index in range(steps + 1):
        r = -1.5 + index * resolution
        powers = [r ** n for n in range(count)]
        mean_p = sum(powers) / count
        mean_v = sum(values) / count
        spp = sum((p - mean_p) ** 2 for p in powers)
        if spp < 1e-18:
            continue
        a = sum((p - mean_p) * (v - mean_v) for p, v in zip(powers, values)) / spp
        c = mean_v - a * mean_p
        residual = sum((v - c - a * p) ** 2 for p, v in zip(powers, values))
        if best is None or residual < best[0]:
            best = (residual, r, a, c)
    residual, r, a, c = best
    return r, a, c, math.sqrt(residual / count)


def restore_ratio(values, floor=1e-4):
    """Error ratio from one cycle to the next after a step, from samples that start at the step."""
    r, a, c, rms = geometric_fit(values)
    if abs(a) < floor:
        raise MeasureError(f"no step response: the fitted amplitude is {a:.2e}")
    if rms > 0.05 * abs(a):
        raise MeasureError(f"the response is not one decaying step: fit error {rms:.2e} against {abs(a):.2e}")
    return r, a


def slope(xs, ys):
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    sxx = sum((x - mean_x) ** 2 for x in xs)
    if sxx <= 0:
        raise MeasureError("no spread to take a slope over")
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sxx


def run_cmstep(folder, sections=(0, 1)):
    """Ratio of the restore's sink-bias error from one transfer to the next after a charge step, at a short
    (section 0) and a long (section 1) coarse ramp. The output common mode at the end of each transfer
    follows the sink bias, and its slope against it is the plant gain that sets the ratio."""
    samples = read_table(os.path.join(folder, "samples.csv"), ["cycle", "section", "after", "cm", "vcmfb", "y1", "e1"])
    figures = {}
    ratios = []
    names = {0: "short", 1: "long"}
    for section in sections:
        rows = sorted((after, cm, bias, e1) for sec, after, cm, bias, e1
                      in zip(samples["section"], samples["after"], samples["cm"], samples["vcmfb"], samples["e1"])
                      if sec == section and after >= 0)
        if [row[0] for row in rows] != list(range(len(rows))):
            raise MeasureError(f"section {section}: the transfers after the step are not 0, 1, 2, ...")
        bias = [row[2] for row in rows]
        r, a = restore_ratio(bias)
        name = names[section]
        figures[f"ratio_{name}"] = r
        figures[f"step_{name}_mv"] = a * 1e3
        figures[f"cm_per_v_{name}"] = -slope(bias, [row[1] for row in rows])
        figures[f"e1_{name}_ns"] = sum(row[3] for row in rows) / len(rows) * 1e9
        ratios.append(r)
    figures["ratio_min"] = min(ratios)
    figures["ratio_max"] = max(ratios)
    return figures


# first-stage capacitors, clock and oversampling ratio
CS1 = 1.0e-12
CF1 = 4.0e-12
CLOCK = 5.12e6
OSR = 64

# the noise deck writes the detector's input-referred density at these odd multiples of fs/2
FOLD_ORDERS = range(1, 40, 2)


def run_noise(folder):
    names = ["ktc_v2", "gain1", "det_white_density", "det_decision_v2", "cin_det", "kt",
             "det_density_count"]
    names += [f"det_density_{k}" for k in FOLD_ORDERS]
    values = read_values(os.path.join(folder, "values.txt"), names)
    if int(values["det_density_count"]) != len(FOLD_ORDERS):
        raise MeasureError(f"{values['det_density_count']:g} densities, expected {len(FOLD_ORDERS)}")
    densities = [values[f"det_density_{k}"] for k in FOLD_ORDERS]
    total, parts = inband_noise(values["ktc_v2"], values["det_decision_v2"], OSR, CS1, cg=values["cin_det"],
                                chopped=True, det_white_density=values["det_white_density"],
                                fold_densities=densities, kt=values["kt"])
    shares = noise_shares(read_raw_point(os.path.join(folder, "detector_noise.raw")))
    with open(os.path.join(folder, "shares.csv"), "w") as handle:
        handle.write("instance,share\n")
        for instance, share in sorted(shares.items(), key=lambda item: -item[1]):
            handle.write(f"{instance},{share:.4f}\n")
    return {
        "vn_inband_uv": total * 1e6,
        "ktc_inband_uv": math.sqrt(parts["sampled"]) * 1e6,
        "det_white_inband_uv": math.sqrt(parts["white"]) * 1e6,
        "chop_residue_uv": math.sqrt(parts["flicker"]) * 1e6,
        "gate_reset_uv": math.sqrt(parts["gate"]) * 1e6,
        "det_decision_uv": math.sqrt(values["det_decision_v2"]) * 1e6,
        "gain1": values["gain1"],
        "cg_ff": values["cin_det"] * 1e15,
        "chop_referral": chopped_referral(CS1, values["cin_det"]),
        "pair_share_pct": (shares.get("xdet.xm1", 0.0) + shares.get("xdet.xm2", 0.0)) * 100,
    }


def phase_steps(rows):
    """y1 steps between consecutive transfers of one phase, the first transfer dropped; each step carries the
    chop state of its later transfer. rows are (cycle, chop, y1)."""
    rows = sorted(rows)[1:]
    cycles = [c for c, _, _ in rows]
    if len(rows) < 2 or cycles != list(range(cycles[0], cycles[0] + len(cycles))):
        raise MeasureError(f"transfers {cycles} are not two or more consecutive cycles")
    return [(chop, y1 - y0) for (_, _, y0), (_, chop, y1) in zip(rows, rows[1:])]


def run_offset(folder):
    """The deck runs with +source (run 0) and -source (run 1) in series with the detector's first gate."""
    samples = read_table(os.path.join(folder, "samples.csv"), ["run", "cycle", "phase", "chop", "y1"])
    source = read_values(os.path.join(folder, "values.txt"), ["source"])["source"]
    groups = {}
    for run, cycle, phase, chop, y1 in zip(samples["run"], samples["cycle"], samples["phase"], samples["chop"],
                                          samples["y1"]):
        groups.setdefault((int(run), int(phase)), []).append((int(cycle), chop > 0.5, y1))
    if sorted(groups) != [(0, 0), (0, 1), (1, 0), (1, 1)]:
        raise MeasureError(f"runs and phases {sorted(groups)}, expected runs 0 and 1, each held (0) and chopped (1)")
    effect = {}
    for phase in (0, 1):
        plus, minus = phase_steps(groups[(0, phase)]), phase_steps(groups[(1, phase)])
        if [c for c, _ in plus] != [c for c, _ in minus]:
            raise MeasureError(f"phase {phase}: the two runs differ in their chop states")
        # half the difference between the runs removes the detector's own offset and undershoot
        effect[phase] = [(c, (a - b) / 2) for (c, a), (_, b) in zip(plus, minus)]
    if any(c for c, _ in effect[0]):
        raise MeasureError("the chop state moved while it was held")
    held = [e for _, e in effect[0]]
    chopped = offset_steps([e for _, e in effect[1]], [c for c, _ in effect[1]], source, CS1 / CF1)
    return {
        "residue_ratio": abs(chopped["mean_ratio"]),
        "mean_ratio": chopped["mean_ratio"],
        "half_diff_ratio": chopped["half_diff_ratio"],
        "held_ratio": sum(held) / len(held) / (CS1 / CF1 * source),
    }


# overload and recovery of the whole modulator

def stage_faults(widths, coarse_at_end, fine_at_end, vdd):
    """Per phase: (held, at_edge). A phase is held at the preset when its coarse ramp was high for less
    than E1_MIN_WIDTH, and its ramps reached the phase edge when either was still high at its end or the
    coarse ramp lasted longer than E1_MAX_WIDTH."""
    if not len(widths) == len(coarse_at_end) == len(fine_at_end):
        raise MeasureError("ramp columns of unequal length")
    faults = []
    for width, coarse, fine in zip(widths, coarse_at_end, fine_at_end):
        # an integral of a ramp that stayed low can come out a few fs below zero
        if width < -E1_MIN_WIDTH:
            raise MeasureError(f"negative coarse-ramp width {width}")
        held = width < E1_MIN_WIDTH
        at_edge = coarse > vdd / 2 or fine > vdd / 2 or width > E1_MAX_WIDTH
        faults.append((held, at_edge))
    return faults


def recovery_cycles(normal, step):
    """Cycles from step until the first cycle from which every later cycle is normal; the run's remaining
    length where the last cycle is not."""
    if not 0 <= step < len(normal):
        raise MeasureError(f"step at cycle {step} lies outside {len(normal)} cycles")
    if not normal[-1]:
        return len(normal) - step
    first = len(normal)
    while first > step and normal[first - 1]:
        first -= 1
    return first - step


OVERLOAD_SWING = 0.6
RECOVERY_ALLOWANCE = 32
ERROR_WINDOW = 128


def run_overload(folder):
    samples = read_table(os.path.join(folder, "samples.csv"),
                         ["cycle", "bs", "y1", "y2", "e1a", "e1a_end", "e2a_end", "e1b", "e1b_end", "e2b_end"])
    values = read_values(os.path.join(folder, "values.txt"), ["vdd", "overload", "after", "level"])
    vdd = values["vdd"]
    step, after = int(values["overload"]), int(values["after"])
    if len(samples["bs"]) != step + after:
        raise MeasureError(f"{len(samples['bs'])} cycles, need {step + after}")
    if after < RECOVERY_ALLOWANCE + ERROR_WINDOW:
        raise MeasureError(f"{after} cycles after the step, need {RECOVERY_ALLOWANCE + ERROR_WINDOW}")
    bits = bits_from_levels(samples["bs"], vdd)
    first = stage_faults(samples["e1a"], samples["e1a_end"], samples["e2a_end"], vdd)
    second = stage_faults(samples["e1b"], samples["e1b_end"], samples["e2b_end"], vdd)
    normal = [not (held_a or edge_a or held_b or edge_b) and abs(y1) <= OVERLOAD_SWING and abs(y2) <= OVERLOAD_SWING
              for (held_a, edge_a), (held_b, edge_b), y1, y2
              in zip(first, second, samples["y1"], samples["y2"])]
    window = bits[step + RECOVERY_ALLOWANCE:step + RECOVERY_ALLOWANCE + ERROR_WINDOW]
    return {
        "recovery_cycles": recovery_cycles(normal, step),
        "err_fs": abs(sum(window) / len(window) - values["level"]),
        "held_transfers": sum(held for held, _ in first + second),
        "held_in_overload": sum(held for held, _ in first[:step] + second[:step]),
        "ramps_at_edge": sum(edge for _, edge in first + second),
        "y1_min_v": min(samples["y1"]),
        "y2_min_v": min(samples["y2"]),
    }


# dc accuracy after power-up with no reset

POWERUP_START_LIMIT = 0.05


def run_powerup(folder):
    samples = read_table(os.path.join(folder, "samples.csv"), ["cycle", "bs", "e1a"])
    values = read_values(os.path.join(folder, "values.txt"),
                         ["vdd", "settle", "count", "target", "vcmfb_start", "vcmfb2_start"])
    # the run must start from a common-mode restore output at 0 V, or it tests nothing of the power-up
    for name in ("vcmfb_start", "vcmfb2_start"):
        if abs(values[name]) > POWERUP_START_LIMIT:
            raise MeasureError(f"{name} = {values[name]:.3f} V, the run did not start from 0 V")
    bits = bits_from_levels(samples["bs"], values["vdd"])
    settle, count = int(values["settle"]), int(values["count"])
    measured = samples["e1a"][settle:settle + count]
    if len(measured) < count:
        raise MeasureError(f"{len(samples['e1a'])} cycles, need {settle + count}")
    return {
        "err_fs": dc_error(bits, values["target"], settle, count),
        "mean_fs": bitstream_mean(bits, settle, count),
        "e1_missed": sum(1 for width in measured if not E1_MIN_WIDTH <= width <= E1_MAX_WIDTH),
    }


BENCHES = {"dc": run_dc, "agree": run_agree, "startup": run_startup, "transfer": run_transfer,
           "undershoot": run_undershoot, "noise": run_noise,
           "offset": run_offset, "overload": run_overload, "powerup": run_powerup,
           "cmstep": run_cmstep}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m tools.measure {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
