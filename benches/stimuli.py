import math
import sys
from dataclasses import dataclass
from pathlib import Path

PERIOD = 250e-9
FIRST_SLOT = 500e-9
RING_HZ = 20e6
RING_DECAY = 50e-9
READ_AT = 195e-9
CLEAR_AT = 200e-9
CLEAR_WIDTH = 20e-9
SPIKE_AT = 10e-9
SPIKE_WIDTH = 0.5e-9
EDGE = 1e-9
STEP = 1.04
RANGE_PAUSE = 8
FINE_TRIPS = (0.25, 0.5, 0.75, 1.0)
COARSE_TRIPS = (0.5, 1.0, 1.5, 2.0)

# first peak of sin(w t) exp(-t/tau) per unit amplitude, for w tau = 2 pi
PEAK_FACTOR = math.sin(math.atan(2 * math.pi * RING_HZ * RING_DECAY)) * math.exp(
    -math.atan(2 * math.pi * RING_HZ * RING_DECAY) / (2 * math.pi * RING_HZ * RING_DECAY))


@dataclass(frozen=True)
class Slot:
    excursion: float = 0.0
    kind: str = "quiet"
    coarse: bool = False
    clear: bool = True
    bit: int = 0
    switch_at: float = -1.0
    ripple: float = 0.0


@dataclass
class Bench:
    name: str
    slots: list
    ramp: float = 0.0
    clear_at_start: bool = True
    max_step: float = 5e-9
    trtol: float = 7.0
    # a 2 fF logic node swinging 3.3 V holds less than the default 1e-14 C, so the truncation error of the
    # bit cells' decision chain would not limit the step
    chgtol: float = 1e-16
    # polarity whose four bits end the run once all are set and read, 0 to run the whole table
    end_when_set: int = 0

    def start(self, index):
        return FIRST_SLOT + self.ramp + index * PERIOD

    @property
    def stop(self):
        # the run ends at the last slot's clear, after its read, since two runs stopped at the slot counter's
        # wrap at the very end
        return self.start(len(self.slots) - 1) + CLEAR_AT


def trips(coarse):
    return COARSE_TRIPS if coarse else FINE_TRIPS


def train(polarity, coarse, minimum, maximum, gaps=(), clear=True):
    """Excursions stepped by 4 percent from one step below minimum to one step above maximum,
    leaving out the open intervals in gaps except for one step on each side."""
    values = []
    value = minimum / STEP
    while value < maximum * STEP:
        inside = any(low * STEP < value < high / STEP for low, high in gaps)
        if not inside:
            values.append(value)
        value *= STEP
    values.append(value)
    return [Slot(excursion=polarity * v, kind="ring", coarse=coarse, clear=clear) for v in values]




def trip_bench(name, polarity, coarse):
    scale = 2.0 if coarse else 1.0
    # the gap between bit 1's window and bit 2's holds no row
    # the excursions only rise, so a bit once set stays set and the train needs no clear between events
    slots = train(polarity, coarse, 0.1875 * scale, 1.2 * scale, gaps=[(0.3125 * scale, 0.4 * scale)], clear=False)
    # later events can move no trip, and with every comparator switching they cost the most timepoints
    return Bench(name, slots, end_when_set=polarity)


def with_range(coarse, clear=True):
    return [Slot(coarse=coarse, clear=clear) for _ in range(RANGE_PAUSE)]


def each_bit_bench(name, factor, kind):
    """One event a bit, polarity and range, at factor times the bit's nominal trip."""
    slots = []
    for coarse in (False, True):
        if coarse:
            slots += with_range(True)
        for polarity in (1, -1):
            for bit, trip in enumerate(trips(coarse), start=1):
                slots.append(Slot(excursion=polarity * factor * trip, kind=kind, coarse=coarse, bit=bit))
    return Bench(name, slots)


def bubble_bench():
    slots = []
    for coarse in (False, True):
        if coarse:
            slots += with_range(True)
        scale = 2.0 if coarse else 1.0
        for polarity in (1, -1):
            for step in range(16):
                value = 0.15 * scale * (1.4 / 0.15) ** (step / 15)
                slots.append(Slot(excursion=polarity * value, kind="ring", coarse=coarse))
    return Bench("bubble", slots)


