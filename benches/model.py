import math
import os
import re
import resource
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import stimuli  # noqa: E402

MODEL_CHIP = ROOT / "benches" / "lib" / "chip_model.sp"
CHIP = ROOT / "benches" / "lib" / "chip.sp"

OPTIONS = ".option method=gear reltol=1e-3 rshunt=1e12 gmin=1e-10 klu chgtol=1e-16"
BITS = 4
POLARITIES = (1, -1)
SIDE = stimuli.SIDE

# rst is released for a clear's width before the events, so its kick on att has decayed when they start
GAIN_RELEASE = 30e-9
GAIN_RELEASE_END = GAIN_RELEASE + stimuli.CLEAR_WIDTH
# fine events at the middle of the fine range for the ratio and at bit 4 of each polarity for the taps' coupling
GAIN_RATIO_EVENT = (0.5, 200e-9)
GAIN_COUPLING_EVENTS = {1: (1.0, 450e-9), -1: (-1.0, 700e-9)}
GAIN_SELECT_AT = 950e-9
GAIN_COARSE_EVENT = (1.0, 1200e-9)
GAIN_STOP = 1450e-9
GAIN_FIT_SPAN = 200e-9
GRID = 0.1e-9
SWEEP = 0.65
SWEEP_STEP = 1e-3
LEAST_SWING = 1.0
DELAY_RELEASE = 20e-9
DELAY_STEP_AT = 60e-9
DELAY_EDGE = 0.5e-9
DELAY_STOP = 150e-9
DELAY_MAX_STEP = 0.2e-9
# the lobes that set bits 1 to 4 peak at 40 to 80 mV of overdrive, and their flanks hold less
DELAY_OVERDRIVES = (0.02, 0.04, 0.08)
RAMP = 10e-6
RANGE_EDGE_AT = 30e-6
CONTROL_STOP = 34e-6
CONTROL_MAX_STEP = 20e-9
MODEL_GRID_STEP = 1.005
MODEL_MAX_STEP = 0.2e-9

AGREEMENT_FIGURE = "model.trip_error_pct"
MISS = 999.0


class BenchError(Exception):
    pass


@dataclass
class Run:
    name: str
    folder: Path
    cpu: float


# signal helpers

def lowpass(time, values, tau):
    """First-order lag of values from their first sample, as the model's bit filter, by the trapezoidal rule."""
    result = np.empty_like(values)
    result[0] = values[0]
    for n in range(1, len(values)):
        half = (time[n] - time[n - 1]) / (2 * tau)
        result[n] = (result[n - 1] * (1 - half) + half * (values[n] + values[n - 1])) / (1 + half)
    return result


def highpass(time, values, tau):
    """The model's attenuator high-pass, the input less its lagged copy."""
    return values - lowpass(time, values, tau)


def fit_highpass(time, rail, att, start, span):
    """Time constant and ratio of att about its start value against the high-passed rail, by least squares over span."""
    selected = measure.window(time, start, start + span)
    t = time[selected]
    source = rail[selected] - rail[selected][0]
    target = att[selected] - att[selected][0]
    if np.max(np.abs(source)) <= 0 or np.max(np.abs(target)) <= 0:
        raise BenchError("the attenuator event has no swing to fit")

    def residual(log_tau):
        filtered = highpass(t, source, math.exp(log_tau))
        ratio = float(np.dot(filtered, target) / np.dot(filtered, filtered))
        return float(np.sum((target - ratio * filtered) ** 2)), ratio

    low, high = math.log(5e-9), math.log(5e-6)
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left = high - golden * (high - low)
        right = low + golden * (high - low)
        if residual(left)[0] < residual(right)[0]:
            high = right
        else:
            low = left
    log_tau = (low + high) / 2
    if log_tau - math.log(5e-9) < 0.01 or math.log(5e-6) - log_tau < 0.01:
        raise BenchError(f"the high-pass fit ends at the edge of its range ({math.exp(log_tau) * 1e9:.3g} ns)")
    return math.exp(log_tau), residual(log_tau)[1]


