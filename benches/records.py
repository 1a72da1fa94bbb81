import csv
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import stimuli  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
OUTPUT = ROOT / "build" / "records"
MODEL = ROOT / "build" / "model" / "ledgewatch.osdi"

VDD = 3.3
VRAIL = 3.3
VREF = 1.2
FIRST_SLOT = 500e-9
SHORTEST_SLOT = 250e-9
SLOT_DECAYS = 5
READ_BEFORE_END = 55e-9
CLEAR_BEFORE_END = 50e-9
CLEAR_WIDTH = 20e-9
EDGE = 1e-9
STEPS_PER_PERIOD = 100
LONGEST_STEP = 0.5e-9

TRANSFER_STEP = 1.01
TRANSFER_SPAN = (0.15, 1.4)
FREQUENCY_STEP = 1.02
FREQUENCY_SPAN = (0.15, 3.0)
FREQUENCIES = (5e6, 7e6, 10e6, 14e6, 20e6, 28e6, 40e6, 56e6, 80e6, 100e6)
POLARITY_NAMES = {1: "over", -1: "under"}


class RecordError(Exception):
    pass


@dataclass(frozen=True)
class Train:
    """Events of one polarity and range at one ringing frequency, cleared between events. The decay time
    scales as 1/frequency, so every event rings for the same number of cycles as the 20 MHz stimulus."""
    name: str
    polarity: int
    coarse: bool
    excursions: tuple
    frequency: float = stimuli.RING_HZ

    @property
    def decay(self):
        return stimuli.RING_DECAY * stimuli.RING_HZ / self.frequency

    @property
    def slot(self):
        return max(SHORTEST_SLOT, SLOT_DECAYS * self.decay)

    def start(self, index):
        return FIRST_SLOT + index * self.slot

    def read_at(self, index):
        return self.start(index) + self.slot - READ_BEFORE_END

    @property
    def stop(self):
        return self.start(len(self.excursions)) - CLEAR_BEFORE_END + CLEAR_WIDTH + 2 * EDGE

    @property
    def max_step(self):
        return min(LONGEST_STEP, 1 / (STEPS_PER_PERIOD * self.frequency))


def stepped(low, high, step):
    values = [low]
    while values[-1] < high:
        values.append(values[-1] * step)
    return tuple(values)


def range_name(coarse):
    return "coarse" if coarse else "fine"


def stimulus_lines(train):
    amplitude, clear = [(0.0, 0.0)], [(0.0, 1.0), (FIRST_SLOT - 100e-9, 1.0), (FIRST_SLOT - 100e-9 + EDGE, 0.0)]
    previous = 0.0
    for index, excursion in enumerate(train.excursions):
        start = train.start(index)
        value = train.polarity * excursion / stimuli.PEAK_FACTOR
        amplitude += [(start - 1e-9, previous), (start - 0.5e-9, value)]
        previous = value
        falls = start + train.slot - CLEAR_BEFORE_END
        clear += [(falls, 0.0), (falls + EDGE, 1.0), (falls + CLEAR_WIDTH, 1.0), (falls + CLEAR_WIDTH + EDGE, 0.0)]
    level = "{vdd}" if train.coarse else "0"
    return [f".param vdd={VDD} vrail={VRAIL} vref={VREF}",
            f".param first_slot={FIRST_SLOT:.6g} slot_period={train.slot:.6g}",
            "vamplitude amplitude 0 pwl(", stimuli.pwl_text(amplitude), "+ )",
            "vclearsource clearsource 0 pwl(", stimuli.pwl_text(clear, "vdd"), "+ )",
            f"vrangesource rangesource 0 {level}",
            "vspike spike 0 0",
            "vripple ripple 0 0",
            "vramp ramp 0 1"]


