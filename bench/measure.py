import math
import re
from pathlib import Path

import numpy as np

DIRECTIONS = ("rise", "fall")

# settling tails
POLE_LOW = 0.05
POLE_HIGH = 0.995
POLE_STEP = 0.0005
POLE_EXPLAINED = 0.9


def _vector_key(name):
    key = name.strip().lower()
    match = re.fullmatch(r"v\((.+)\)", key)
    if match:
        return match.group(1)
    match = re.fullmatch(r"i\((.+)\)", key)
    if match:
        return match.group(1) + "#branch"
    return key


def _edges(values, what, minimum=0):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{what} must be a one-dimensional array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what} contains a non-finite value")
    if array.size > 1 and np.any(np.diff(array) <= 0):
        raise ValueError(f"{what} are not strictly increasing")
    if array.size < minimum:
        raise ValueError(f"{what}: {array.size} found, at least {minimum} needed")
    return array


def read_table(path, names, scale="time"):
    """Columns of an ngspice wrdata table (wr_singlescale, wr_vecnames, numdgt=15) by vector name, plus its scale."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = lines[0].split()
    if not header or _vector_key(header[0]) != scale:
        raise ValueError(f"{path}: first column is not {scale} (header {lines[0].strip()!r})")
    keys = [_vector_key(name) for name in header]
    columns = {}
    for name in names:
        key = _vector_key(name)
        if key not in keys:
            raise ValueError(f"{path}: vector {name!r} not in header {header}")
        columns[name] = keys.index(key)
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two data rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split()
        if len(cells) != len(header):
            raise ValueError(f"{path}:{number}: {len(cells)} columns, header has {len(header)}")
        try:
            rows.append([float(cell) for cell in cells])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric cell in {line.strip()!r}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        row = int(np.argwhere(~np.isfinite(table))[0][0]) + 2
        raise ValueError(f"{path}:{row}: NaN or infinite value")
    first = table[:, 0]
    if np.any(np.diff(first) <= 0):
        row = int(np.argmax(np.diff(first) <= 0)) + 3
        raise ValueError(f"{path}:{row}: {scale} does not increase (set numdgt=15 before wrdata)")

    result = {scale: first}
    for name, column in columns.items():
        result[name] = table[:, column]
    return result


def crossings(time, values, level, direction):
    """Linearly interpolated times where values cross level, direction 'rise' or 'fall'."""
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    time = _edges(time, "time", minimum=2)
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape:
        raise ValueError(f"{values.shape[0] if values.ndim else 0} values for {time.size} time points")
    if not np.all(np.isfinite(values)):
        raise ValueError("values contain a non-finite sample")

    above = values >= level
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(reference_edges, feedback_edges):
    """e_k = t_feedback - t_reference for the feedback edge nearest each reference edge (positive: ring late)."""
    reference = _edges(reference_edges, "reference edges", minimum=2)
    feedback = _edges(feedback_edges, "feedback edges", minimum=1)

    intervals = np.diff(reference)
    half_period = 0.5 * np.append(intervals, intervals[-1])
    errors = np.empty(reference.size)
    for k, t_reference in enumerate(reference):
        nearest = feedback[np.argmin(np.abs(feedback - t_reference))]
        if abs(nearest - t_reference) >= half_period[k]:
            raise ValueError(
                f"no feedback edge within half a period of the reference edge at {t_reference:.6e} s")
        errors[k] = nearest - t_reference
    return errors


def edges_per_period(reference_edges, ring_edges, shift=0.0):
    """Ring edges in each interval [t_ref(k) + shift, t_ref(k+1) + shift)."""
    if not math.isfinite(shift):
        raise ValueError(f"shift must be finite, not {shift}")
    reference = _edges(reference_edges, "reference edges", minimum=2) + shift
    ring = _edges(ring_edges, "ring edges")
    positions = np.searchsorted(ring, reference, side="left")
    return np.diff(positions)


def lock_judgement(errors, counts, expected_count, limit, last):
    """1 when the last periods all hold expected_count cycles and |e_k| < limit, else 0."""
    errors = np.asarray(errors, dtype=float)
    counts = np.asarray(counts)
    if last < 1:
        raise ValueError(f"last must be at least 1, not {last}")
    if limit <= 0:
        raise ValueError(f"limit must be positive, not {limit}")
    if errors.size < last or counts.size < last:
        raise ValueError(
            f"{min(errors.size, counts.size)} periods available, {last} needed for the judgement")
    if not np.all(np.isfinite(errors[-last:])):
        raise ValueError("phase errors contain a non-finite value")
    held = np.all(counts[-last:] == expected_count) and np.all(np.abs(errors[-last:]) < limit)
    return 1 if held else 0


def _replaced_indices(out_edges, reference):
    indices = np.searchsorted(out_edges, reference, side="left")
    if np.any(indices >= out_edges.size):
        raise ValueError("no output edge after the last reference edge")
    following = np.append(reference[1:], np.inf)
    if np.any(out_edges[indices] >= following):
        k = int(np.argmax(out_edges[indices] >= following))
        raise ValueError(f"no output edge between reference edges {k} and {k + 1}")
    return indices


def _check_cycles(indices, cycles):
    counts = np.diff(indices)
    if cycles is not None and np.any(counts != cycles):
        k = int(np.argmax(counts != cycles))
        raise ValueError(f"{counts[k]} output cycles in reference period {k}, expected {cycles}")
    if np.any(counts < 2):
        raise ValueError("a reference period holds fewer than two output cycles")
    return counts


def replaced_period_offset(out_edges, reference_edges, cycles):
    """Per reference edge after the first, the replaced cycle's period less the mean of the other cycles (positive: replaced cycle long)."""
    out = _edges(out_edges, "output edges", minimum=2)
    reference = _edges(reference_edges, "reference edges", minimum=2)
    indices = _replaced_indices(out, reference)
    _check_cycles(indices, cycles)

    offsets = np.empty(reference.size - 1)
    for k in range(1, reference.size):
        replaced = indices[k]
        periods = np.diff(out[indices[k - 1]:replaced + 1])
        offsets[k - 1] = periods[-1] - periods[:-1].mean()
    return offsets