def peak_ratio(time, rail, att, start, polarity, tau):
    """Ratio that gives the model, with its high-pass of tau, the attenuator's first peak for this rail."""
    selected = time >= start
    filtered = np.zeros_like(rail)
    filtered[selected] = highpass(time[selected], rail[selected], tau)
    model_peak, _ = measure.first_peak(time, filtered, start, polarity)
    att_peak, _ = measure.first_peak(time, att, start, polarity)
    if model_peak <= 0 or att_peak <= 0:
        raise BenchError(f"no first peak of polarity {polarity:+d} in the event at {start * 1e9:.0f} ns")
    return att_peak / model_peak


def switch_point(sweep, node):
    """Value of sweep where node passes half its swing, which it must do exactly once."""
    swing = float(np.max(node) - np.min(node))
    if swing < LEAST_SWING:
        raise BenchError(f"the gain stage swings only {swing:.3f} V in the sweep")
    middle = (np.max(node) + np.min(node)) / 2
    above = node > middle
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) != 1:
        raise BenchError(f"the gain stage crosses half its swing {len(crossings)} times, not once")
    index = crossings[0]
    fraction = (middle - node[index]) / (node[index + 1] - node[index])
    return float(sweep[index] + fraction * (sweep[index + 1] - sweep[index]))


def passing(time, values, start):
    """First time after start at which values pass through zero in either direction, interpolated."""
    selected = time >= start
    t, v = time[selected], values[selected]
    changes = np.nonzero(np.sign(v[:-1]) != np.sign(v[1:]))[0]
    if len(v) < 2 or v[0] == 0 or len(changes) == 0:
        raise BenchError(f"the signal does not pass through its level after {start * 1e9:.0f} ns")
    index = changes[0]
    return float(t[index] + (t[index + 1] - t[index]) * v[index] / (v[index] - v[index + 1]))


def rise_time(time, values, level, start):
    """First time after start at which values rise through level, interpolated."""
    selected = time >= start
    t, v = time[selected], values[selected] - level
    if len(v) < 2 or v[0] >= 0:
        raise BenchError(f"the signal is already at {level:.4g} when the step starts")
    above = np.nonzero(v >= 0)[0]
    if len(above) == 0:
        raise BenchError(f"the signal never reaches {level:.4g} after {start * 1e9:.0f} ns")
    index = above[0]
    return float(t[index - 1] + (t[index] - t[index - 1]) * (-v[index - 1]) / (v[index] - v[index - 1]))


# searches and comparison

def model_search(polarity):
    """Cleared-event search of the model's fine trips, over each binding row's window on the fine grid."""
    grids = [stimuli.grid(low, high, MODEL_GRID_STEP) for low, high in stimuli.trip_windows(polarity, False)]
    return stimuli.Search(f"model_{SIDE[polarity]}", polarity, False, grids, max_step=MODEL_MAX_STEP)


def agreement_limit(limits=stimuli.LIMITS):
    """The largest trip error that the agreement row allows, as a fraction."""
    rows = [row for row in tomllib.loads(Path(limits).read_text())["spec"] if row.get("figure") == AGREEMENT_FIGURE]
    if len(rows) != 1 or not 0 < rows[0].get("max", 0) < 100:
        raise BenchError(f"the limits hold no single row with a percentage maximum for {AGREEMENT_FIGURE}")
    return rows[0]["max"] / 100


def transistor_window(values, model, limit):
    """The specification's grid events that can end a bracket passing the limit about a model trip: from the
    lowest at or above model / (1 + limit) to the highest at or below model / (1 - limit). A transistor trip
    set by the window's lowest event, or not by its highest, then fails the limit at either end. A model trip
    beyond the grid keeps the two events at that end."""
    low = next((i for i, v in enumerate(values) if v >= model / (1 + limit) * (1 - 1e-9)), len(values) - 1)
    high = max((i for i, v in enumerate(values) if v <= model / (1 - limit) * (1 + 1e-9)), default=0)
    low = min(low, len(values) - 2)
    return values[low:max(high, low + 1) + 1]


def transistor_search(polarity, trips, limit):
    """Cleared-event search of the transistors' fine trips, each bit over a window of the specification's grid
    about the model's trip, which is each bit's first guess."""
    windows = stimuli.trip_windows(polarity, False)
    if len(trips) != len(windows):
        raise BenchError(f"{len(trips)} model trips against {len(windows)} bits")
    grids = [transistor_window(stimuli.grid(low, high), trip, limit) for (low, high), trip in zip(windows, trips)]
    # the model's trips are the first guesses at whatever corner the run is
    guesses = {corner: tuple(trips) for corner in stimuli.CORNER_SUPPLIES}
    return stimuli.Search(f"transistor_{SIDE[polarity]}", polarity, False, grids, guesses)


