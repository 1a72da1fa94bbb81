import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlists  # noqa: E402
import stimuli  # noqa: E402

FIRST_PEAK_WINDOW = 25e-9
SECOND_LOBE_WINDOW = (25e-9, 50e-9)
NEVER_SET = 9.99
NO_LATCH_NS = 999.0
GUARD = 0.3
OVER = [f"v(over{i})" for i in range(4)]
UNDER = [f"v(under{i})" for i in range(4)]


class MeasureError(Exception):
    pass


def load_wave(path, least_rows=2):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.
    A complex vector has two columns under one name and comes back complex."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < least_rows + 1:
        raise MeasureError(f"{path}: fewer than {least_rows} data rows")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    columns, index = {}, 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    scale = names[0]
    if scale == "time" and np.any(np.diff(columns[scale]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def need(wave, *names):
    missing = [n for n in names if n not in wave]
    if missing:
        raise MeasureError(f"signals missing from the wave file: {', '.join(missing)}")


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the simulated {time[0]:.4g} to {time[-1]:.4g} s")
    return float(np.interp(when, time, values))


def window(time, start, stop):
    if time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the run ends at {time[-1]:.4g} s, before {stop:.4g} s")
    selected = (time >= start) & (time <= stop)
    if np.count_nonzero(selected) < 3:
        raise MeasureError(f"fewer than three points between {start:.4g} and {stop:.4g} s")
    return selected


def first_peak(time, values, start, polarity):
    """Largest departure in the given polarity within the first half period after start,
    from the value at start, returned as a magnitude with its time."""
    baseline = value_at(time, values, start)
    selected = window(time, start, start + FIRST_PEAK_WINDOW)
    departure = polarity * (values[selected] - baseline)
    times = time[selected]
    index = int(np.argmax(departure))
    if 0 < index < len(departure) - 1:
        # a parabola through the three points about the largest sample, since the step can reach 1 ns
        span = times[index - 1:index + 2] - times[index]
        a, b, c = np.polyfit(span, departure[index - 1:index + 2], 2)
        if a < 0:
            vertex = -b / (2 * a)
            return float(c - b * b / (4 * a)), float(times[index] + vertex)
    return float(departure[index]), float(times[index])


def second_lobe(time, values, start, polarity):
    baseline = value_at(time, values, start)
    selected = window(time, start + SECOND_LOBE_WINDOW[0], start + SECOND_LOBE_WINDOW[1])
    return float(np.max(-polarity * (values[selected] - baseline)))


def bits_at(wave, names, when):
    need(wave, "time", "v(vdda)", *names)
    time = wave["time"]
    half = value_at(time, wave["v(vdda)"], when) / 2
    return tuple(int(value_at(time, wave[n], when) > half) for n in names)


def first_rise(wave, name, start, stop):
    time = wave["time"]
    selected = window(time, start, stop)
    values = wave[name][selected] - wave["v(vdda)"][selected] / 2
    above = np.nonzero(values > 0)[0]
    if len(above) == 0:
        return None
    index = above[0]
    if index == 0:
        return float(time[selected][0])
    t0, t1 = time[selected][index - 1], time[selected][index]
    v0, v1 = values[index - 1], values[index]
    return float(t0 + (t1 - t0) * (-v0) / (v1 - v0))


def trip_points(excursions, codes, width=4):
    """Excursion of the first event that set each bit: 0 if the first event already did, 9.99 if none did."""
    if len(excursions) != len(codes) or not excursions:
        raise MeasureError("trip train has no events or unequal event and code counts")
    result = []
    for bit in range(width):
        hits = [i for i, code in enumerate(codes) if code[bit]]
        if not hits:
            result.append(NEVER_SET)
        elif hits[0] == 0:
            result.append(0.0)
        else:
            result.append(excursions[hits[0]])
    return result


def is_thermometer(code):
    return all(code[i] >= code[i + 1] for i in range(len(code) - 1))


def slot_polarity(slot):
    return 1 if slot.excursion > 0 else -1


def code_names(polarity):
    return OVER if polarity > 0 else UNDER


def ring_slots(bench):
    return [(i, s) for i, s in enumerate(bench.slots) if s.kind == "ring"]


def train_events(bench, wave):
    """Pin excursion and code of each event of a rising train that the run reached."""
    need(wave, "time", "v(rail)")
    entries = ring_slots(bench)
    polarity = slot_polarity(entries[0][1])
    excursions, codes = [], []
    end = wave["time"][-1]
    for index, slot in entries:
        start = bench.start(index)
        if bench.end_when_set and start + stimuli.READ_AT > end:
            break
        excursion, _ = first_peak(wave["time"], wave["v(rail)"], start, polarity)
        excursions.append(excursion)
        codes.append(bits_at(wave, code_names(polarity), start + stimuli.READ_AT))
    for line in event_lines(excursions, codes):
        print(line)
    # a run may end early only once every bit of the train's polarity is set
    if len(codes) < len(entries) and not (codes and all(codes[-1])):
        raise MeasureError(f"the run ended at {end * 1e6:.3f} us, after {len(codes)} of {len(entries)} events, "
                           "before every bit was set")
    return [abs(slot.excursion) for _, slot in entries[:len(codes)]], excursions, codes


def measure_trip(bench, wave):
    _, excursions, codes = train_events(bench, wave)
    return {f"bit{i + 1}_v": v for i, v in enumerate(trip_points(excursions, codes))}


def own_grid_trips(targets, excursions, codes, grids):
    """Each bit's trip from a rising train that holds every grid's events: the pin excursion of the first
    event of the bit's own grid that sets it, the lowest event's excursion if that one does, 9.99 if none."""
    result = []
    for bit, values in enumerate(grids):
        own = [n for n, target in enumerate(targets) if any(abs(target / v - 1) < 1e-6 for v in values)]
        if not own:
            raise MeasureError(f"the train holds no event of bit {bit + 1}'s grid")
        hits = [n for n in own if codes[n][bit]]
        result.append(excursions[hits[0]] if hits else NEVER_SET)
    return result


def measure_ascending(bench, wave, search):
    targets, excursions, codes = train_events(bench, wave)
    return {f"bit{i + 1}_v": v for i, v in enumerate(own_grid_trips(targets, excursions, codes, search.grids))}


def event_lines(excursions, codes):
    return [f"event {i} excursion {e:.4f} code {''.join(str(b) for b in code)}"
            for i, (e, code) in enumerate(zip(excursions, codes))]


@dataclass(frozen=True)
class Event:
    number: int
    bit: int
    index: int
    target: float
    excursion: float
    code: tuple


RECORD = re.compile(r"^event (\d+) bit ([1-4]) index (\d+) target (\S+)$")


def read_search(folder, search):
    """Every event of a search run: the deck's record of it, its excursion at the pin and its code at the read."""
    folder = Path(folder)
    log = folder / "search.txt"
    if not log.is_file():
        raise MeasureError(f"{log}: no such file")
    records = []
    for line in log.read_text().splitlines():
        match = RECORD.match(line.strip())
        if not match:
            raise MeasureError(f"{log}: unreadable record '{line}'")
        number, bit, index, target = int(match[1]), int(match[2]), int(match[3]), float(match[4])
        if number != len(records):
            raise MeasureError(f"{log}: event {number} is out of order")
        values = search.grids[bit - 1]
        if index >= len(values) or abs(values[index] / target - 1) > 1e-5:
            raise MeasureError(f"{log}: event {number} lies off bit {bit}'s grid")
        records.append((number, bit, index, target))
    if not records:
        raise MeasureError(f"{log}: no event")
    wave = load_wave(folder / "wave.txt")
    need(wave, "time", "v(rail)")
    events = []
    for number, bit, index, target in records:
        start = search.start(number)
        excursion, _ = first_peak(wave["time"], wave["v(rail)"], start, search.polarity)
        code = bits_at(wave, code_names(search.polarity), start + stimuli.READ_AT)
        events.append(Event(number, bit, index, target, excursion, code))
    return events


def bracket(events, bit, count):
    """Lowest grid index that sets the bit, from the events on its grid, with the events at that index
    and the one below it. A larger excursion that leaves unset a bit that a smaller one set, or a gap
    between the two, leaves the trip undecided, which fails."""
    own = [e for e in events if e.bit == bit]
    settings = [e for e in own if e.code[bit - 1]]
    clears = [e for e in own if not e.code[bit - 1]]
    if settings and clears and max(e.index for e in clears) > min(e.index for e in settings):
        raise MeasureError(f"bit {bit} is set at a lower event than one that leaves it unset")
    lowest = min(settings, key=lambda e: e.index) if settings else None
    highest = max(clears, key=lambda e: e.index) if clears else None
    found = lowest.index if lowest else count
    if found > 0 and (highest is None or highest.index != found - 1):
        raise MeasureError(f"bit {bit}'s search left its trip undecided")
    return found, lowest, highest


def search_trips(events, search):
    """Each bit's trip: the pin excursion of the lowest grid event that sets it. A bit set by the lowest
    event of its grid prints that excursion, and one that no event sets prints 9.99."""
    result = []
    for bit, values in enumerate(search.grids, start=1):
        found, lowest, _ = bracket(events, bit, len(values))
        result.append(NEVER_SET if lowest is None else lowest.excursion)
    return result


def measure_search(search, folder):
    events = read_search(folder, search)
    for event in events:
        print(f"event {event.number} bit {event.bit} index {event.index} excursion {event.excursion:.4f} "
              f"code {''.join(map(str, event.code))}")
    return {f"bit{i + 1}_v": v for i, v in enumerate(search_trips(events, search))}


def measure_latency(bench, wave):
    need(wave, "time", "v(rail)")
    worst = -math.inf
    for index, slot in ring_slots(bench):
        start = bench.start(index)
        polarity = slot_polarity(slot)
        _, peak_time = first_peak(wave["time"], wave["v(rail)"], start, polarity)
        name = code_names(polarity)[slot.bit - 1]
        need(wave, name)
        rise = first_rise(wave, name, start, start + stimuli.READ_AT)
        latency = NO_LATCH_NS if rise is None else (rise - peak_time) * 1e9
        print(f"event {index} bit {slot.bit} polarity {polarity:+d} latency_ns {latency:.2f}")
        worst = max(worst, latency)
    return {"latest_ns": worst}


def count_set(wave, when):
    return sum(bits_at(wave, OVER + UNDER, when))


def measure_ripple(bench, wave):
    total = 0
    for index, slot in enumerate(bench.slots):
        if slot.clear:
            count = count_set(wave, bench.start(index) + stimuli.READ_AT)
            print(f"phase ending in slot {index}: {count} bits set")
            total += count
    return {"bits_set": total}


def measure_powerup(bench, wave):
    need(wave, "time", "v(xchip.rst)", "v(vdda)")
    quiet = [i for i, s in enumerate(bench.slots) if s.kind == "quiet"]
    events = ring_slots(bench)
    stray = max(count_set(wave, bench.start(i) + stimuli.READ_AT) for i in quiet)
    startup = 0
    for index, slot in events:
        code = bits_at(wave, code_names(slot_polarity(slot)), bench.start(index) + stimuli.READ_AT)
        startup += sum(code)
    release = last_fall(wave, "v(xchip.rst)", bench.start(events[0][0]))
    if release is None:
        raise MeasureError("reset never fell before the first event")
    vdda = value_at(wave["time"], wave["v(vdda)"], release)
    print(f"reset falls at {release * 1e6:.3f} us with vdda {vdda:.3f} V")
    return {"bits_set": stray, "startup_bits": startup, "release_vdda_v": vdda, "release_us": release * 1e6}


def last_fall(wave, name, before):
    time = wave["time"]
    selected = time <= before
    values = wave[name][selected] - wave["v(vdda)"][selected] / 2
    falls = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    if len(falls) == 0 or values[-1] > 0:
        return None
    index = falls[-1]
    t0, t1 = time[selected][index], time[selected][index + 1]
    v0, v1 = values[index], values[index + 1]
    return float(t0 + (t1 - t0) * v0 / (v0 - v1))


def measure_spike(bench, wave):
    total = 0
    for index, slot in enumerate(bench.slots):
        if slot.kind != "spike":
            continue
        polarity = slot_polarity(slot)
        code = bits_at(wave, code_names(polarity), bench.start(index) + stimuli.READ_AT)
        count = sum(code[slot.bit - 1:])
        print(f"spike {index} bit {slot.bit} polarity {polarity:+d} code {''.join(map(str, code))}")
        total += count
    return {"bits_set": total}


def measure_bubble(bench, wave):
    count = 0
    for index, _ in ring_slots(bench):
        when = bench.start(index) + stimuli.READ_AT
        for names in (OVER, UNDER):
            code = bits_at(wave, names, when)
            if not is_thermometer(code):
                print(f"slot {index}: code {''.join(map(str, code))} is no thermometer code")
                count += 1
    return {"count": count}


def expected_bits(equivalent, nominal):
    """1 where the lobe clears 1.3 times a trip, 0 where it stays under 0.7 times it, None between."""
    result = []
    for trip in nominal:
        if equivalent >= (1 + GUARD) * trip:
            result.append(1)
        elif equivalent <= (1 - GUARD) * trip:
            result.append(0)
        else:
            result.append(None)
    return result


def judge(state, code):
    return sum(1 for want, got in zip(state, code) if want is not None and want != got)


def function_errors(slots, excursions, lobe_ratios, codes):
    """Wrong bits over a sequence. State carries from slot to slot until a clear; a slot's event can only
    set bits, and a bit between 0.7 and 1.3 times its trip is not judged. A lobe that falls after a range
    change in its own slot meets a blocked set path and is expected to set nothing."""
    errors = 0
    state = {1: [0] * 4, -1: [0] * 4}
    for slot, excursion, ratio, code in zip(slots, excursions, lobe_ratios, codes):
        if slot.kind == "ring":
            polarity = slot_polarity(slot)
            nominal = stimuli.trips(slot.coarse)
            lobes = {polarity: abs(excursion), -polarity: abs(excursion) * ratio}
            for side in (1, -1):
                if side == -polarity and slot.switch_at >= 0:
                    continue
                for bit, want in enumerate(expected_bits(lobes[side], nominal)):
                    if want == 1:
                        state[side][bit] = 1
                    elif want is None and state[side][bit] != 1:
                        state[side][bit] = None
        errors += judge(state[1], code[1]) + judge(state[-1], code[-1])
        if slot.clear:
            state = {1: [0] * 4, -1: [0] * 4}
    return errors


def measure_function(bench, wave):
    need(wave, "time", "v(rail)", "v(xchip.att)")
    time = wave["time"]
    excursions, ratios, codes = [], [], []
    for index, slot in enumerate(bench.slots):
        start = bench.start(index)
        excursion, ratio = 0.0, 0.0
        if slot.kind == "ring":
            polarity = slot_polarity(slot)
            excursion, _ = first_peak(time, wave["v(rail)"], start, polarity)
            first, _ = first_peak(time, wave["v(xchip.att)"], start, polarity)
            ratio = second_lobe(time, wave["v(xchip.att)"], start, polarity) / first
        when = start + stimuli.READ_AT
        code = {1: bits_at(wave, OVER, when), -1: bits_at(wave, UNDER, when)}
        print(f"slot {index} excursion {excursion:.3f} lobe ratio {ratio:.3f} "
              f"over {''.join(map(str, code[1]))} under {''.join(map(str, code[-1]))}")
        excursions.append(excursion)
        ratios.append(ratio)
        codes.append(code)
    return {"errors": function_errors(bench.slots, excursions, ratios, codes)}


def measure_idle(bench, wave):
    need(wave, "time", "v(supplysource)", "v(vdda)")
    time = wave["time"]
    start = bench.start(1)
    selected = window(time, start, start + 1e-6)
    current = wave["v(supplysource)"][selected] - wave["v(vdda)"][selected]
    average = np.trapezoid(current, time[selected]) / (time[selected][-1] - time[selected][0])
    return {"ivdda_ma": average * 1e3}


def measure_taps(folder):
    """Each tap's departure from vmid in its bit's polarity, in mV, at the end of the run."""
    wave = load_wave(Path(folder) / "taps.txt")
    names = [f"v(xchip.th{side[0]}{bit})" for side in ("over", "under") for bit in range(4)]
    need(wave, "time", "v(xchip.vmid)", *names)
    if wave["time"][-1] < stimuli.bench("idle").stop * (1 - 1e-6):
        raise MeasureError(f"the run ended at {wave['time'][-1] * 1e9:.0f} ns, before its stop")
    middle = wave["v(xchip.vmid)"][-1]
    result = {}
    for side, polarity in (("over", 1), ("under", -1)):
        for bit in range(4):
            result[f"{side}{bit + 1}_mv"] = polarity * (wave[f"v(xchip.th{side[0]}{bit})"][-1] - middle) * 1e3
    return result


HOLD_SWEEPS = {"supply": ("hold_supply.txt", 3.6, 1.8), "reference": ("hold_reference.txt", 1.2, 0.4)}
# the other input of each sweep stays at its corner value, within the bench's source resistance
HOLD_STEADY = 0.002


def hold_level(path, swept, top, bottom, steady_name, steady):
    """The lowest value of the swept input at which ctrl's released node is high, from a sweep that falls from top to
    bottom with the other input held at steady. NEVER_SET where released is low at the top of the sweep."""
    wave = load_wave(path)
    need(wave, "supply", "reference", "released")
    values, held, released = wave[swept], wave[steady_name], wave["released"]
    if values[0] < top - 1e-6 or values[-1] > bottom + 1e-6 or np.any(np.diff(values) >= 0):
        raise MeasureError(f"{path.name}: the {swept} does not fall from {top} to {bottom} V")
    if np.max(np.abs(held - steady)) > HOLD_STEADY:
        raise MeasureError(f"{path.name}: the {steady_name} leaves {steady} V during the sweep")
    high = released - wave["supply"] / 2
    edges = np.nonzero(np.sign(high[:-1]) != np.sign(high[1:]))[0]
    if high[0] <= 0 and len(edges) == 0:
        return NEVER_SET
    if high[0] <= 0 or len(edges) != 1:
        raise MeasureError(f"{path.name}: released does not fall once as the {swept} falls")
    index = edges[0]
    fraction = high[index] / (high[index] - high[index + 1])
    return float(values[index] + fraction * (values[index + 1] - values[index]))


def measure_hold(folder, supply, reference):
    """Lowest supply (reference at its corner value) and lowest reference (supply at its corner value) at which
    the power-on hold releases, from the hold bench's two sweeps."""
    folder = Path(folder)
    return {"supply_v": hold_level(folder / HOLD_SWEEPS["supply"][0], "supply", *HOLD_SWEEPS["supply"][1:],
                                   "reference", reference),
            "reference_v": hold_level(folder / HOLD_SWEEPS["reference"][0], "reference",
                                      *HOLD_SWEEPS["reference"][1:], "supply", supply)}


def crossover_margin(frequency, closed):
    """Phase margin of a unity-feedback loop from its closed-loop response H, with L = H/(1 - H)."""
    loop = closed / (1 - closed)
    magnitude = np.abs(loop)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(below) == 0:
        raise MeasureError("the loop gain never crosses unity in the swept band")
    index = below[0]
    phase = np.unwrap(np.angle(loop))
    fraction = math.log(magnitude[index]) / (math.log(magnitude[index]) - math.log(magnitude[index + 1]))
    at_crossing = phase[index] + fraction * (phase[index + 1] - phase[index])
    return 180 + math.degrees(at_crossing)


def bandwidth_tau(frequency, ratio):
    """Time constant 1/(2 pi f) at the frequency where |ratio| first falls below 1/sqrt 2 of its low-frequency value."""
    magnitude = np.abs(ratio) / abs(ratio[0])
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("the response never falls by 3 dB in the swept band")
    index = below[0]
    f0, f1 = frequency[index - 1], frequency[index]
    m0, m1 = magnitude[index - 1], magnitude[index]
    corner = f0 * (f1 / f0) ** ((m0 - 1 / math.sqrt(2)) / (m0 - m1))
    return 1 / (2 * math.pi * corner)


def measure_filter(bench, wave, folder):
    need(wave, "time", "v(xchip.att)", "v(xchip.xover0.f)", "v(xchip.xunder0.f)")
    time = wave["time"]
    losses = []
    for (index, slot), node in zip(ring_slots(bench), ("v(xchip.xover0.f)", "v(xchip.xunder0.f)")):
        polarity = slot_polarity(slot)
        start = bench.start(index)
        reference, _ = first_peak(time, wave["v(xchip.att)"], start, polarity)
        filtered, _ = first_peak(time, wave[node], start, polarity)
        losses.append(100 * (1 - filtered / reference))
        print(f"{node}: attenuator peak {reference * 1e3:.2f} mV, filtered {filtered * 1e3:.2f} mV")
    ac = load_wave(folder / "filter_ac.txt")
    need(ac, "frequency", "v(xchip.att)", "v(xchip.xover0.f)", "v(xchip.xunder0.f)")
    taus = [bandwidth_tau(ac["frequency"], ac[n] / ac["v(xchip.att)"])
            for n in ("v(xchip.xover0.f)", "v(xchip.xunder0.f)")]
    dc = load_wave(folder / "filter_dc.txt", least_rows=1)
    offsets = [abs(dc[f"v(xchip.x{side}{i}.f)"][0] - dc["v(xchip.att)"][0])
               for side in ("over", "under") for i in range(4) if f"v(xchip.x{side}{i}.f)" in dc]
    if len(offsets) != 8:
        raise MeasureError("the operating point file lacks a filter node")
    return {"loss_pct": max(losses), "tau_ns": max(taus) * 1e9, "offset_mv": max(offsets) * 1e3}


def measure_stability(folder):
    result = {}
    for name in ("bias", "filter_over", "filter_under", "servo_over", "servo_under"):
        ac = load_wave(folder / f"stability_{name}.txt")
        need(ac, "frequency", "loop_output", "loop_input")
        result[f"{name}_pm_deg"] = crossover_margin(ac["frequency"], ac["loop_output"] / ac["loop_input"])
    return result


def largest_stress(devices, wave):
    """Largest voltage between any two terminals of the devices, with the device that sees it."""
    worst, where = -math.inf, None
    for device in devices:
        names = [f"v({n})" for n in device.nets if n != netlists.GROUND]
        need(wave, *names)
        terminals = [wave[f"v({n})"] if n != netlists.GROUND else np.zeros_like(wave["time"]) for n in device.nets]
        stack = np.vstack(terminals)
        spread = float(np.max(stack.max(axis=0) - stack.min(axis=0)))
        if spread > worst:
            worst, where = spread, device.path
    if where is None:
        raise MeasureError("no device to judge")
    return worst, where


STRESS_EXCURSION = 2.5
EXCURSION_TOLERANCE = 0.05


def check_stress_events(wave):
    """Each event of the overstress bench reaches 2.5 V at the pin in its own polarity."""
    need(wave, "time", "v(rail)")
    bench = stimuli.bench("overstress")
    for index, slot in ring_slots(bench):
        polarity = slot_polarity(slot)
        excursion, _ = first_peak(wave["time"], wave["v(rail)"], bench.start(index), polarity)
        print(f"event {index} polarity {polarity:+d} coarse {int(slot.coarse)} excursion {excursion:.3f} V")
        if abs(excursion / STRESS_EXCURSION - 1) > EXCURSION_TOLERANCE:
            raise MeasureError(f"event {index} reaches {excursion:.3f} V at the pin, not {STRESS_EXCURSION} V")


def simulated_devices(folder, instance):
    """Transistors below the instance in the netlist that the run simulated, extracted cells included."""
    text = (folder / "run.sp").read_text()
    cells = folder / "cells.spice"
    if cells.is_file():
        text = cells.read_text() + "\n" + text
    try:
        return netlists.chip_devices(text, instance)
    except netlists.NetlistError as error:
        raise MeasureError(str(error)) from None


def measure_overstress(folder):
    devices = simulated_devices(folder, "xchip")
    wave = load_wave(folder / "stress.txt")
    check_stress_events(wave)
    nodes = netlists.stressed(devices, netlists.STRESS_PATTERNS)
    if not nodes:
        raise MeasureError("no transistor has a terminal on att, b or a filter node")
    worst, where = largest_stress(nodes, wave)
    print(f"{len(nodes)} devices on att, b and the filter nodes; the largest stress is on {where}")
    worst_any, where_any = largest_stress(devices, wave)
    print(f"{len(devices)} devices of the macro; the largest stress is on {where_any}")
    return {"vmax_v": worst, "vmax_any_v": worst_any}


ATT_STRESS_NETS = (r"att", r"xatt\.b")


def measure_att_stress(folder):
    """Largest stress on the attenuator's own transistors with a terminal on ATT or B. Extraction renames
    devices, so they are found by their nets in the netlist that the run simulated."""
    devices = netlists.stressed(simulated_devices(folder, "xatt"), ATT_STRESS_NETS)
    if not devices:
        raise MeasureError("no transistor of xatt has a terminal on att or b")
    wave = load_wave(folder / "stress.txt")
    check_stress_events(wave)
    worst, where = largest_stress(devices, wave)
    print(f"{len(devices)} devices of the attenuator on att and b; the largest stress is on {where}")
    return {"vmax_v": worst}


def measure_offset(folder):
    """Comparator offset from a dc sweep of the threshold about f: the threshold minus f where the
    gain stage passes half its swing, and the threshold minus att there, which adds the servo's residual."""
    sweep = load_wave(folder / "offset.txt")
    need(sweep, "v(threshold)", "v(xbit.f)", "v(att)", "v(xbit.trip)")
    trip = sweep["v(xbit.trip)"]
    middle = (trip.max() + trip.min()) / 2
    if trip.max() - trip.min() < 1:
        raise MeasureError(f"the gain stage swings only {trip.max() - trip.min():.3f} V in the sweep")
    above = trip > middle
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) != 1:
        raise MeasureError(f"the gain stage crosses half its swing {len(crossings)} times, not once")
    index = crossings[0]
    fraction = (middle - trip[index]) / (trip[index + 1] - trip[index])

    def at_switch(values):
        return values[index] + fraction * (values[index + 1] - values[index])

    threshold = at_switch(sweep["v(threshold)"])
    return {"offset_mv": (threshold - at_switch(sweep["v(xbit.f)"])) * 1e3,
            "trip_mv": (threshold - at_switch(sweep["v(att)"])) * 1e3}


OBIT_FILTER_NODES = ("v(att)", "v(xover0.f)")
# the filter bench's events move att by about 0.2 V; less means the event did not arrive
OBIT_FILTER_LEAST_PEAK = 0.02


def measure_obit_filter(bench, wave):
    """Loss of the first peak from ATT to f of the drawn overshoot bit 1, on the filter bench's overshoot events."""
    need(wave, "time", *OBIT_FILTER_NODES)
    time = wave["time"]
    losses = []
    for index, slot in ring_slots(bench):
        if slot_polarity(slot) < 0:
            continue
        start = bench.start(index)
        reference, _ = first_peak(time, wave["v(att)"], start, 1)
        if reference < OBIT_FILTER_LEAST_PEAK:
            raise MeasureError(f"att rises by only {reference * 1e3:.1f} mV in the event at {start * 1e9:.0f} ns")
        filtered, _ = first_peak(time, wave["v(xover0.f)"], start, 1)
        losses.append(100 * (1 - filtered / reference))
        print(f"event {index}: attenuator peak {reference * 1e3:.2f} mV, filtered {filtered * 1e3:.2f} mV")
    if not losses:
        raise MeasureError(f"bench {bench.name} holds no overshoot event")
    return {"loss_pct": max(losses)}


MEASURES = {
    "latency": measure_latency,
    "ripple": measure_ripple,
    "powerup": measure_powerup,
    "spike": measure_spike,
    "bubble": measure_bubble,
    "function": measure_function,
    "idle": measure_idle,
}


def run(name, folder):
    folder = Path(folder)
    if name == "stability":
        return measure_stability(folder)
    if name == "overstress":
        return measure_overstress(folder)
    if name == "offset_obit":
        return measure_offset(folder)
    if name == "att_stress":
        return measure_att_stress(folder)
    if name == "offset_ubit":
        return measure_offset(folder)
    if name == "taps":
        return measure_taps(folder)
    if name == "hold":
        return measure_hold(folder, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"]))
    if name == "obit_filter":
        return measure_obit_filter(stimuli.bench("filter"), load_wave(folder / "wave.txt"))
    if name in stimuli.SEARCHES:
        return measure_search(stimuli.search_bench(name, *stimuli.SEARCHES[name]), folder)
    bench = stimuli.bench(name)
    wave = load_wave(folder / "wave.txt")
    if name.startswith("ascending_"):
        return measure_ascending(bench, wave, stimuli.search_bench("trip_fine_under", -1, False))
    if name.startswith("landed_"):
        return measure_trip(bench, wave)
    if name == "filter":
        return measure_filter(bench, wave, folder)
    if name not in MEASURES:
        raise MeasureError(f"no measurement for bench {name}")
    return MEASURES[name](bench, wave)


def main(argv):
    if len(argv) != 2:
        print("usage: measure.py BENCH", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = run(argv[1], folder)
    except (MeasureError, KeyError, OSError) as error:
        print(f"measure {argv[1]}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