def direct_offset(out_edges, a_edges, reference_edges, cycles=None):
    """Per reference edge after the first, the replaced OUT edge less the natural edge predicted from A (positive: replaced edge late)."""
    out = _edges(out_edges, "output edges", minimum=2)
    natural = _edges(a_edges, "A edges", minimum=2)
    reference = _edges(reference_edges, "reference edges", minimum=2)
    indices = _replaced_indices(out, reference)
    _check_cycles(indices, cycles)

    def nearest_a(t_out):
        position = np.argmin(np.abs(natural - t_out))
        return natural[position]

    offsets = np.empty(reference.size - 1)
    for k in range(1, reference.size):
        others = out[indices[k - 1] + 1:indices[k]]
        delays = np.array([t - nearest_a(t) for t in others])
        replaced = out[indices[k]]
        offsets[k - 1] = replaced - (nearest_a(replaced) + delays.mean())
    return offsets


def spur_dbc(edges, reference_edges, cycles, fout):
    """Reference spur in dBc from the time-interval error of the output edges against the reference grid."""
    out = _edges(edges, "output edges", minimum=2)
    reference = _edges(reference_edges, "reference edges", minimum=2)
    if fout <= 0:
        raise ValueError(f"fout must be positive, not {fout}")
    indices = _replaced_indices(out, reference)
    _check_cycles(indices, cycles)

    # only the grid's offset is fitted, because a fitted slope would absorb the sawtooth itself
    n = np.arange(cycles)
    phases = []
    for k in range(reference.size - 1):
        spacing = (reference[k + 1] - reference[k]) / cycles
        times = out[indices[k]:indices[k + 1]]
        residual = times - n * spacing
        phases.append(2 * math.pi * fout * (residual - residual.mean()))
    phi = np.concatenate(phases)
    index = np.arange(phi.size)
    c1 = np.mean(phi * np.exp(-2j * math.pi * index / cycles))
    if abs(c1) == 0:
        raise ValueError("no phase modulation at the reference frequency")
    return 20 * math.log10(abs(c1))


def step_error_pct(schematic, predicted, step):
    """Largest |schematic - predicted| over a step response, as a share of the step's magnitude, in percent."""
    schematic = _sequence(schematic, "schematic errors", 1)
    predicted = _sequence(predicted, "predicted errors", 1)
    if schematic.size != predicted.size:
        raise ValueError(f"{schematic.size} schematic and {predicted.size} predicted errors do not pair up")
    if not (math.isfinite(step) and step != 0):
        raise ValueError(f"a step of {step} is no step")
    return float(np.max(np.abs(schematic - predicted)) / abs(step) * 100)