def model_trips(events, search):
    """Each bit's model trip, the pin excursion of the lowest event that sets it (9.99 V if none does), and
    whether it lies inside the model's grid."""
    result = []
    for bit, values in enumerate(search.grids, start=1):
        found, lowest, _ = measure.bracket(events, bit, len(values))
        if lowest is None:
            result.append((measure.NEVER_SET, False))
        else:
            result.append((lowest.excursion, 0 < found))
    return result


def judge(model, inside, events, bit, count):
    """Error of a model trip against both ends of the transistors' bracket, in percent, with the bracket and
    the reason for a miss."""
    found, lowest, highest = measure.bracket(events, bit, count)
    setting = lowest.excursion if lowest else None
    below = highest.excursion if highest else None
    if not inside:
        return MISS, setting, below, "the model's own trip lies outside its grid"
    if found == 0:
        return MISS, setting, below, f"set by the lowest event of its window, at {setting:.4f} V"
    if found == count:
        return MISS, setting, below, f"not set by the highest event of its window, at {below:.4f} V"
    if model <= 0 or setting <= 0 or below <= 0:
        raise BenchError(f"bit {bit} has an excursion of zero or less")
    error = 100 * max(abs(model - setting) / setting, abs(model - below) / below)
    return error, setting, below, ""


def worst(errors):
    if not errors:
        raise BenchError("no trip was compared")
    return max(errors)


# decks

def bits(attover="att", attunder="att", reset="vdda"):
    """The eight bits on the bias's taps, with {bit} in an att node's name standing for the bit's number."""
    lines = []
    for bit in range(BITS):
        node = attover.format(bit=bit)
        lines.append(f"xover{bit} {node} {node} tho{bit} {reset} 0 over{bit} vbn vbp vdda 0 obit")
        lines.append(f"cover{bit} over{bit} 0 50f")
    for bit in range(BITS):
        node = attunder.format(bit=bit)
        lines.append(f"xunder{bit} {node} {node} thu{bit} {reset} 0 under{bit} vbn vbp vdda 0 ubit")
        lines.append(f"cunder{bit} under{bit} 0 50f")
    return lines


def names():
    return [f"{SIDE[p]}{b}" for p in POLARITIES for b in range(BITS)]


def taps():
    return [f"th{SIDE[p][0]}{b}" for p in POLARITIES for b in range(BITS)]


STEADY = ["vsupply vdda 0 {vdd}", "vreference vref 0 {vref}"]


