import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import gdstk
import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "layout"))
import measure  # noqa: E402
import plot_att  # noqa: E402
import stimuli  # noqa: E402

CONFIG = "ledgewatch"
LIMITS = ROOT / "signoff" / "ledgewatch.limits.toml"
CORNERS = ("tt", "slow", "fast")
CORNER_COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}
TRAINS = {
    ("fine", "over"): "trip_fine_over",
    ("fine", "under"): "trip_fine_under",
    ("coarse", "over"): "trip_coarse_over",
    ("coarse", "under"): "trip_coarse_under",
}
EVENT_LINE = re.compile(r"event (\d+)(?: bit [1-4] index \d+)? excursion (\d+\.\d+) code ([01]{4})")
RELEASE_LINE = re.compile(r"reset falls at (\S+) us with vdda (\S+) V")
SAMPLE_FOLDER = re.compile(r"([a-z_]+?)_sample_(\d+)")
RECORD_COLUMNS = ("frequency_mhz", "range", "polarity", "bit1_v", "bit2_v", "bit3_v", "bit4_v")
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
DPI = 100
TRIP_ROW = re.compile(r"(fine|coarse)_(over|under)_(\d)")
NETLISTS = {CONFIG: "whole circuit", "att": "att extracted", "obit": "obit extracted"}
# function_tt judges the function bench's figure at tt alone, which the function row already holds
REPEATED_ROWS = ("function_tt",)
RANGE_HOLD_US = 0.4
PARAMETERS = {
    "latency": "Latch time after the first peak, latest bit, events of 1.3 times each nominal trip",
    "ripple": "Bits set by 1 MHz ripple of 100 mV amplitude, both ranges",
    "powerup": "Bits set by a 10 us joint ramp of VDDA, the rail and VREF with CLR low",
    "startup": "Leading-polarity bits set by 1.3 V events of each polarity after the ramp",
    "spike": "Bits at or above bit k set by a 0.5 ns spike of 1.5 times bit k's nominal trip, both ranges",
    "bubble": "Codes that are not thermometer codes, 16 amplitude steps per polarity and range",
    "overstress": "Largest voltage between two terminals of a transistor on ATT, B or a filter node, "
                  "2.5 V excursions",
    "overstress_any": "Largest voltage between two terminals of any transistor, 2.5 V excursions",
    "filter_loss": "Loss of the 20 MHz first peak through the mirror filter of bit 1",
    "stability_bias": "Phase margin of the reference loop",
    "stability_filter_over": "Phase margin of the overshoot mirror filter",
    "stability_filter_under": "Phase margin of the undershoot mirror filter",
    "stability_servo_over": "Phase margin of the overshoot offset servo",
    "stability_servo_under": "Phase margin of the undershoot offset servo",
    "supply_current": "VDDA current, idle",
    "function": "Wrong code bits over a fixed event sequence with range changes",
    "model_agreement": "Largest difference between the model's and the transistors' fine trip points",
    "att_overstress": "Largest voltage between two terminals of a transistor of the attenuator on ATT or B, "
                      "2.5 V excursions",
    "obit_filter_loss": "Loss of the 20 MHz first peak through the mirror filter of the overshoot bit",
    "release": "Fall of RST after the start of the 10 us power-up ramp",
    "release_vdda": "VDDA at the fall of RST",
    "range_hold": "Set-path hold after a RANGE edge",
}


class PlotError(Exception):
    pass