def deck_text(train, folder):
    outputs = " ".join(measure.OVER + measure.UNDER)
    lines = [f"record {train.name}"] + stimulus_lines(train)
    lines += [f".include {BENCHES / 'lib' / 'chip_model.sp'}",
              "* these follow the include, since the last value of a parameter wins",
              f".param ring_frequency={train.frequency:.6g} ring_decay={train.decay:.6g}",
              ".control",
              "set num_threads=1",
              f"tran 0.1n {train.stop:.6g} 0 {train.max_step:.6g}",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {folder / 'wave.txt'} v(rail) v(vdda) {outputs}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(train):
    if not MODEL.is_file():
        raise RecordError(f"{MODEL} is missing; run make model")
    folder = OUTPUT / "runs" / train.name
    folder.mkdir(parents=True, exist_ok=True)
    wave_file = folder / "wave.txt"
    wave_file.unlink(missing_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(deck_text(train, folder))

    # chip_model.sp loads the model by a path relative to benches, which ngspice resolves from its working folder
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=BENCHES, capture_output=True, text=True)
    except OSError as error:
        raise RecordError(f"ngspice does not start: {error}") from None
    (folder / "log.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RecordError(f"ngspice stopped with status {result.returncode} on {train.name}, see {folder / 'log.txt'}")
    wave = measure.load_wave(wave_file)
    if wave["time"][-1] < train.stop * (1 - 1e-9):
        raise RecordError(f"{train.name} ended at {wave['time'][-1] * 1e6:.3f} us, before {train.stop * 1e6:.3f} us")
    return wave


def first_peak(time, values, start, polarity, span):
    """Largest departure in the given polarity within span after start, from the value at start."""
    baseline = measure.value_at(time, values, start)
    selected = measure.window(time, start, start + span)
    departure = polarity * (values[selected] - baseline)
    times = time[selected]
    index = int(np.argmax(departure))
    if 0 < index < len(departure) - 1:
        a, b, c = np.polyfit(times[index - 1:index + 2] - times[index], departure[index - 1:index + 2], 2)
        if a < 0:
            return float(c - b * b / (4 * a))
    return float(departure[index])


def read_events(train, wave):
    """First-peak excursion at the rail pin and the code of the train's polarity, for every event."""
    measure.need(wave, "time", "v(rail)")
    names = measure.code_names(train.polarity)
    excursions, codes = [], []
    for index in range(len(train.excursions)):
        excursions.append(first_peak(wave["time"], wave["v(rail)"], train.start(index), train.polarity,
                                     0.5 / train.frequency))
        codes.append(measure.bits_at(wave, names, train.read_at(index)))
    return excursions, codes


@dataclass
class Summary:
    trips: list
    bubbles: list
    drops: list
    missed: list
    unresolved: list

    @property
    def failures(self):
        return len(self.bubbles) + len(self.drops) + len(self.missed) + len(self.unresolved)


def summarize(excursions, codes):
    """Each bit's trip as the first excursion that sets it, or None. A bubble is an event whose code is no
    thermometer code, a drop an event where a bit is clear above its own trip, a missed bit one that no
    event sets, and an unresolved bit one that the train's first event sets already."""
    if not codes or len(excursions) != len(codes):
        raise RecordError(f"{len(excursions)} excursions and {len(codes)} codes")
    if any(e <= 0 for e in excursions) or any(b <= a for a, b in zip(excursions, excursions[1:])):
        raise RecordError("the excursions are not positive and rising")
    width = len(codes[0])
    if any(len(code) != width or any(b not in (0, 1) for b in code) for code in codes):
        raise RecordError("the codes are not all of one width and made of bits")
    trips, drops, missed, unresolved = [], [], [], []
    for bit in range(width):
        hits = [i for i, code in enumerate(codes) if code[bit]]
        if not hits:
            trips.append(None)
            missed.append(bit)
            continue
        trips.append(excursions[hits[0]])
        if hits[0] == 0:
            unresolved.append(bit)
        drops += [(i, bit) for i in range(hits[0], len(codes)) if not codes[i][bit]]
    bubbles = [i for i, code in enumerate(codes) if not measure.is_thermometer(code)]
    return Summary(trips, bubbles, sorted(drops), missed, unresolved)


def failure_lines(name, summary):
    lines = [f"{name}: bubble at event {i}" for i in summary.bubbles]
    lines += [f"{name}: bit {bit + 1} clear at event {i}, above its trip" for i, bit in summary.drops]
    lines += [f"{name}: bit {bit + 1} never set" for bit in summary.missed]
    lines += [f"{name}: bit {bit + 1} set by the first event, trip below the span" for bit in summary.unresolved]
    return lines


def trip_text(value):
    return "none" if value is None else f"{value:.4f}"


def record_transfer():
    rows, table, failures = [], [], []
    for coarse in (False, True):
        scale = 2.0 if coarse else 1.0
        excursions = stepped(TRANSFER_SPAN[0] * scale, TRANSFER_SPAN[1] * scale, TRANSFER_STEP)
        for polarity in (1, -1):
            name = f"transfer_{range_name(coarse)}_{POLARITY_NAMES[polarity]}"
            train = Train(name, polarity, coarse, excursions)
            measured, codes = read_events(train, simulate(train))
            summary = summarize(measured, codes)
            flagged = {i: "bubble" for i in summary.bubbles}
            for i, _ in summary.drops:
                flagged.setdefault(i, "drop")
            for i, (excursion, code) in enumerate(zip(measured, codes)):
                text = "".join(map(str, code))
                print(f"{name} event {i} excursion {excursion:.4f} code {text} {flagged.get(i, '')}".rstrip())
                rows.append([range_name(coarse), POLARITY_NAMES[polarity], i, f"{excursion:.5f}", text,
                             flagged.get(i, "")])
            table.append([range_name(coarse), POLARITY_NAMES[polarity]] + [trip_text(t) for t in summary.trips]
                         + [len(summary.bubbles), len(summary.drops)])
            failures += failure_lines(name, summary)
    write_csv(OUTPUT / "transfer.csv", ["range", "polarity", "event", "excursion_v", "code", "flag"], rows)
    print_table(["range", "polarity", "bit1_v", "bit2_v", "bit3_v", "bit4_v", "bubbles", "drops"], table)
    return failures


def record_frequency():
    rows, failures = [], []
    for frequency in FREQUENCIES:
        for coarse in (False, True):
            scale = 2.0 if coarse else 1.0
            excursions = stepped(FREQUENCY_SPAN[0] * scale, FREQUENCY_SPAN[1] * scale, FREQUENCY_STEP)
            for polarity in (1, -1):
                name = f"frequency_{frequency / 1e6:g}mhz_{range_name(coarse)}_{POLARITY_NAMES[polarity]}"
                train = Train(name, polarity, coarse, excursions, frequency)
                summary = summarize(*read_events(train, simulate(train)))
                rows.append([f"{frequency / 1e6:g}", range_name(coarse), POLARITY_NAMES[polarity]]
                            + [trip_text(t) for t in summary.trips])
                failures += failure_lines(name, summary)
    header = ["frequency_mhz", "range", "polarity", "bit1_v", "bit2_v", "bit3_v", "bit4_v"]
    write_csv(OUTPUT / "frequency.csv", header, rows)
    print_table(header, rows)
    return failures


def write_csv(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def print_table(header, rows):
    widths = [max(len(str(x)) for x in column) for column in zip(header, *rows)]
    for row in [header] + rows:
        print("  ".join(str(x).rjust(w) for x, w in zip(row, widths)))


RECORDS = {"transfer": record_transfer, "frequency": record_frequency}


def main(argv):
    if len(argv) != 2 or argv[1] not in RECORDS:
        print(f"usage: records.py {{{'|'.join(RECORDS)}}}", file=sys.stderr)
        return 2
    try:
        failures = RECORDS[argv[1]]()
    except (RecordError, measure.MeasureError) as error:
        print(f"record {argv[1]}: {error}", file=sys.stderr)
        return 1
    for line in failures:
        print(line)
    print(f"record {argv[1]}: {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