def deck(title, header, netlist, body, control, supplies=STEADY):
    lines = [title, f".include {header}", f".include {netlist}",
             "xbias vref vmid tho0 tho1 tho2 tho3 thu0 thu1 thu2 thu3 vbn vbp vdda 0 bias", *supplies,
             "cwirevbn vbn 0 150f", "cwirevbp vbp 0 150f", "cwirevmid vmid 0 60f"]
    lines += body
    lines += [OPTIONS, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gain_events():
    return [GAIN_RATIO_EVENT, GAIN_COUPLING_EVENTS[1], GAIN_COUPLING_EVENTS[-1], GAIN_COARSE_EVENT]


def gain_deck(header, netlist):
    omega = 2 * math.pi * stimuli.RING_HZ
    terms = []
    for excursion, start in gain_events():
        amplitude = excursion / stimuli.PEAK_FACTOR
        local = f"max(time - {start:.6g}, 0)"
        terms.append(f"{amplitude:.6g}*sin({omega:.8g}*{local})*exp(-{local}/{stimuli.RING_DECAY:.6g})")
    edge = stimuli.EDGE
    body = ["xatt rail att vmid sel vbn vdda 0 att"] + bits(reset="reset")
    body += [f"vselect sel 0 pwl(0 0 {GAIN_SELECT_AT:.6g} 0 {GAIN_SELECT_AT + edge:.6g} {{vdd}})",
             f"vreset reset 0 pwl(0 {{vdd}} {GAIN_RELEASE:.6g} {{vdd}} {GAIN_RELEASE + edge:.6g} 0 "
             f"{GAIN_RELEASE_END:.6g} 0 {GAIN_RELEASE_END + edge:.6g} {{vdd}})",
             f"brail railsource 0 v = {{vrail}} + {' + '.join(terms)}",
             "rrail railsource railseries 1", "lrail railseries rail 10n",
             "* the corners of this flat source put a timepoint at each event's start, where its baseline is read",
             f"vevents events 0 pwl(0 0 {' '.join(f'{start:.6g} 0' for _, start in gain_events())})"]
    nodes = " ".join(f"v({tap})" for tap in taps())
    control = [f"tran 0.1n {GAIN_STOP:.6g} 0 0.5n", f"wrdata gain.txt v(rail) v(att) v(vmid) v(reset) {nodes}"]
    return deck("attenuator gain and the taps' coupling, with a release of rst and events in each range",
                header, netlist, body, control)


def bits_deck(header, netlist):
    body = bits() + ["eattenuator attbase 0 vmid 0 1", "vsweep att attbase dc 0 ac 1"]
    filters = " ".join(f"v(x{SIDE[p]}{b}.f)" for p in POLARITIES for b in range(BITS))
    trips = " ".join(f"v(x{SIDE[p]}{b}.trip)" for p in POLARITIES for b in range(BITS))
    control = ["ac dec 40 10meg 3g", f"wrdata filter.txt v(att) {filters}",
               f"dc vsweep {-SWEEP:g} {SWEEP:g} {SWEEP_STEP:g}", f"wrdata sweep.txt v(att) v(vmid) {trips}"]
    return deck("filter and threshold of every bit", header, netlist, body, control)


def delay_deck(header, netlist, steps):
    """Every bit's att stepped from vmid to the given size of its polarity, each bit on its own att node."""
    body = bits("attover{bit}", "attunder{bit}", "reset")
    nodes = ["v(vdda)", "v(vmid)"]
    for polarity in POLARITIES:
        for bit in range(BITS):
            name = f"{SIDE[polarity]}{bit}"
            size = polarity * steps[name]
            body += [f"vstep{name} step{name} 0 pwl(0 0 {DELAY_STEP_AT:.6g} 0 {DELAY_STEP_AT + DELAY_EDGE:.6g} "
                     f"{size:.6g})", f"batt{name} att{name} 0 v = v(vmid) + v(step{name})"]
            nodes += [f"v(x{name}.f)", f"v(x{name}.trip)", f"v({name})"]
    body.append(f"vreset reset 0 pwl(0 {{vdd}} {DELAY_RELEASE:.6g} {{vdd}} {DELAY_RELEASE + 1e-9:.6g} 0)")
    control = [f"tran 0.02n {DELAY_STOP:.6g} 0 {DELAY_MAX_STEP:.6g}", f"wrdata delay.txt {' '.join(nodes)}"]
    return deck("comparator delay of every bit", header, netlist, body, control)


def control_deck(header, netlist):
    ramp = f"min(time/{RAMP:.6g}, 1)"
    supplies = [f"bsupply supplysource 0 v = {{vdd}}*{ramp}", "rsupply supplysource vdda 1",
                f"breference referencesource 0 v = {{vref}}*{ramp}", "rreference referencesource vref 1k"]
    body = ["xctrl clr range vref vbn vbp rst blk sel vdda 0 ctrl",
            "vclear clr 0 0",
            f"vrange rangesource 0 pwl(0 0 {RANGE_EDGE_AT:.6g} 0 {RANGE_EDGE_AT + stimuli.EDGE:.6g} {{vdd}})",
            "rrange rangesource range 1k",
            "crst rst 0 280f ; wire and the eight latches' reset inputs",
            "cblk blk 0 280f ; wire and the eight latches' block inputs",
            "csel sel 0 20f ; the switch drivers in att"]
    control = [f"tran 5n {CONTROL_STOP:.6g} 0 {CONTROL_MAX_STEP:.6g}",
               "wrdata control.txt v(vdda) v(range) v(rst) v(blk) v(xctrl.high)"]
    return deck("power-on hold and block time", header, netlist, body, control, supplies)


def model_chip_text():
    """chip_model.sp with a relative pre_osdi path made absolute, since ngspice resolves it from its working folder."""
    text = MODEL_CHIP.read_text()

    def absolute(match):
        path = Path(match.group(2))
        if not path.is_absolute():
            path = (ROOT / "benches" / path).resolve()
        if not path.is_file():
            raise BenchError(f"the model library {path} is missing; run make model")
        return f"{match.group(1)}{path}"

    return re.sub(r"^(\s*pre_osdi\s+)(\S+)", absolute, text, flags=re.MULTILINE)


def model_deck(header, include, chip, parameters):
    """The model chip with the model's parameters after its own, since the last value of a parameter wins."""
    lines = ["model trip search", f".include {header}", f".include {include}", f".include {chip}"]
    lines += [f".param model_{name}={value:.6g}" for name, value in parameters.items()]
    return "\n".join(lines + [".end"]) + "\n"


def transistor_deck(header, netlist, include):
    lines = ["transistor trip search", f".include {header}", f".include {netlist}", f".include {include}",
             f".include {CHIP}", ".end"]
    return "\n".join(lines) + "\n"


# runs

def simulate(folder, name, text, outputs):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    failed = [line for line in log_text.splitlines()
              if re.search(r"^\s*error|aborted|timestep too small|no convergence", line, re.IGNORECASE)]
    if done.returncode != 0 or failed:
        detail = failed[0] if failed else f"exit status {done.returncode}"
        raise BenchError(f"simulation {name} failed: {detail} (see {folder / name}.log)")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"simulation {name} wrote no {output}")
    return Run(name, folder, cpu)