def read_events(path):
    """Excursions and codes of a trip search or train from the event lines of its post.log."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    excursions, codes = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.startswith("event"):
            continue
        match = EVENT_LINE.fullmatch(line.strip())
        if match is None:
            raise PlotError(f"{path}:{number}: unreadable event line '{line}'")
        if int(match[1]) != len(codes):
            raise PlotError(f"{path}:{number}: event {match[1]} follows {len(codes)} events")
        excursions.append(float(match[2]))
        codes.append(tuple(int(bit) for bit in match[3]))
    if not codes:
        raise PlotError(f"{path}: no event lines")
    return excursions, codes


def corner_order(name):
    corner, sample = name
    rank = CORNERS.index(corner) if corner in CORNERS else len(CORNERS)
    return rank, corner, sample


def sample_folders(folder):
    """Run folders of a bench as {(corner, sample): path}, sample 0 for a nominal run."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder")
    found = {}
    for path in folder.iterdir():
        if not path.is_dir():
            continue
        match = SAMPLE_FOLDER.fullmatch(path.name)
        key = (match[1], int(match[2])) if match else (path.name, 0)
        found[key] = path
    if not found:
        raise PlotError(f"{folder}: holds no run folder")
    return {key: found[key] for key in sorted(found, key=corner_order)}


def trip_windows():
    """Limits of each trip row as {(range, polarity, bit): (least, greatest)} from the locked limits."""
    rows = tomllib.loads(LIMITS.read_text()).get("spec", [])
    windows = {}
    for row in rows:
        match = re.fullmatch(r"(fine|coarse)_(over|under)_(\d)", row["name"])
        if match:
            windows[(match[1], match[2], int(match[3]))] = (row["min"], row["max"])
    return windows


def plot_transfer(spec, target):
    windows = trip_windows()
    unread = []
    figure, axes = plt.subplots(1, 2, figsize=(10, 4.2))
    for panel, scale in zip(axes, ("fine", "coarse")):
        for bit in range(1, 5):
            if (scale, "over", bit) in windows:
                least, greatest = windows[(scale, "over", bit)]
                panel.fill_between([least, greatest], bit - 1, bit, color="0.88", zorder=0)
        for polarity, style in (("over", "-"), ("under", "--")):
            bench = TRAINS[(scale, polarity)]
            for (corner, sample), folder in sample_folders(spec / bench).items():
                try:
                    excursions, codes = read_events(folder / "post.log")
                except PlotError as error:
                    unread.append(str(error))
                    continue
                # a search runs its events in any order, so they are drawn by excursion
                excursions, codes = zip(*sorted(zip(excursions, codes)))
                levels = [sum(code) for code in codes]
                label = f"{polarity}shoot, {corner}" if sample <= 1 else None
                panel.step(excursions, levels, where="post", linestyle=style, linewidth=0.9,
                           color=CORNER_COLOURS.get(corner, "tab:green"), alpha=0.8, label=label)
                bubbles = [(x, y) for x, y, code in zip(excursions, levels, codes) if not measure.is_thermometer(code)]
                if bubbles:
                    panel.plot(*zip(*bubbles), "x", color="magenta", markersize=6)
        panel.set_title(f"{scale} range")
        panel.set_xlabel("first-peak excursion at RAIL (V)")
        panel.set_yticks(range(5))
        panel.grid(alpha=0.3)
    axes[0].set_ylabel("bits set")
    axes[1].legend(fontsize=7, loc="lower right")
    save(figure, target)
    # a stopped run leaves the others worth plotting, but the plot is then incomplete
    if unread:
        raise PlotError(f"{target.name} lacks {len(unread)} runs: " + "; ".join(unread))


