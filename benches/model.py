import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import stimuli  # noqa: E402

MODEL_CHIP = ROOT / "benches" / "lib" / "chip_model.sp"
CHIP = ROOT / "benches" / "lib" / "chip.sp"
EVENTS = ROOT / "benches" / "lib" / "events.sp"

OPTIONS = ".option method=gear reltol=1e-3 rshunt=1e12 gmin=1e-10 klu chgtol=1e-16"
BITS = 4
POLARITIES = (1, -1)
SIDE = {1: "over", -1: "under"}

TRAIN_MINIMUM = 0.1875
TRAIN_MAXIMUM = 1.2
GAIN_EXCURSIONS = (0.5, 1.0)
GAIN_EVENTS = (100e-9, 600e-9)
GAIN_SELECT_AT = 350e-9
GAIN_FIT_SPAN = 200e-9
SWEEP = 0.65
SWEEP_STEP = 1e-3
LEAST_SWING = 1.0
DELAY_RELEASE = 40e-9
DELAY_STEP_AT = 100e-9
DELAY_EDGE = 0.5e-9
DELAY_STOP = 200e-9
DELAY_OVERDRIVES = (0.05, 0.2)
MODEL_MAX_STEP = 0.2e-9

# three steps below the model's trip, so a transistor trip two steps below it (8 percent) is still resolved
WINDOW_BELOW = 3
WINDOW_ABOVE = 2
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


# trains and windows

def grid(polarity):
    """Nominal excursions of the fine trip train without its gap, extended down by a window, the grid that
    every train here steps on."""
    slots = stimuli.train(polarity, False, grid_minimum(), TRAIN_MAXIMUM)
    return [abs(s.excursion) for s in slots]


def grid_minimum():
    return TRAIN_MINIMUM / stimuli.STEP ** WINDOW_BELOW


def grid_index(values, excursion):
    ratios = np.abs(np.log(np.array(values) / excursion))
    index = int(np.argmin(ratios))
    if ratios[index] > math.log(stimuli.STEP) / 4:
        raise BenchError(f"excursion {excursion:.4f} V lies off the train's grid")
    return index


def windows(values, model_trips):
    """Grid indices of each bit's window about the model's trip, or None for a trip the grid cannot hold."""
    result = []
    for trip in model_trips:
        if trip in (0.0, measure.NEVER_SET):
            result.append(None)
            continue
        index = grid_index(values, trip)
        low, high = index - WINDOW_BELOW, index + WINDOW_ABOVE
        result.append(range(low, high + 1) if low >= 0 and high < len(values) else None)
    return result


def window_slots(polarity, values, bit_windows):
    """Slots of a train that holds exactly the windows' events, rising, with no clear between them."""
    wanted = sorted({i for w in bit_windows if w is not None for i in w})
    if not wanted:
        raise BenchError("no bit has a window to simulate")
    gaps = []
    if wanted[0] > 0:
        gaps.append((0.0, values[wanted[0]] * math.sqrt(stimuli.STEP)))
    for previous, following in zip(wanted, wanted[1:]):
        if following > previous + 1:
            gaps.append((values[previous] / math.sqrt(stimuli.STEP), values[following] * math.sqrt(stimuli.STEP)))
    # the train always ends with the first value past its maximum, so the maximum sits half a step under the last event
    maximum = values[wanted[-1]] / stimuli.STEP ** 1.5
    slots = stimuli.train(polarity, False, grid_minimum(), maximum, gaps=gaps, clear=False)
    got = [abs(s.excursion) for s in slots]
    if len(got) != len(wanted) or not np.allclose(got, [values[i] for i in wanted], rtol=1e-9):
        raise BenchError("the windowed train does not step on the grid's events")
    return slots, wanted


def window_trips(excursions, codes, indices, bit_windows):
    """Each bit's transistor trip from a windowed train: the excursion of the first event that set it, if that
    event and the one before it lie in the bit's own window. Otherwise None and the reason."""
    if len(excursions) != len(codes) or len(codes) > len(indices):
        raise BenchError("the windowed train has unequal event, code and grid counts")
    result = []
    for bit, window in enumerate(bit_windows):
        if window is None:
            result.append((None, "no window, since the model's own trip lies outside its train"))
            continue
        hits = [n for n, code in enumerate(codes) if code[bit]]
        if not hits:
            result.append((None, "never set in the train"))
        elif indices[hits[0]] not in window:
            where = "below" if indices[hits[0]] < window[0] else "above"
            result.append((None, f"set {where} its window, at {excursions[hits[0]]:.4f} V"))
        elif hits[0] == 0 or indices[hits[0] - 1] not in window:
            result.append((None, f"set by the first event of its window, at {excursions[hits[0]]:.4f} V"))
        else:
            result.append((excursions[hits[0]], ""))
    return result