def extract_attenuator(folder):
    wave = measure.load_wave(folder / "gain.txt")
    measure.need(wave, "time", "v(rail)", "v(att)")
    time, rail, att = wave["time"], wave["v(rail)"], wave["v(att)"]
    start = GAIN_RATIO_EVENT[1]
    tau, fitted = fit_highpass(time, rail, att, start, GAIN_FIT_SPAN)
    if fitted <= 0:
        raise BenchError(f"the attenuator inverts the rail (fitted ratio {fitted:.3f})")
    fine = peak_ratio(time, rail, att, start, 1, tau)
    coarse = peak_ratio(time, rail, att, GAIN_COARSE_EVENT[1], 1, tau)
    return {"ratio_fine": fine, "ratio_coarse": coarse, "highpass_tau": tau}


def extract_reset_coupling(folder, ratio, tau):
    """rst's coupling into att against the coupling capacitor's: the least-squares ratio of att less vmid to
    the high-passed rst over the release of rst, divided by the fine ratio."""
    wave = measure.load_wave(folder / "gain.txt")
    measure.need(wave, "time", "v(att)", "v(vmid)", "v(reset)")
    start, stop = GAIN_RELEASE - stimuli.EDGE, GAIN_RATIO_EVENT[1] - stimuli.EDGE
    time = uniform(wave["time"], start, stop)
    reset = np.interp(time, wave["time"], wave["v(reset)"])
    offset = np.interp(time, wave["time"], wave["v(att)"] - wave["v(vmid)"])
    kick = highpass(time, reset - reset[0], tau)
    if np.max(np.abs(kick)) < LEAST_SWING:
        raise BenchError(f"rst swings only {np.max(np.abs(kick)):.3f} V in the release")
    return float(np.dot(kick, offset - offset[0]) / np.dot(kick, kick)) / ratio


def uniform(time, start, stop, step=GRID):
    """A uniform grid from start to stop inside a run's time."""
    if start < time[0] or stop > time[-1] or stop - start < 2 * step:
        raise BenchError(f"the run from {time[0] * 1e9:.0f} to {time[-1] * 1e9:.0f} ns does not hold "
                         f"{start * 1e9:.0f} to {stop * 1e9:.0f} ns")
    return np.arange(start, stop, step)


def first_lobe(time, values, start, polarity):
    """A uniform grid over the first lobe of an event, from its start to the first return of values through
    their start value, and the departure of values from it there. The lobe must leave in the given polarity."""
    grid = uniform(time, start, start + 2 * measure.FIRST_PEAK_WINDOW)
    departure = polarity * (np.interp(grid, time, values) - np.interp(start, time, values))
    if departure[1] <= 0:
        raise BenchError(f"the event at {start * 1e9:.0f} ns has no lobe of polarity {polarity:+d}")
    ends = np.nonzero(departure[1:] <= 0)[0]
    if len(ends) == 0:
        raise BenchError(f"the first lobe of the event at {start * 1e9:.0f} ns does not end")
    return grid[:ends[0] + 1], polarity * departure[:ends[0] + 1]