def ripple_bench():
    phase = 12
    slots = [Slot(ripple=0.1, clear=(i == phase - 1)) for i in range(phase)]
    slots += [Slot(ripple=0.1, coarse=True, clear=False) for _ in range(RANGE_PAUSE)]
    slots += [Slot(ripple=0.1, coarse=True, clear=(i == phase - 1)) for i in range(phase)]
    return Bench("ripple", slots)


def powerup_bench():
    # reset falls up to 13.6 us after the end of the 10 us ramp, so events start 17 us after it
    slots = [Slot(clear=False) for _ in range(math.ceil(17e-6 / PERIOD))]
    slots += [Slot(excursion=1.3, kind="ring"), Slot(excursion=-1.3, kind="ring")]
    return Bench("powerup", slots, ramp=10e-6, clear_at_start=False)


def overstress_bench():
    slots = [Slot(excursion=2.5, kind="ring"), Slot(excursion=-2.5, kind="ring")]
    slots += with_range(True)
    slots += [Slot(excursion=2.5, kind="ring", coarse=True), Slot(excursion=-2.5, kind="ring", coarse=True)]
    return Bench("overstress", slots)


def filter_bench():
    slots = [Slot(excursion=0.4, kind="ring"), Slot(excursion=-0.4, kind="ring")]
    return Bench("filter", slots)


def idle_bench():
    return Bench("idle", [Slot(clear=False) for _ in range(6)])


def function_bench():
    slots = [Slot(excursion=v, kind="ring") for v in (0.33, -0.7, 1.4, -0.17, 0.98, -1.35)]
    slots += with_range(True)
    slots += [Slot(excursion=v, kind="ring", coarse=True) for v in (0.66, -1.3, 2.8, -1.96)]

    # a stored code survives an idle range change
    slots.append(Slot(excursion=1.35, kind="ring", coarse=True, clear=False))
    slots += with_range(False, clear=False)[:-1] + [Slot()]

    # a range change while the rail still rings
    slots += with_range(True)
    slots.append(Slot(excursion=-1.3, kind="ring", coarse=True, switch_at=20e-9, clear=False))
    slots += with_range(False, clear=False)[:-1] + [Slot()]
    slots += [Slot(excursion=v, kind="ring") for v in (0.7, -0.33)]
    return Bench("function", slots)


BENCHES = {
    "trip_fine_over": lambda: trip_bench("trip_fine_over", 1, False),
    "trip_fine_under": lambda: trip_bench("trip_fine_under", -1, False),
    "trip_coarse_over": lambda: trip_bench("trip_coarse_over", 1, True),
    "trip_coarse_under": lambda: trip_bench("trip_coarse_under", -1, True),
    "latency": lambda: each_bit_bench("latency", 1.3, "ring"),
    "spike": lambda: each_bit_bench("spike", 1.5, "spike"),
    "bubble": bubble_bench,
    "ripple": ripple_bench,
    "powerup": powerup_bench,
    "overstress": overstress_bench,
    "filter": filter_bench,
    "idle": idle_bench,
    "function": function_bench,
}


def bench(name):
    if name not in BENCHES:
        raise KeyError(f"no bench named {name}")
    return BENCHES[name]()