def half_cycle_error(replaced_edges, other_edges, reference_edges, period):
    """Worst |half-cycle - period/2| outside the two half-cycles that share each replaced edge.

    replaced_edges are the node's edges of the kind that the reference replaces, other_edges the other kind.
    """
    replaced_kind = _edges(replaced_edges, "replaced-kind edges", minimum=2)
    other_kind = _edges(other_edges, "other-kind edges", minimum=2)
    reference = _edges(reference_edges, "reference edges", minimum=2)
    if period <= 0:
        raise ValueError(f"period must be positive, not {period}")

    times = np.concatenate([replaced_kind, other_kind])
    kind = np.concatenate([np.ones(replaced_kind.size, bool), np.zeros(other_kind.size, bool)])
    order = np.argsort(times, kind="stable")
    times, kind = times[order], kind[order]
    if np.any(kind[1:] == kind[:-1]):
        k = int(np.argmax(kind[1:] == kind[:-1]))
        raise ValueError(f"the two kinds of edge do not alternate near {times[k]:.6e} s")

    replaced = replaced_kind[_replaced_indices(replaced_kind, reference)]
    first = np.searchsorted(times, replaced[0])
    last = np.searchsorted(times, replaced[-1])
    halves = np.diff(times[first:last + 1])
    starts = times[first:last]
    ends = times[first + 1:last + 1]
    keep = ~(np.isin(starts, replaced) | np.isin(ends, replaced))
    if not np.any(keep):
        raise ValueError("no half-cycle outside the replaced cycles")
    return float(np.max(np.abs(halves[keep] - period / 2)))


def settling_time(times, errors, tolerance):
    """Time of the first sample after which every error stays within tolerance of the final value."""
    times = _edges(times, "times", minimum=4)
    errors = np.asarray(errors, dtype=float)
    if errors.shape != times.shape:
        raise ValueError(f"{errors.size} errors for {times.size} times")
    if not np.all(np.isfinite(errors)):
        raise ValueError("errors contain a non-finite value")
    if tolerance <= 0:
        raise ValueError(f"tolerance must be positive, not {tolerance}")

    quarter = errors.size // 4
    final = errors[-quarter:].mean()
    outside = np.flatnonzero(np.abs(errors - final) > tolerance)
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first > errors.size - quarter:
        raise ValueError(
            f"not settled within {tolerance:.3e} of {final:.3e} before the last quarter of the run")
    return float(times[first])


def average_power(time, current, vdd, start, stop):
    """Time average of |current| * vdd over [start, stop]."""
    time = _edges(time, "time", minimum=2)
    current = np.asarray(current, dtype=float)
    if current.shape != time.shape:
        raise ValueError(f"{current.size} current samples for {time.size} time points")
    if not np.all(np.isfinite(current)):
        raise ValueError("current contains a non-finite sample")
    if not start < stop:
        raise ValueError(f"window start {start} is not before stop {stop}")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start}..{stop} s lies outside the data {time[0]}..{time[-1]} s")

    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    magnitude = np.interp(grid, time, np.abs(current))
    charge = np.sum(0.5 * (magnitude[1:] + magnitude[:-1]) * np.diff(grid))
    return float(vdd * charge / (stop - start))


def _netlist_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[$;]|^[$;]", line)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        elif line:
            lines.append(line)
    return lines


def _tokens(line):
    line = re.sub(r"\{[^}]*\}", lambda match: re.sub(r"\s+", "", match.group(0)), line)
    line = re.sub(r"\s*=\s*", "=", line)
    return line.split()


def _parse_subcircuits(text):
    subcircuits = {}
    stack = []
    repeated = []
    in_control = False
    for line in _netlist_lines(text):
        word = line.split()[0].lower()
        if in_control:
            in_control = word != ".endc"
            continue
        if word == ".control":
            in_control = True
        elif word == ".subckt":
            tokens = line.split()
            if len(tokens) < 2:
                raise ValueError(f"subcircuit without a name: {line!r}")
            name = tokens[1].lower()

            # a hierarchical netlist repeats its children, which is harmless only when the copies agree
            if name in subcircuits:
                repeated.append((name, subcircuits[name]))
            subcircuits[name] = []
            stack.append(name)
        elif word == ".ends":
            if not stack:
                raise ValueError(f".ends without .subckt: {line!r}")
            closed = stack.pop()
            for name, first in repeated:
                if name == closed and first != subcircuits[name]:
                    raise ValueError(f"subcircuit {name} is defined twice, in different ways")
            repeated = [(name, first) for name, first in repeated if name != closed]
        elif stack and word[0] in "nmx":
            subcircuits[stack[-1]].append(line)
    if stack:
        raise ValueError(f"subcircuit {stack[-1]} has no .ends")
    return subcircuits