def plot_filter(spec, target):
    figure, (response, transient) = plt.subplots(1, 2, figsize=(10, 4.2))
    bench = stimuli.bench("filter")
    overshoot = next(index for index, slot in measure.ring_slots(bench) if slot.excursion > 0)
    start = bench.start(overshoot)
    for (corner, _), folder in sample_folders(spec / "filter").items():
        colour = CORNER_COLOURS.get(corner, "tab:green")
        ac = load(folder / "filter_ac.txt", "frequency", "v(xchip.att)", "v(xchip.xover0.f)", "v(xchip.xunder0.f)")
        for node, style, side in (("v(xchip.xover0.f)", "-", "overshoot"), ("v(xchip.xunder0.f)", "--", "undershoot")):
            gain = 20 * np.log10(np.abs(ac[node] / ac["v(xchip.att)"]))
            response.semilogx(ac["frequency"], gain, style, color=colour, label=f"{side}, {corner}")
        wave = load(folder / "wave.txt", "time", "v(xchip.att)", "v(xchip.xover0.f)")
        time = wave["time"]
        shown = (time >= start - 5e-9) & (time <= start + 60e-9)
        baseline = measure.value_at(time, wave["v(xchip.att)"], start)
        for node, style in (("v(xchip.att)", "-"), ("v(xchip.xover0.f)", "--")):
            transient.plot((time[shown] - start) * 1e9, (wave[node][shown] - baseline) * 1e3, style, color=colour,
                           linewidth=0.9, label=f"{'ATT' if node.endswith('att)') else 'F'}, {corner}")
    response.axvline(stimuli.RING_HZ, color="0.5", linewidth=0.8)
    response.set_ylim(-20, 2)
    response.set_xlabel("frequency (Hz)")
    response.set_ylabel("F / ATT (dB)")
    response.set_title("bit 1 filter response")
    response.legend(fontsize=7)
    response.grid(alpha=0.3, which="both")
    transient.set_xlabel("time from event start (ns)")
    transient.set_ylabel("departure from ATT at rest (mV)")
    transient.set_title("overshoot bit 1, 20 MHz event")
    transient.legend(fontsize=7)
    transient.grid(alpha=0.3)
    save(figure, target)


def latched_slot(bench):
    """The fine-range overshoot event for bit 4, whose latch shows the whole code."""
    for index, slot in measure.ring_slots(bench):
        if slot.excursion > 0 and not slot.coarse and slot.bit == 4:
            return index, slot
    raise PlotError(f"bench {bench.name} has no fine overshoot event for bit 4")


def plot_event(spec, target):
    bench = stimuli.bench("latency")
    index, slot = latched_slot(bench)
    code = measure.OVER[slot.bit - 1]
    wave = load(spec / "latency" / "tt" / "wave.txt", "time", "v(rail)", "v(xchip.att)", "v(xchip.rst)", code)
    time = wave["time"]
    start = bench.start(index)
    _, peak = measure.first_peak(time, wave["v(rail)"], start, 1)
    rise = measure.first_rise(wave, code, start, start + stimuli.READ_AT)
    shown = (time >= start - 20e-9) & (time <= start + stimuli.CLEAR_AT + stimuli.CLEAR_WIDTH + 20e-9)
    nanoseconds = (time[shown] - start) * 1e9
    traces = (("v(rail)", "RAIL (V)"), ("v(xchip.att)", "ATT (V)"), ("v(xchip.rst)", "RST (V)"),
              (code, f"OVER[{slot.bit - 1}] (V)"))
    figure, axes = plt.subplots(len(traces), 1, figsize=(8, 6.5), sharex=True)
    for panel, (node, label) in zip(axes, traces):
        panel.plot(nanoseconds, wave[node][shown], color="black", linewidth=0.9)
        panel.set_ylabel(label, fontsize=8)
        panel.grid(alpha=0.3)
        panel.axvline((peak - start) * 1e9, color="tab:blue", linewidth=0.8)
        if rise is not None:
            panel.axvline((rise - start) * 1e9, color="tab:red", linewidth=0.8)
    latch = "never latched" if rise is None else f"latched {(rise - peak) * 1e9:.1f} ns after the first peak"
    axes[0].set_title(f"latency bench at tt, {slot.excursion:.2f} V fine-range overshoot event, {latch}", fontsize=9)
    axes[-1].set_xlabel("time from event start (ns)")
    save(figure, target)