def pwl_points(bench_):
    """Breakpoints of the five sources, as lists of (time, value); levels in units of vdd for range and clear."""
    amplitude, spike, ripple, selection, clear = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], [], []
    first = bench_.slots[0]
    selection.append((0.0, 1.0 if first.coarse else 0.0))
    if bench_.clear_at_start:
        clear += [(0.0, 1.0), (FIRST_SLOT + bench_.ramp - 100e-9, 1.0), (FIRST_SLOT + bench_.ramp - 100e-9 + EDGE, 0.0)]
    else:
        clear.append((0.0, 0.0))
    level_now = 1.0 if first.coarse else 0.0
    previous_amplitude = 0.0
    for index, slot in enumerate(bench_.slots):
        start = bench_.start(index)
        value = slot.excursion / PEAK_FACTOR if slot.kind == "ring" else 0.0
        if value != previous_amplitude:
            # the change falls where the previous ring is below 1 percent and near a zero
            amplitude += [(start - 1e-9, previous_amplitude), (start - 0.5e-9, value)]
            previous_amplitude = value
        if slot.kind == "spike":
            peak = start + SPIKE_AT
            spike += [(peak - SPIKE_WIDTH, 0.0), (peak, slot.excursion), (peak + SPIKE_WIDTH, 0.0)]
        want = slot.ripple
        if want != ripple[-1][1]:
            ripple += [(start, ripple[-1][1]), (start + EDGE, want)]
        target = 1.0 if slot.coarse else 0.0
        if slot.switch_at >= 0:
            if target != level_now:
                selection += [(start, level_now), (start + EDGE, target)]
                level_now = target
            target = 1.0 - target
            edge = start + slot.switch_at
            selection += [(edge, level_now), (edge + EDGE, target)]
            level_now = target
        elif target != level_now:
            selection += [(start, level_now), (start + EDGE, target)]
            level_now = target
        if slot.clear:
            clear += [(start + CLEAR_AT, 0.0), (start + CLEAR_AT + EDGE, 1.0),
                      (start + CLEAR_AT + CLEAR_WIDTH, 1.0), (start + CLEAR_AT + CLEAR_WIDTH + EDGE, 0.0)]
    return {"amplitude": amplitude, "spike": spike, "ripple": ripple, "range": selection, "clear": clear}


def pwl_text(points, scale=""):
    pairs = []
    for time, value in points:
        level = f"{{{value:.6g}*{scale}}}" if scale else f"{value:.6g}"
        pairs.append(f"{time:.6g} {level}")
    lines, line = [], []
    for pair in pairs:
        line.append(pair)
        if len(line) == 6:
            lines.append("+ " + " ".join(line))
            line = []
    if line:
        lines.append("+ " + " ".join(line))
    return "\n".join(lines)


def deck_include(name):
    bench_ = bench(name)
    points = pwl_points(bench_)
    ramp = bench_.ramp
    lines = [f"* generated by benches/stimuli.py for bench {name}; edit the tables there, then run make stimuli",
             f".param first_slot={FIRST_SLOT + ramp:.6g} slot_period={PERIOD:.6g} stop_time={bench_.stop:.6g}",
             f".csparam stop_time={{stop_time}}",
             f".param max_step={bench_.max_step:.6g}",
             f".csparam max_step={{max_step}}",
             f".option trtol={bench_.trtol:g} chgtol={bench_.chgtol:g}",
             "vamplitude amplitude 0 pwl(", pwl_text(points["amplitude"]), "+ )",
             "vspike spike 0 pwl(", pwl_text(points["spike"]), "+ )",
             "vripple ripple 0 pwl(", pwl_text(points["ripple"]), "+ )",
             "vrangesource rangesource 0 pwl(", pwl_text(points["range"], "vdd"), "+ )",
             "vclearsource clearsource 0 pwl(", pwl_text(points["clear"], "vdd"), "+ )"]
    if bench_.end_when_set:
        names = "over" if bench_.end_when_set > 0 else "under"
        steps = "*".join(f"u(v({names}{bit})-{{vdd}}/2)" for bit in range(4))
        lines.append(f"bdone done 0 v = {steps}*u(v(slot)-{READ_AT + 2e-9:.6g})")
    else:
        lines.append("vdone done 0 0")
    if ramp > 0:
        lines.append(f"vramp ramp 0 pwl(0 0 {ramp:.6g} 1)")
    else:
        lines.append("vramp ramp 0 1")
    return "\n".join(lines) + "\n"


def main(argv):
    folder = Path(__file__).resolve().parent / "lib"
    names = argv[1:] or list(BENCHES)
    for name in names:
        (folder / f"stim_{name}.sp").write_text(deck_include(name))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