def count_devices(netlist_text, top):
    """N (BSIM-CMG) and M device instances in the flattened hierarchy under subcircuit top."""
    subcircuits = _parse_subcircuits(netlist_text)
    totals = {}

    def expand(name, path):
        if name not in subcircuits:
            raise ValueError(f"subcircuit {name} is instanced under {'/'.join(path)} but not defined")
        if name in path:
            raise ValueError(f"subcircuit {name} instances itself through {'/'.join(path)}")
        for line in subcircuits[name]:
            tokens = _tokens(line)
            kind = tokens[0][0].lower()
            if kind in "nm":
                copies = 1
                for token in tokens[1:]:
                    if token.lower().startswith("m="):
                        value = token[2:]
                        if not value.isdigit() or int(value) < 1:
                            raise ValueError(
                                f"device {tokens[0]} in {name} has a multiplier {value!r}, not a whole number")
                        copies = int(value)
                totals[kind.upper()] = totals.get(kind.upper(), 0) + copies
                continue
            if any(token.lower().startswith("m=") for token in tokens[1:]):
                raise ValueError(f"m= on subcircuit instance {tokens[0]} in {name}")
            positional = [token for token in tokens[1:]
                          if "=" not in token and token.lower() != "params:"]
            if not positional:
                raise ValueError(f"instance {tokens[0]} in {name} names no subcircuit")
            expand(positional[-1].lower(), path + [name])

    if top.lower() not in subcircuits:
        raise ValueError(f"subcircuit {top} is not defined")
    expand(top.lower(), [])
    return {"N": totals.get("N", 0), "M": totals.get("M", 0)}


def count_finfets(netlist_text, top):
    """N and M device instances together under subcircuit top."""
    devices = count_devices(netlist_text, top)
    return devices["N"] + devices["M"]


def frequency(edges, start, cycles):
    """Frequency over exactly `cycles` cycles from the first edge at or after start."""
    edges = _edges(edges, "edges", minimum=2)
    if cycles < 1:
        raise ValueError(f"cycles must be at least 1, not {cycles}")
    first = int(np.searchsorted(edges, start, side="left"))
    if first + cycles >= edges.size:
        raise ValueError(f"{edges.size - first} edges after {start:.6e} s, {cycles + 1} needed")
    return cycles / (edges[first + cycles] - edges[first])


def frequency_before(edges, end, cycles):
    """Frequency over the last `cycles` cycles before end, and the move of the mean period from their first half to their second."""
    edges = _edges(edges, "edges", minimum=2)
    if cycles < 2 or cycles % 2:
        raise ValueError(f"cycles must be even and at least 2, not {cycles}")
    before = edges[edges <= end]
    if before.size < cycles + 1:
        raise ValueError(f"{before.size} edges before {end:.6e} s, {cycles + 1} needed")
    periods = np.diff(before[-cycles - 1:])
    half = cycles // 2
    move = float(np.mean(periods[half:]) / np.mean(periods[:half]) - 1)
    return cycles / float(before[-1] - before[-cycles - 1]), move


def settled_frequency(edges, cycles, limit):
    """Frequency over the last `cycles` cycles, and the move of their mean period from the equal span before them.

    A ring whose mean period moved by more than limit (a share of the earlier mean) is refused.
    """
    edges = _edges(edges, "edges", minimum=2)
    if cycles < 1:
        raise ValueError(f"cycles must be at least 1, not {cycles}")
    _, move = frequency_before(edges, edges[-1], 2 * cycles)
    if not abs(move) <= limit:
        raise ValueError(f"the mean period moved {move * 100:+.3f} % from the {cycles} cycles before the last {cycles}, "
                         f"more than {limit * 100:g} %")
    return float(frequency(edges, edges[-cycles - 1], cycles)), move