def read_record(path):
    """Trips against ringing frequency as {(range, polarity, bit): (frequencies, trips)}, sorted by frequency.
    A bit that never set reads none in the record and 9.99 here."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file; make record-frequency writes it")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [c for c in RECORD_COLUMNS if c not in (reader.fieldnames or [])]
        if missing:
            raise PlotError(f"{path}: lacks the columns {', '.join(missing)}")
        points = {}
        for number, row in enumerate(reader, start=2):
            if row["range"] not in ("fine", "coarse") or row["polarity"] not in ("over", "under"):
                raise PlotError(f"{path}:{number}: unknown range or polarity in {row}")
            try:
                frequency = float(row["frequency_mhz"])
                trips = [measure.NEVER_SET if row[f"bit{bit}_v"] == "none" else float(row[f"bit{bit}_v"])
                         for bit in range(1, 5)]
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{number}: unreadable row {row}") from None
            if not all(math.isfinite(value) for value in [frequency] + trips) or frequency <= 0:
                raise PlotError(f"{path}:{number}: frequency or trip out of range")
            for bit, trip in enumerate(trips, start=1):
                points.setdefault((row["range"], row["polarity"], bit), []).append((frequency, trip))
    if not points:
        raise PlotError(f"{path}: no rows")
    return {key: tuple(np.array(column) for column in zip(*sorted(values))) for key, values in points.items()}


def plot_frequency(path, target):
    record = read_record(path)
    figure, axes = plt.subplots(1, 2, figsize=(10, 4.2))
    colours = ("tab:blue", "tab:orange", "tab:green", "tab:red")
    unset = 0
    for panel, scale in zip(axes, ("fine", "coarse")):
        for (range_, polarity, bit), (frequencies, trips) in sorted(record.items()):
            if range_ != scale:
                continue
            latched = trips < measure.NEVER_SET
            unset += int(np.count_nonzero(~latched))
            panel.semilogx(frequencies[latched], trips[latched], "-o" if polarity == "over" else "--s",
                           color=colours[bit - 1], markersize=3, linewidth=0.9, label=f"{polarity}shoot bit {bit}")
        panel.axvline(stimuli.RING_HZ / 1e6, color="0.5", linewidth=0.8)
        panel.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
        panel.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        panel.set_xticks([5, 10, 20, 50, 100])
        panel.legend(fontsize=7, ncol=2)
        panel.set_title(f"{scale} range, model")
        panel.set_xlabel("ringing frequency (MHz)")
        panel.grid(alpha=0.3, which="both")
    axes[0].set_ylabel("trip, first-peak excursion at RAIL (V)")
    save(figure, target)
    if unset:
        print(f"{path}: {unset} points never set a bit and are left out of the plot")


def plot_layout(source, target):
    if plot_att.main(["plot_att", str(source), str(target)]) != 0:
        raise PlotError(f"{source}: no layout plot")
    plt.close("all")
    cell = gdstk.read_gds(str(source)).top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{cell.name}: {x1 - x0:.2f} um x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


def load(path, *names):
    try:
        wave = measure.load_wave(path)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    try:
        measure.need(wave, *names)
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None
    return wave


def save(figure, target):
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def read_values(path):
    """Rows of a values.csv as (row, corner, sample, value, unit, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != VALUE_COLUMNS:
            raise PlotError(f"{path}: columns are {reader.fieldnames}, not {', '.join(VALUE_COLUMNS)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            match = re.fullmatch(r"(\S+)(?: sample (\d+))?", row["where"] or "")
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{number}: unreadable value '{row['value']}'") from None
            if match is None or not math.isfinite(value):
                raise PlotError(f"{path}:{number}: unreadable row {row}")
            rows.append((row["row"], match[1], int(match[2] or 0), value, row["unit"], row["netlist"]))
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def spread(rows, corner, prefix="fine_under"):
    """Mean, sample sigma and count of each bit's trip over the corner's mismatch samples, as {bit: (mean,
    sigma, count)}, and bit 1's distance from its row's minimum in sigma."""
    windows = trip_windows()
    result = {}
    for bit in range(1, 5):
        values = [value for row, where, sample, value, _, _ in rows
                  if row == f"{prefix}_{bit}" and where == corner and sample > 0]
        if len(values) < 2:
            raise PlotError(f"{prefix}_{bit} has {len(values)} samples at {corner}, fewer than two")
        if any(value >= measure.NEVER_SET for value in values):
            raise PlotError(f"{prefix}_{bit} has a sample that never set")
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
        result[bit] = (mean, sigma, len(values))
    scale, polarity = prefix.split("_")
    least = windows[(scale, polarity, 1)][0]
    mean, sigma, _ = result[1]
    margin = (mean - least) / sigma if sigma > 0 else math.inf
    return result, margin


def characteristics(rows):
    """Least, typical and greatest of each row over corners and samples, typical being the mean at tt."""
    table = {}
    for name, corner, _, value, unit, netlist in rows:
        entry = table.setdefault(name, {"values": [], "typical": [], "unit": unit, "netlist": set()})
        entry["values"].append(value)
        entry["netlist"].add(netlist)
        if corner == "tt":
            entry["typical"].append(value)
    return {name: (min(e["values"]), float(np.mean(e["typical"])) if e["typical"] else None, max(e["values"]),
                   e["unit"], "/".join(sorted(e["netlist"])))
            for name, e in table.items()}


def read_release(path):
    """Time in us and VDDA in V at the fall of RST, from the powerup bench's post.log."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    matches = RELEASE_LINE.findall(path.read_text())
    if len(matches) != 1:
        raise PlotError(f"{path}: {len(matches)} reset lines, not one")
    try:
        return float(matches[0][0]), float(matches[0][1])
    except ValueError:
        raise PlotError(f"{path}: unreadable reset line") from None


def pulse_widths(time, values, threshold):
    """Widths of the complete high pulses of a signal about a threshold, each edge interpolated."""
    above = values > threshold
    edges = np.nonzero(above[:-1] != above[1:])[0]
    crossings = [time[i] + (time[i + 1] - time[i]) * (threshold - values[i]) / (values[i + 1] - values[i])
                 for i in edges]
    transitions = [(t, bool(above[i + 1])) for t, i in zip(crossings, edges)]
    widths = [fall - rise for (rise, up), (fall, down) in zip(transitions, transitions[1:]) if up and not down]
    if not widths:
        raise PlotError("the signal has no complete high pulse")
    return widths


def locked_rows():
    """Locked rows of the whole circuit and the drawn blocks as {name: (configuration, row)}, in their order."""
    rows = {}
    for config in NETLISTS:
        path = ROOT / "signoff" / f"{config}.limits.toml"
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows[row["name"]] = (config, row)
    return rows


def parameter(name):
    match = TRIP_ROW.fullmatch(name)
    if match:
        pin = "OVER" if match[2] == "over" else "UNDER"
        return f"Trip point of {pin}[{int(match[3]) - 1}], {match[1]} range"
    if name not in PARAMETERS:
        raise PlotError(f"row {name} has no parameter text in doc/plots.py")
    return PARAMETERS[name]


def limit_text(row):
    least, greatest = row.get("min"), row.get("max")
    if least is not None and greatest is not None:
        return f"{least:g}" if least == greatest else f"{least:g} to {greatest:g}"
    return f"at least {least:g}" if least is not None else f"at most {greatest:g}"


def number(value):
    return "" if value is None else f"{value:.4g}"


def bench_rows(spec):
    """Power-up release and range hold, over the corners, in the form of characteristics()."""
    releases, supplies, holds = [], [], []
    for (corner, _), folder in sample_folders(spec / "powerup").items():
        release, vdda = read_release(folder / "post.log")
        releases.append((corner, release))
        supplies.append((corner, vdda))
    for (corner, _), folder in sample_folders(spec / "function").items():
        wave = load(folder / "wave.txt", "time", "v(vdda)", "v(xchip.blk)")
        half = float(np.median(wave["v(vdda)"])) / 2
        holds += [(corner, width * 1e6) for width in pulse_widths(wave["time"], wave["v(xchip.blk)"], half)]
    rows = {}
    for name, values, unit, bound in (("release", releases, "us", ""), ("release_vdda", supplies, "V", ""),
                                      ("range_hold", holds, "us", f"at least {RANGE_HOLD_US:g}")):
        numbers = [value for _, value in values]
        typical = [value for corner, value in values if corner == "tt"]
        rows[name] = (min(numbers), float(np.mean(typical)) if typical else None, max(numbers), unit, bound)
    return rows


def characteristics_table(run):
    """The datasheet's table of characteristics in reStructuredText, from a run's values.csv files."""
    measured = {}
    for config in NETLISTS:
        for name, entry in characteristics(read_values(run / config / "spec" / "values.csv")).items():
            measured[(config, name)] = entry
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 40 9 9 9 14 6 13", ""]
    cells = [("Parameter", "Least", "Typical", "Greatest", "Limit", "Unit", "Netlist")]
    locked = locked_rows()
    for name, (config, row) in locked.items():
        if name.endswith("_tight") or name in REPEATED_ROWS:
            continue
        limit = limit_text(row)
        if f"{name}_tight" in locked:
            limit += f", stretch {limit_text(locked[f'{name}_tight'][1])}"
        if (config, name) in measured:
            least, typical, greatest, unit, _ = measured[(config, name)]
            cells.append((parameter(name), number(least), number(typical), number(greatest), limit, unit,
                          NETLISTS[config]))
        else:
            cells.append((parameter(name), "not measured", "", "", limit, row.get("unit", ""), NETLISTS[config]))
    for name, (least, typical, greatest, unit, limit) in bench_rows(run / CONFIG / "spec").items():
        cells.append((parameter(name), number(least), number(typical), number(greatest), limit, unit,
                      NETLISTS[CONFIG]))
    for row in cells:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return "\n".join(lines) + "\n"


def write_characteristics(run, target):
    text = ".. generated by doc/plots.py from the run's tables; run make plots to rewrite it\n\n" + characteristics_table(run)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)


def main(arguments):
    parser = argparse.ArgumentParser(description="plots of the datasheet from a signoff run")
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff"), help="folder of the run")
    parser.add_argument("--layout", help="folder of att.gds and obit.gds, by default beside the run")
    parser.add_argument("--records", default=str(ROOT / "build" / "records"),
                        help="folder of the model's records, which CI does not make")
    parser.add_argument("--output", default=str(ROOT / "doc"), help="folder of the plots")
    parser.add_argument("--spread", metavar="CORNER",
                        help="print the mean and sigma of the fine undershoot trips at CORNER from the run's values.csv")
    options = parser.parse_args(arguments)
    run = Path(options.run)
    if options.spread:
        try:
            bits, margin = spread(read_values(run / "spec" / "values.csv"), options.spread)
        except (PlotError, KeyError) as error:
            print(f"spread: {error}", file=sys.stderr)
            return 1
        for bit, (mean, sigma, count) in bits.items():
            print(f"fine undershoot bit {bit}: mean {mean:.4f} V, sigma {sigma * 1e3:.1f} mV, {count} samples")
        print(f"bit 1 lies {margin:.2f} sigma above its row's minimum")
        return 0
    layout = Path(options.layout) if options.layout else run.parent / "layout"
    records = Path(options.records)
    output = Path(options.output)
    spec = run / CONFIG / "spec"
    steps = [
        ("trip transfer", lambda: plot_transfer(spec, output / "trip_transfer.png")),
        ("filter response", lambda: plot_filter(spec, output / "filter_response.png")),
        ("latched event", lambda: plot_event(spec, output / "latched_event.png")),
        ("trips against frequency", lambda: plot_frequency(records / "frequency.csv", output / "trip_frequency.png")),
        ("att layout", lambda: plot_layout(layout / "att.gds", output / "att_layout.png")),
        ("obit layout", lambda: plot_layout(layout / "obit.gds", output / "obit_layout.png")),
        ("characteristics", lambda: write_characteristics(run, output / "characteristics.rst")),
    ]
    failed = []
    for name, step in steps:
        try:
            step()
        except (PlotError, measure.MeasureError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"not made: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