def trip_error(model, transistor):
    if transistor is None or model is None or transistor <= 0:
        return MISS
    return 100 * abs(model - transistor) / transistor


def compare(side, model_trips, results):
    """Each bit's error in percent of the transistor trip, with a line for every bit missed in its window."""
    if len(model_trips) != len(results):
        raise BenchError(f"{len(model_trips)} model trips against {len(results)} transistor trips")
    errors, misses = [], []
    for bit, (model, (trip, reason)) in enumerate(zip(model_trips, results), start=1):
        errors.append(trip_error(model, trip))
        if trip is None:
            misses.append(f"miss: {side}shoot bit {bit}, {reason}")
    return errors, misses


def worst(errors):
    if not errors:
        raise BenchError("no trip was compared")
    return max(errors)


def event_codes(bench, wave, polarity):
    """Pin excursion and code of each event that the run reached; an early end needs every bit set."""
    measure.need(wave, "time", "v(rail)")
    entries = measure.ring_slots(bench)
    end = wave["time"][-1]
    excursions, codes = [], []
    for index, _ in entries:
        start = bench.start(index)
        if start + stimuli.READ_AT > end:
            break
        excursion, _ = measure.first_peak(wave["time"], wave["v(rail)"], start, polarity)
        excursions.append(excursion)
        codes.append(measure.bits_at(wave, measure.code_names(polarity), start + stimuli.READ_AT))
    if not codes:
        raise BenchError("the run ended before its first event was read")
    if len(codes) < len(entries) and not all(codes[-1]):
        raise BenchError(f"the run ended at {end * 1e6:.3f} us, after {len(codes)} of {len(entries)} events, "
                         "before every bit was set")
    return excursions, codes


# decks

def bits(attover="att", attunder="att", reset="vdda", count=BITS):
    lines = []
    for bit in range(count):
        lines.append(f"xover{bit} {attover} {attover} tho{bit} {reset} 0 over{bit} vbn vbp vdda 0 obit")
        lines.append(f"cover{bit} over{bit} 0 50f")
    for bit in range(count):
        lines.append(f"xunder{bit} {attunder} {attunder} thu{bit} {reset} 0 under{bit} vbn vbp vdda 0 ubit")
        lines.append(f"cunder{bit} under{bit} 0 50f")
    return lines