def cycle_stretch(edges):
    """The longest cycle less the mean cycle."""
    periods = np.diff(_edges(edges, "edges", minimum=3))
    return float(periods.max() - periods.mean())


def edge_wander(edges):
    """Largest distance of an edge from the least-squares uniform grid through all of them."""
    edges = _edges(edges, "edges", minimum=3)
    index = np.arange(edges.size)
    slope, offset = np.polyfit(index, edges, 1)
    return float(np.max(np.abs(edges - (offset + slope * index))))


def path_delay(inputs, outputs):
    """Mean time from the latest input edge to each output edge that follows an input edge."""
    inputs = _edges(inputs, "input edges", minimum=1)
    outputs = _edges(outputs, "output edges", minimum=1)
    outputs = outputs[outputs > inputs[0]]
    if outputs.size == 0:
        raise ValueError("no output edge follows an input edge")
    latest = inputs[np.searchsorted(inputs, outputs, side="left") - 1]
    return float(np.mean(outputs - latest))


def phase_spacing(edge_lists, start):
    """Worst |gap - T/n| between the n phases' sorted edges in the cycle from start, and the period T.

    Each list holds one phase's edges of one kind. A phase takes part with its first edge at or after
    start, and T is the mean over the phases of the time from that edge to the phase's next one.
    """
    count = len(edge_lists)
    if count < 2:
        raise ValueError(f"{count} phases given, at least 2 needed")
    firsts, periods = [], []
    for k, edges in enumerate(edge_lists):
        edges = _edges(edges, f"phase {k} edges", minimum=2)
        index = int(np.searchsorted(edges, start, side="left"))
        if index + 1 >= edges.size:
            raise ValueError(f"phase {k} has no whole cycle after {start:.6e} s")
        firsts.append(edges[index])
        periods.append(edges[index + 1] - edges[index])
    period = float(np.mean(periods))
    firsts = np.sort(firsts)
    if firsts[-1] - firsts[0] >= period:
        raise ValueError("the phases' edges span more than one period")
    gaps = np.diff(np.append(firsts, firsts[0] + period))
    return float(np.max(np.abs(gaps - period / count))), period

def window_margins(opened, closed, natural):
    """Lead and lag of the natural edge inside each complete select window, as two arrays.

    A window runs from an opening edge to the next closing edge, and must hold exactly one natural edge.
    """
    opened = _edges(opened, "opening edges", minimum=1)
    closed = _edges(closed, "closing edges", minimum=1)
    natural = _edges(natural, "natural edges", minimum=1)
    leads, lags = [], []
    for start in opened:
        later = closed[closed > start]
        if later.size == 0:
            break
        stop = later[0]
        following = opened[opened > start]
        if following.size and following[0] < stop:
            raise ValueError(f"window opened at {start:.6e} s opens again before it closes")
        inside = natural[(natural > start) & (natural < stop)]
        if inside.size != 1:
            raise ValueError(f"window from {start:.6e} to {stop:.6e} s holds {inside.size} natural edges")
        leads.append(inside[0] - start)
        lags.append(stop - inside[0])
    if not leads:
        raise ValueError("no complete window")
    return np.array(leads), np.array(lags)

def opening_margins(openings, falls):
    """Time from the latest falling edge before each opening edge to that opening, as an array."""
    openings = _edges(openings, "opening edges", minimum=1)
    falls = _edges(falls, "falling edges", minimum=1)
    before = np.searchsorted(falls, openings, side="left") - 1
    if np.any(before < 0):
        raise ValueError(f"no falling edge before the opening at {openings[before < 0][0]:.6e} s")
    return openings - falls[before]

def band_overlap(lows, highs, range_low, range_high):
    """Worst overlap of adjacent bands, as a share of the lower band's span, over the pairs that touch the range.

    lows and highs are each band's frequency at the bottom and top of the control window, bands in code order.
    Returns (share, index of the lower band of the worst pair).
    """
    lows, highs = np.asarray(lows, dtype=float), np.asarray(highs, dtype=float)
    if lows.shape != highs.shape or lows.ndim != 1 or lows.size < 2:
        raise ValueError("band edges must be two one-dimensional arrays of equal length, two bands at least")
    if not (np.all(np.isfinite(lows)) and np.all(np.isfinite(highs))):
        raise ValueError("band edges contain a non-finite value")
    if np.any(highs <= lows):
        raise ValueError(f"band {int(np.argmax(highs <= lows))} does not rise across the control window")
    if not range_low < range_high:
        raise ValueError(f"range {range_low}..{range_high} is empty")
    if np.any(np.diff(lows) <= 0):
        raise ValueError(f"band {int(np.argmax(np.diff(lows) <= 0)) + 1} starts at or below the band before it")

    shares = (highs[:-1] - lows[1:]) / (highs[:-1] - lows[:-1])
    touching = (highs[1:] >= range_low) & (lows[:-1] <= range_high)
    if not np.any(touching):
        raise ValueError("no pair of adjacent bands reaches into the range")
    candidates = np.flatnonzero(touching)
    worst = candidates[np.argmin(shares[candidates])]
    return float(shares[worst]), int(worst)