def extract_coupling(folder):
    """Each tap's coupling to att, the least-squares ratio of the tap's departure to att's over the first lobe
    of an event of the tap's polarity that reaches past bit 4."""
    wave = measure.load_wave(folder / "gain.txt")
    measure.need(wave, "time", "v(att)", *(f"v({tap})" for tap in taps()))
    time, result = wave["time"], {}
    for polarity in POLARITIES:
        start = GAIN_COUPLING_EVENTS[polarity][1]
        grid, att = first_lobe(time, wave["v(att)"], start, polarity)
        for bit in range(BITS):
            tap = wave[f"v(th{SIDE[polarity][0]}{bit})"]
            departure = np.interp(grid, time, tap) - np.interp(start, time, tap)
            coupling = float(np.dot(att, departure) / np.dot(att, att))
            if not 0 < coupling < 0.5:
                raise BenchError(f"tap {SIDE[polarity]}{bit} follows att by {coupling:.3f}, outside 0 to 0.5")
            result[f"coupling_{SIDE[polarity]}{bit}"] = coupling
    return result


def extract_bits(folder):
    result = {}
    ac = measure.load_wave(folder / "filter.txt")
    sweep = measure.load_wave(folder / "sweep.txt")
    measure.need(ac, "frequency", "v(att)")
    measure.need(sweep, "v(att)", "v(vmid)")
    for polarity in POLARITIES:
        for bit in range(BITS):
            name = f"{SIDE[polarity]}{bit}"
            measure.need(ac, f"v(x{name}.f)")
            measure.need(sweep, f"v(x{name}.trip)")
            result[f"tau_{name}"] = measure.bandwidth_tau(ac["frequency"], ac[f"v(x{name}.f)"] / ac["v(att)"])
            deviation = sweep["v(att)"] - sweep["v(vmid)"]
            threshold = polarity * switch_point(deviation, sweep[f"v(x{name}.trip)"])
            if threshold <= 0:
                raise BenchError(f"bit {name} switches on the wrong side of vmid ({threshold * 1e3:.1f} mV)")
            result[f"threshold_{name}"] = threshold
    return result


def extract_delay(folder, thresholds):
    """Each bit's decision delay, from its filter's crossing of its threshold to its trip node's passing of half
    the supply, and its output delay, from there to its output's."""
    wave = measure.load_wave(folder / "delay.txt")
    measure.need(wave, "time", "v(vdda)", "v(vmid)")
    time, vmid, half = wave["time"], wave["v(vmid)"], wave["v(vdda)"] / 2
    delays = {}
    for polarity in POLARITIES:
        for bit in range(BITS):
            name = f"{SIDE[polarity]}{bit}"
            measure.need(wave, f"v(x{name}.f)", f"v(x{name}.trip)", f"v({name})")
            crossing = rise_time(time, polarity * (wave[f"v(x{name}.f)"] - vmid), thresholds[name], DELAY_STEP_AT)
            decision = passing(time, wave[f"v(x{name}.trip)"] - half, crossing)
            output = rise_time(time, wave[f"v({name})"] - half, 0.0, DELAY_STEP_AT)
            if not crossing < decision < output:
                raise BenchError(f"bit {name}'s filter, trip node and output do not switch in that order")
            delays[name] = (decision - crossing, output - decision)
    return delays


def comparator_law(overdrives, delays, tau):
    """Charge and gain time of a bit's comparator, from its decision delays after the filter's crossing at steps
    of the given final overdrives v. The model decides after tau + charge / v + sqrt(2 charge gain_time / v),
    the tau since its own filter still rises for about one tau after the crossing, so the delays less tau are
    fitted to charge / v + root / sqrt(v) by least squares, and gain_time is root squared over 2 charge."""
    if len(overdrives) != len(delays) or len(overdrives) < 2:
        raise BenchError("the comparator law needs a delay at each of two or more overdrives")
    order = np.argsort(overdrives)
    overdrive, delay = np.array(overdrives, float)[order], np.array(delays, float)[order]
    if overdrive[0] <= 0 or np.any(np.diff(overdrive) <= 0):
        raise BenchError("the overdrives must be positive and distinct")
    if np.any(np.diff(delay) >= 0):
        raise BenchError("the comparator's delay does not fall as its overdrive rises")
    terms = np.column_stack([1 / overdrive, 1 / np.sqrt(overdrive)])
    (charge, root), *_ = np.linalg.lstsq(terms, delay - tau, rcond=None)
    if charge <= 0 or root <= 0:
        raise BenchError(f"the delays {', '.join(f'{d * 1e9:.2f}' for d in delay)} ns fit no positive charge "
                         f"and gain time")
    return float(charge), float(root ** 2 / (2 * charge))