def deck(title, header, netlist, body, control):
    lines = [title, f".include {header}", f".include {netlist}",
             "xbias vref vmid tho0 tho1 tho2 tho3 thu0 thu1 thu2 thu3 vbn vbp vdda 0 bias",
             "vsupply vdda 0 {vdd}", "vreference vref 0 {vref}",
             "cwirevbn vbn 0 150f", "cwirevbp vbp 0 150f", "cwirevmid vmid 0 60f"]
    lines += body
    lines += [OPTIONS, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gain_deck(header, netlist):
    omega = 2 * math.pi * stimuli.RING_HZ
    terms = []
    for excursion, start in zip(GAIN_EXCURSIONS, GAIN_EVENTS):
        amplitude = excursion / stimuli.PEAK_FACTOR
        local = f"max(time - {start:.6g}, 0)"
        terms.append(f"{amplitude:.6g}*sin({omega:.8g}*{local})*exp(-{local}/{stimuli.RING_DECAY:.6g})")
    body = ["xatt rail att vmid sel vbn vdda 0 att"] + bits()
    body += [f"vselect sel 0 pwl(0 0 {GAIN_SELECT_AT:.6g} 0 {GAIN_SELECT_AT + 1e-9:.6g} {{vdd}})",
             f"brail railsource 0 v = {{vrail}} + {' + '.join(terms)}",
             "rrail railsource railseries 1", "lrail railseries rail 10n"]
    stop = GAIN_EVENTS[-1] + 250e-9
    control = [f"tran 0.1n {stop:.6g} 0 0.5n", "wrdata gain.txt v(rail) v(att) v(vmid)"]
    return deck("attenuator gain, one event in each range", header, netlist, body, control)


def bits_deck(header, netlist):
    body = bits() + ["eattenuator attbase 0 vmid 0 1", "vsweep att attbase dc 0 ac 1"]
    filters = " ".join(f"v(x{SIDE[p]}{b}.f)" for p in POLARITIES for b in range(BITS))
    trips = " ".join(f"v(x{SIDE[p]}{b}.trip)" for p in POLARITIES for b in range(BITS))
    control = ["ac dec 40 10meg 3g", f"wrdata filter.txt v(att) {filters}",
               f"dc vsweep {-SWEEP:g} {SWEEP:g} {SWEEP_STEP:g}", f"wrdata sweep.txt v(att) v(vmid) {trips}"]
    return deck("filter and threshold of every bit", header, netlist, body, control)


def delay_deck(header, netlist, step_over, step_under):
    body = bits("attover", "attunder", "reset", count=1)
    for name, size in (("stepover", step_over), ("stepunder", -step_under)):
        body.append(f"v{name} {name} 0 pwl(0 0 {DELAY_STEP_AT:.6g} 0 {DELAY_STEP_AT + DELAY_EDGE:.6g} {size:.6g})")
    body += ["battover attover 0 v = v(vmid) + v(stepover)", "battunder attunder 0 v = v(vmid) + v(stepunder)",
             f"vreset reset 0 pwl(0 {{vdd}} {DELAY_RELEASE:.6g} {{vdd}} {DELAY_RELEASE + 1e-9:.6g} 0)"]
    control = [f"tran 0.02n {DELAY_STOP:.6g} 0 0.05n",
               "wrdata delay.txt v(vdda) v(vmid) v(xover0.f) v(xunder0.f) v(over0) v(under0)"]
    return deck("comparator delay of bit 1 of each polarity", header, netlist, body, control)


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


def model_deck(header, netlist, stimulus, parameters):
    lines = [f"model trip train, {stimulus.stem}", f".include {header}", f".include {netlist}",
             f".include {stimulus}", f".include {stimulus.parent / 'chip_model.sp'}"]
    lines += [f".param model_{name}={value:.6g}" for name, value in parameters.items()]
    lines += [f".param max_step={MODEL_MAX_STEP:.6g}", f".include {EVENTS}", ".end"]
    return "\n".join(lines) + "\n"


def transistor_deck(header, netlist, stimulus):
    lines = [f"transistor trip train, {stimulus.stem}", f".include {header}", f".include {netlist}",
             f".include {stimulus}", f".include {CHIP}", f".include {EVENTS}", ".end"]
    return "\n".join(lines) + "\n"


def stimulus_text(name, bench):
    stimuli.BENCHES[name] = lambda: bench
    return stimuli.deck_include(name)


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
    tau, fitted = fit_highpass(time, rail, att, GAIN_EVENTS[0], GAIN_FIT_SPAN)
    if fitted <= 0:
        raise BenchError(f"the attenuator inverts the rail (fitted ratio {fitted:.3f})")
    fine = peak_ratio(time, rail, att, GAIN_EVENTS[0], 1, tau)
    coarse = peak_ratio(time, rail, att, GAIN_EVENTS[1], 1, tau)
    return {"ratio_fine": fine, "ratio_coarse": coarse, "highpass_tau": tau}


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


def extract_delay(folder, threshold_over, threshold_under):
    wave = measure.load_wave(folder / "delay.txt")
    measure.need(wave, "time", "v(vdda)", "v(vmid)", "v(xover0.f)", "v(xunder0.f)", "v(over0)", "v(under0)")
    time, vmid = wave["time"], wave["v(vmid)"]
    delays = {}
    for polarity, threshold in ((1, threshold_over), (-1, threshold_under)):
        side = SIDE[polarity]
        crossing = rise_time(time, polarity * (wave[f"v(x{side}0.f)"] - vmid), threshold, DELAY_STEP_AT)
        output = rise_time(time, wave[f"v({side}0)"] - wave["v(vdda)"] / 2, 0.0, DELAY_STEP_AT)
        delays[side] = output - crossing
        if delays[side] <= 0:
            raise BenchError(f"the {side}shoot bit's output rises before its filter crosses the threshold")
    return delays


def delay_law(small, large, delay_small, delay_large):
    """Charge and fixed part of a delay that is fixed plus charge over overdrive, from two steps."""
    if not 0 < small < large:
        raise BenchError("the two overdrives must be positive and rising")
    charge = (delay_small - delay_large) / (1 / small - 1 / large)
    fixed = delay_large - charge / large
    if charge <= 0 or fixed < 0:
        raise BenchError(f"the delays {delay_small * 1e9:.2f} and {delay_large * 1e9:.2f} ns fit no charge and fixed delay")
    return charge, fixed


def model_trips(folder, polarity):
    bench = stimuli.bench(f"trip_fine_{SIDE[polarity]}")
    excursions, codes = event_codes(bench, measure.load_wave(folder / "wave.txt"), polarity)
    return measure.trip_points(excursions, codes)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or not Path(header).is_file() or not Path(netlist).is_file():
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and netlist")
    figures, cpu = {}, {}

    # block runs
    block = folder / "block"
    runs = [simulate(block, "gain", gain_deck(header, netlist), ["gain.txt"]),
            simulate(block, "bits", bits_deck(header, netlist), ["filter.txt", "sweep.txt"])]
    parameters = extract_attenuator(block)
    parameters.update(extract_bits(block))
    # the comparator's delay falls as its overdrive rises, so two steps give its charge and its fixed part
    delays = {}
    for overdrive in DELAY_OVERDRIVES:
        steps = [parameters[f"threshold_{side}0"] + overdrive for side in ("over", "under")]
        step = block / f"delay_{overdrive * 1e3:.0f}mv"
        runs.append(simulate(step, "delay", delay_deck(header, netlist, *steps), ["delay.txt"]))
        delays[overdrive] = extract_delay(step, parameters["threshold_over0"], parameters["threshold_under0"])
    laws = {side: delay_law(*DELAY_OVERDRIVES, *(delays[o][side] for o in DELAY_OVERDRIVES)) for side in SIDE.values()}
    parameters["comparator_charge"] = (laws["over"][0] + laws["under"][0]) / 2
    parameters["comparator_delay"] = (laws["over"][1] + laws["under"][1]) / 2
    cpu["block"] = sum(r.cpu for r in runs)
    for name, value in parameters.items():
        scale, unit = (1e9, "ns") if "tau" in name or "delay" in name else (1.0, "v" if "threshold" in name else "")
        if name == "comparator_charge":
            scale, unit = 1e9, "vns"
        figures[f"{name}_{unit}" if unit else name] = value * scale
    for overdrive, pair in delays.items():
        for side, delay in pair.items():
            figures[f"delay_{side}_{overdrive * 1e3:.0f}mv_ns"] = delay * 1e9

    # model trains
    chip = folder / "model"
    chip.mkdir(parents=True, exist_ok=True)
    (chip / "chip_model.sp").write_text(model_chip_text())
    model, cpu["model"] = {}, 0.0
    for polarity in POLARITIES:
        name = f"model_{SIDE[polarity]}"
        stimulus = chip / f"stim_{name}.sp"
        stimulus.write_text(stimuli.deck_include(f"trip_fine_{SIDE[polarity]}"))
        run = simulate(chip / name, name, model_deck(header, netlist, stimulus, parameters), ["wave.txt"])
        cpu["model"] += run.cpu
        model[polarity] = model_trips(run.folder, polarity)
        for bit, trip in enumerate(model[polarity], start=1):
            figures[f"model_{SIDE[polarity]}{bit}_v"] = trip

    # the short form prints the model's trips alone, for rows that a circuit fault must move
    if "--trips-only" in sys.argv[1:]:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0

    # transistor trains
    errors, misses = [], []
    for polarity in POLARITIES:
        side = SIDE[polarity]
        values = grid(polarity)
        bit_windows = windows(values, model[polarity])
        name = f"transistor_{side}"
        slots, indices = window_slots(polarity, values, bit_windows)
        bench = stimuli.Bench(name, slots, end_when_set=polarity)
        train = folder / name
        train.mkdir(parents=True, exist_ok=True)
        stimulus = train / "stimulus.sp"
        stimulus.write_text(stimulus_text(name, bench))
        run = simulate(train, name, transistor_deck(header, netlist, stimulus), ["wave.txt"])
        cpu[name] = run.cpu
        excursions, codes = event_codes(bench, measure.load_wave(train / "wave.txt"), polarity)
        for line in measure.event_lines(excursions, codes):
            print(f"{side}shoot {line}")
        results = window_trips(excursions, codes, indices, bit_windows)
        side_errors, side_misses = compare(side, model[polarity], results)
        errors += side_errors
        misses += side_misses
        for bit, ((trip, _), error) in enumerate(zip(results, side_errors), start=1):
            if trip is not None:
                figures[f"transistor_{side}{bit}_v"] = trip
                figures[f"error_{side}{bit}_pct"] = error

    for line in misses:
        print(line)
    for name, value in cpu.items():
        figures[f"cpu_{name}_s"] = value
    figures["trip_error_pct"] = worst(errors)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, OSError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