def pair_overlap(lows, highs, lower):
    """Overlap of bands lower and lower + 1 as a share of the lower band's span."""
    lows, highs = np.asarray(lows, dtype=float), np.asarray(highs, dtype=float)
    if not 0 <= lower < lows.size - 1:
        raise ValueError(f"band {lower} has no band above it")
    span = highs[lower] - lows[lower]
    if span <= 0:
        raise ValueError(f"band {lower} does not rise across the control window")
    return float((highs[lower] - lows[lower + 1]) / span)


def rail_move(time, rail, opened, period, until):
    """The largest move of a rail from its level before a window opens, signed, through until.

    Both levels are means over one ring period, the level before over the period that ends at opened and
    each later one over the period that ends at a sample up to until, because the ring's own switching
    ripples the rail at its frequency whether or not a window is open.
    """
    time = _edges(time, "time", minimum=2)
    rail = np.asarray(rail, dtype=float)
    if rail.shape != time.shape:
        raise ValueError(f"{rail.shape[0] if rail.ndim else 0} rail samples for {time.size} time points")
    if not np.all(np.isfinite(rail)):
        raise ValueError("the rail contains a non-finite sample")
    if not period > 0:
        raise ValueError(f"a ring period of {period} s is not positive")
    if opened - period < time[0]:
        raise ValueError("the run holds no whole ring period before the window opens")
    if until > time[-1] or until < opened + period:
        raise ValueError("the run must hold a whole ring period after the window opens, up to its end")

    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (rail[1:] + rail[:-1]) / 2)])
    ends = np.concatenate([[opened], time[(time > opened) & (time < until)], [until]])
    levels = (np.interp(ends, time, integral) - np.interp(ends - period, time, integral)) / period
    moves = levels[1:] - levels[0]
    return float(moves[np.argmax(np.abs(moves))])


def injection_fit(errors, shifts):
    """beta and the offset o from the ring's phase shift after single replacements at detector errors e.

    The shift follows -beta * (e - o), positive when the ring's edges come later.
    """
    errors, shifts = np.asarray(errors, dtype=float), np.asarray(shifts, dtype=float)
    if errors.shape != shifts.shape or errors.size < 2:
        raise ValueError("at least two replacements, each with an error and a shift, are needed")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(shifts))):
        raise ValueError("errors or shifts contain a non-finite value")
    if np.ptp(errors) < 1e-12:
        raise ValueError("the replacements' errors are less than 1 ps apart")
    slope, intercept = np.polyfit(errors, shifts, 1)
    if slope >= 0:
        raise ValueError(f"the ring moves the wrong way after a replacement (slope {slope:.3f})")
    return float(-slope), float(-intercept / slope)


def common_shift(reference_edges, shifted_edges, after):
    """Mean and spread of the shift of each node's first edge after `after`, from the reference run to the other.

    Both are lists with one array of edge times per node.
    """
    if len(reference_edges) != len(shifted_edges) or not reference_edges:
        raise ValueError("both runs must give edges for the same nodes")
    shifts = []
    for node, (reference, shifted) in enumerate(zip(reference_edges, shifted_edges)):
        reference = _edges(reference, f"reference edges of node {node}")
        shifted = _edges(shifted, f"shifted edges of node {node}", minimum=1)
        later = reference[reference > after]
        if later.size < 2:
            raise ValueError(f"node {node} has no full cycle after {after:.6e} s in the reference run")
        nearest = shifted[np.argmin(np.abs(shifted - later[0]))]
        if abs(nearest - later[0]) >= (later[1] - later[0]) / 2:
            raise ValueError(f"node {node} has no edge within half a cycle of the reference run's")
        shifts.append(nearest - later[0])
    shifts = np.array(shifts)
    return float(shifts.mean()), float(np.ptp(shifts))