def last_crossing(time, values, before, rising):
    """Time of the last crossing of zero in the given direction before a time, interpolated."""
    selected = time <= before
    t, v = time[selected], values[selected]
    if rising:
        edges = np.nonzero((v[:-1] <= 0) & (v[1:] > 0))[0]
    else:
        edges = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    if len(edges) == 0:
        return None
    index = edges[-1]
    return float(t[index] + (t[index + 1] - t[index]) * v[index] / (v[index] - v[index + 1]))


def extract_control(folder):
    """Power-on hold and block time from the joint ramp of the supply and the reference and one range edge:
    the level is vdda where the hold's level sense passes, the delay runs from there to the fall of rst,
    and the block time from the range pin's edge to the fall of blk."""
    wave = measure.load_wave(folder / "control.txt")
    measure.need(wave, "time", "v(vdda)", "v(range)", "v(rst)", "v(blk)", "v(xctrl.high)")
    time, vdda = wave["time"], wave["v(vdda)"]
    if time[-1] < CONTROL_STOP * (1 - 1e-6):
        raise BenchError(f"the control run ended at {time[-1] * 1e6:.2f} us")
    half = vdda / 2
    release = last_crossing(time, wave["v(rst)"] - half, RANGE_EDGE_AT, rising=False)
    if release is None or wave["v(rst)"][time <= RANGE_EDGE_AT][-1] > half[time <= RANGE_EDGE_AT][-1]:
        raise BenchError(f"rst is still high at the range edge, {RANGE_EDGE_AT * 1e6:.0f} us into the ramp")
    sensed = last_crossing(time, wave["v(xctrl.high)"] - half, release, rising=True)
    if sensed is None:
        raise BenchError("the hold's level sense never passes before rst falls")
    edge = last_crossing(time, wave["v(range)"] - half, CONTROL_STOP, rising=True)
    if edge is None or edge < release:
        raise BenchError("the range pin never rises after rst falls")
    blocked = last_crossing(time, wave["v(blk)"] - half, CONTROL_STOP, rising=True)
    unblocked = last_crossing(time, wave["v(blk)"] - half, CONTROL_STOP, rising=False)
    if blocked is None or blocked < edge or unblocked is None or unblocked < blocked:
        raise BenchError("blk does not rise and fall after the range edge")
    return {"block_time": unblocked - edge, "hold_level": float(np.interp(sensed, time, vdda)),
            "hold_delay": release - sensed}, float(np.interp(release, time, vdda))


UNITS = {"ratio": (1, ""), "highpass_tau": (1e9, "ns"), "tau": (1e9, "ns"), "threshold": (1, "v"),
         "coupling": (1, ""), "reset_coupling": (1, ""), "comparator_charge": (1e9, "vns"),
         "gain_time": (1e9, "ns"), "output_delay": (1e9, "ns"), "block_time": (1e6, "us"),
         "hold_level": (1, "v"), "hold_delay": (1e6, "us")}


def parameter_figure(name, value):
    """Printed name and value of a model parameter, in the unit of its kind."""
    kind = next((k for k in sorted(UNITS, key=len, reverse=True) if name.startswith(k)), None)
    if kind is None:
        raise BenchError(f"no unit for parameter {name}")
    scale, unit = UNITS[kind]
    return (f"{name}_{unit}" if unit else name), value * scale