def trip_level(levels, decisions):
    """Input level at which a clocked comparator's decision first changes, midway between the two samples.

    levels are the sampled inputs in time order, decisions the comparator's output after each sample.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if levels.shape != decisions.shape or levels.size < 2:
        raise ValueError("levels and decisions must be equal arrays of two samples at least")
    if not np.all(np.isfinite(levels)):
        raise ValueError("levels contain a non-finite value")
    changes = np.flatnonzero(decisions[1:] != decisions[:-1])
    if changes.size == 0:
        raise ValueError("the decision never changes")
    if changes.size > 1:
        raise ValueError(f"the decision changes {changes.size} times")
    k = changes[0]
    return float((levels[k] + levels[k + 1]) / 2)


def pulse_widths(time, values, level):
    """Widths of the complete high pulses of values about level."""
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    return np.array(widths)


def detector_idle(time, up, down, level, start, stop):
    """Fails unless UP and DN both stay below level from start to stop, the detector's state between comparisons in lock."""
    time, up, down = (np.asarray(values, dtype=float) for values in (time, up, down))
    if not time.shape == up.shape == down.shape or time.ndim != 1:
        raise ValueError("time, UP and DN must be arrays of one length")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise ValueError("UP or DN contains a non-finite value")
    if stop <= start:
        raise ValueError(f"no interval to check from {start:.4e} to {stop:.4e} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points from {start:.4e} to {stop:.4e} s")
    for name, values in (("UP", up), ("DN", down)):
        high = inside & (values > level)
        if np.any(high):
            raise ValueError(f"{name} is high at {time[high][0] * 1e9:.3f} ns, where the detector must be idle "
                             f"from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")


def read_sweeps(path, name):
    """The sweeps of an ngspice wrdata table of a DC analysis: a list of (swept values, vector) pairs.

    A nested sweep is written as one column of the inner sweep's values, which start again for every outer value.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    header = lines[0].split()
    if len(header) < 2 or header[0].lower() != "v-sweep":
        raise ValueError(f"{path}: first column is not v-sweep (header {lines[0].strip()!r})")
    keys = [_vector_key(word) for word in header]
    if _vector_key(name) not in keys:
        raise ValueError(f"{path}: vector {name!r} not in header {header}")
    column = keys.index(_vector_key(name))
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split()
        if len(cells) != len(header):
            raise ValueError(f"{path}:{number}: {len(cells)} columns, header has {len(header)}")
        try:
            rows.append([float(cell) for cell in cells])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric cell in {line.strip()!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two data rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinite value")

    swept, values = table[:, 0], table[:, column]
    starts = np.concatenate([[0], np.flatnonzero(np.diff(swept) <= 0) + 1, [swept.size]])
    sweeps = [(swept[a:b], values[a:b]) for a, b in zip(starts[:-1], starts[1:])]
    if any(part[0].size != sweeps[0][0].size or not np.allclose(part[0], sweeps[0][0]) for part in sweeps):
        raise ValueError(f"{path}: the inner sweeps do not share their points")
    return sweeps


def _sequence(values, what, minimum):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{what} must be a one-dimensional array")
    if array.size < minimum:
        raise ValueError(f"{what}: {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what} contains a non-finite value")
    return array


def slow_pole(errors):
    """The pole z of a settling tail e(k) = e_inf + A·z^k, by least squares over z from POLE_LOW to POLE_HIGH.

    The fit is on the errors themselves rather than on their changes, because the changes double the
    errors' noise and bias a ratio of them toward zero. A tail that the fit does not explain to
    POLE_EXPLAINED of its variance, or whose best pole lies at an end of the search, is refused.
    """
    errors = _sequence(errors, "settling errors", 4)
    spread = np.sum((errors - errors.mean()) ** 2)
    if spread == 0:
        raise ValueError("the settling errors do not change, so they hold no pole")
    index = np.arange(errors.size)

    def residual(pole):
        basis = np.column_stack([np.ones(errors.size), pole ** index])
        fit, *_ = np.linalg.lstsq(basis, errors, rcond=None)
        return float(np.sum((errors - basis @ fit) ** 2))

    poles = np.arange(POLE_LOW, POLE_HIGH + POLE_STEP / 2, POLE_STEP)
    residuals = np.array([residual(pole) for pole in poles])
    best = int(np.argmin(residuals))
    if best in (0, poles.size - 1):
        raise ValueError(f"the settling errors fit best at the search's end, z = {poles[best]:.4f}, so they are no decaying tail")
    if 1 - residuals[best] / spread < POLE_EXPLAINED:
        raise ValueError(f"a decaying tail explains only {(1 - residuals[best] / spread) * 100:.0f} % of the settling errors")

    # parabola through the best grid point and its neighbours
    left, middle, right = residuals[best - 1:best + 2]
    curvature = left - 2 * middle + right
    shift = 0.5 * (left - right) / curvature if curvature > 0 else 0.0
    return float(poles[best] + shift * POLE_STEP)


def settled_value(values, pole):
    """The settled value e_n + (e_n − e_(n−1))·z/(1 − z) of a tail with pole z, and that correction."""
    values = _sequence(values, "values", 2)
    if not 0 <= pole < 1:
        raise ValueError(f"a pole of {pole} is not a decaying tail")
    correction = float((values[-1] - values[-2]) * pole / (1 - pole))
    return float(values[-1]) + correction, correction


def filter_charges(time, zero, control, c1, c2, marks):
    """Net charge into the filter between consecutive marks, C1 times the move of its zero node plus C2 times VCTRL's."""
    time = _edges(time, "time", minimum=2)
    zero, control = np.asarray(zero, dtype=float), np.asarray(control, dtype=float)
    if zero.shape != time.shape or control.shape != time.shape:
        raise ValueError("time, the zero node and VCTRL must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(zero)) and np.all(np.isfinite(control))):
        raise ValueError("the filter's nodes contain a non-finite sample")
    if not (c1 > 0 and c2 > 0 and math.isfinite(c1) and math.isfinite(c2)):
        raise ValueError(f"filter capacitors of {c1} and {c2} F are not positive")
    marks = _edges(marks, "marks", minimum=2)
    if marks[0] < time[0] or marks[-1] > time[-1]:
        raise ValueError("a mark lies outside the run")
    stored = c1 * np.interp(marks, time, zero) + c2 * np.interp(marks, time, control)
    return np.diff(stored)


def zero_charge_error(errors, charges):
    """The error at which the net charge of a period crosses zero, interpolated between the periods nearest zero on either side.

    The charge must rise with the error, as it does where a late ring edge gives UP. A run whose periods
    all lie on one side of zero gives no reading.
    """
    errors = _sequence(errors, "errors", 2)
    charges = _sequence(charges, "charges", 2)
    if errors.size != charges.size:
        raise ValueError(f"{errors.size} errors and {charges.size} charges do not pair up")
    above, below = np.flatnonzero(charges > 0), np.flatnonzero(charges < 0)
    if not above.size or not below.size:
        side = "positive" if above.size else "negative" if below.size else "zero"
        raise ValueError(f"every period's net charge is {side}, so no period lies on the other side of zero")
    high = above[np.argmin(charges[above])]
    low = below[np.argmax(charges[below])]
    if errors[high] <= errors[low]:
        raise ValueError(f"the charge falls with the error between periods {low} and {high}, "
                         f"{errors[low] * 1e12:.3f} ps and {errors[high] * 1e12:.3f} ps")
    share = -charges[low] / (charges[high] - charges[low])
    return float(errors[low] + share * (errors[high] - errors[low]))


def pump_match(controls, up, down, low, high):
    """Worst |up - down| over their mean inside [low, high], and the control voltage where it falls."""
    controls, up, down = (np.asarray(values, dtype=float) for values in (controls, up, down))
    if controls.ndim != 1 or up.shape != controls.shape or down.shape != controls.shape:
        raise ValueError("controls, up and down must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(controls)) and np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise ValueError("a pump sweep holds a non-finite value")
    inside = (controls >= low) & (controls <= high)
    if not np.any(inside):
        raise ValueError(f"no sweep point lies in the window {low:.4f} to {high:.4f} V")
    if np.any(up[inside] <= 0) or np.any(down[inside] <= 0):
        raise ValueError("the pump does not source and sink over the window")
    match = np.abs(up - down) / ((up + down) / 2)
    worst = int(np.flatnonzero(inside)[np.argmax(match[inside])])
    return float(match[worst]), float(controls[worst])