def block_parameters(folder, header, netlist, cpu):
    """Every model parameter from block runs at the corner, and the figures behind them."""
    runs = [simulate(folder, "gain", gain_deck(header, netlist), ["gain.txt"]),
            simulate(folder, "bits", bits_deck(header, netlist), ["filter.txt", "sweep.txt"]),
            simulate(folder / "control", "control", control_deck(header, netlist), ["control.txt"])]
    parameters = extract_attenuator(folder)
    parameters.update(extract_bits(folder))
    control, release_vdda = extract_control(folder / "control")
    parameters.update(control)
    figures = {"release_vdda_v": release_vdda}
    parameters["reset_coupling"] = extract_reset_coupling(folder, parameters["ratio_fine"], parameters["highpass_tau"])
    parameters.update(extract_coupling(folder))
    decisions, outputs = {name: [] for name in names()}, []
    for overdrive in DELAY_OVERDRIVES:
        thresholds = {name: parameters[f"threshold_{name}"] for name in names()}
        step = folder / f"delay_{overdrive * 1e3:.0f}mv"
        deck_text = delay_deck(header, netlist, {name: value + overdrive for name, value in thresholds.items()})
        runs.append(simulate(step, "delay", deck_text, ["delay.txt"]))
        for name, (decision, output) in extract_delay(step, thresholds).items():
            decisions[name].append(decision)
            outputs.append((name, output))
            figures[f"decision_{name}_{overdrive * 1e3:.0f}mv_ns"] = decision * 1e9
    for name, measured in decisions.items():
        charge, gain_time = comparator_law(DELAY_OVERDRIVES, measured, parameters[f"tau_{name}"])
        parameters[f"comparator_charge_{name}"] = charge
        parameters[f"gain_time_{name}"] = gain_time
    for side in SIDE.values():
        parameters[f"output_delay_{side}"] = float(np.mean([d for name, d in outputs if name.startswith(side)]))
    cpu["block"] = sum(r.cpu for r in runs)
    return parameters, figures


def run_search(folder, name, text, search):
    # the deck appends each event's record, so a record left by an earlier run would come before this one's
    (folder / "search.txt").unlink(missing_ok=True)
    run = simulate(folder, name, text, ["search.txt"])
    return measure.read_search(folder, search), run.cpu


def show(figures, cpu):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in cpu.items():
        print(f"cpu_{name}_s = {value:.6g}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or not Path(header).is_file() or not Path(netlist).is_file():
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and netlist")
    cpu = {}

    # block runs
    parameters, measured = block_parameters(folder / "block", header, netlist, cpu)
    figures = dict(parameter_figure(name, value) for name, value in parameters.items())
    figures.update(measured)

    # model searches
    model, cpu["model"] = {}, 0.0
    for polarity in POLARITIES:
        side = SIDE[polarity]
        search = model_search(polarity)
        work = folder / f"model_{side}"
        work.mkdir(parents=True, exist_ok=True)
        (work / "chip_model.sp").write_text(model_chip_text())
        (work / "search.sp").write_text(stimuli.search_include(search))
        text = model_deck(header, work / "search.sp", work / "chip_model.sp", parameters)
        events, seconds = run_search(work, f"model_{side}", text, search)
        cpu["model"] += seconds
        model[polarity] = model_trips(events, search)
        for bit, (trip, _) in enumerate(model[polarity], start=1):
            figures[f"model_{side}{bit}_v"] = trip

    # transistor searches about the model's trips
    errors, misses, limit = [], [], agreement_limit()
    for polarity in POLARITIES:
        side = SIDE[polarity]
        search = transistor_search(polarity, [trip for trip, _ in model[polarity]], limit)
        work = folder / f"transistor_{side}"
        work.mkdir(parents=True, exist_ok=True)
        (work / "search.sp").write_text(stimuli.search_include(search))
        events, cpu[f"transistor_{side}"] = run_search(
            work, f"transistor_{side}", transistor_deck(header, netlist, work / "search.sp"), search)
        for event in events:
            print(f"{side}shoot event {event.number} bit {event.bit} index {event.index} "
                  f"excursion {event.excursion:.4f} code {''.join(map(str, event.code))}")
        for bit, ((trip, inside), values) in enumerate(zip(model[polarity], search.grids), start=1):
            error, setting, below, reason = judge(trip, inside, events, bit, len(values))
            errors.append(error)
            if reason:
                misses.append(f"miss: {side}shoot bit {bit}, {reason}")
            if setting is not None:
                figures[f"transistor_{side}{bit}_set_v"] = setting
            if below is not None:
                figures[f"transistor_{side}{bit}_below_v"] = below
            figures[f"error_{side}{bit}_pct"] = error

    for line in misses:
        print(line)
    figures["trip_error_pct"] = worst(errors)
    show(figures, cpu)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, OSError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
