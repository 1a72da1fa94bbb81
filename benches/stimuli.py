import math
import sys
import tomllib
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
GRID_STEP = 1.03
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "ledgewatch.limits.toml"

SIDE = {1: "over", -1: "under"}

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
    # time from the start of the run, or the end of the ramp, to the first slot
    lead: float = FIRST_SLOT
    clear_at_start: bool = True
    max_step: float = 5e-9
    trtol: float = 7.0
    # a 2 fF logic node swinging 3.3 V holds less than the default 1e-14 C, so the truncation error of the
    # bit cells' decision chain would not limit the step
    chgtol: float = 1e-16
    # polarity whose four bits end the run once all are set and read, 0 to run the whole table
    end_when_set: int = 0

    def start(self, index):
        return self.lead + self.ramp + index * PERIOD

    @property
    def stop(self):
        # the run ends at the last slot's clear, after its read, since two runs stopped at the slot counter's
        # wrap at the very end
        return self.start(len(self.slots) - 1) + CLEAR_AT


def trips(coarse):
    return COARSE_TRIPS if coarse else FINE_TRIPS


def train(polarity, coarse, minimum, maximum, gaps=(), clear=True, step=STEP):
    """Excursions stepped by step from one step below minimum to one step above maximum,
    leaving out the open intervals in gaps except for one step on each side."""
    values = []
    value = minimum / step
    while value < maximum * step:
        inside = any(low * step < value < high / step for low, high in gaps)
        if not inside:
            values.append(value)
        value *= step
    values.append(value)
    return [Slot(excursion=polarity * v, kind="ring", coarse=coarse, clear=clear) for v in values]




def landed_bench(name, polarity, coarse):
    """The trip train that the trip benches ran before the search: 4 percent steps without clears."""
    scale = 2.0 if coarse else 1.0
    # the gap between bit 1's window and bit 2's holds no row
    # the excursions only rise, so a bit once set stays set and the train needs no clear between events
    slots = train(polarity, coarse, 0.1875 * scale, 1.2 * scale, gaps=[(0.3125 * scale, 0.4 * scale)], clear=False)
    # later events can move no trip, and with every comparator switching they cost the most timepoints
    return Bench(name, slots, end_when_set=polarity)


def ascending_bench(name, polarity, coarse):
    """Every event of the four bits' grids, rising, each after a clear: the specification's train in full."""
    values = sorted({v for window in trip_windows(polarity, coarse) for v in grid(*window)})
    slots = [Slot(excursion=polarity * v, kind="ring", coarse=coarse) for v in values]
    return Bench(name, slots, end_when_set=polarity)


def with_range(coarse, clear=False):
    """Quiet slots after a range change. The slot before them has cleared, and a clear costs as many
    timepoints as a quiet slot, so the pause holds none."""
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
    # the run steps at most 0.1 ns, so the quiet lead before the clear's release is kept short
    return Bench("filter", slots, lead=200e-9)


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
    "ascending_fine_under": lambda: ascending_bench("ascending_fine_under", -1, False),
    "landed_fine_under": lambda: landed_bench("landed_fine_under", -1, False),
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
        release = bench_.start(0) - 100e-9
        clear += [(0.0, 1.0), (release, 1.0), (release + EDGE, 0.0)]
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
             f".param first_slot={bench_.start(0):.6g} slot_period={PERIOD:.6g} stop_time={bench_.stop:.6g}",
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


def grid(minimum, maximum, step=GRID_STEP):
    """Excursions stepped by step from one step below minimum to the first one above maximum."""
    if not 0 < minimum < maximum or step <= 1:
        raise ValueError(f"no grid from {minimum} to {maximum} in steps of {step}")
    values = []
    value = minimum / step
    while value <= maximum:
        values.append(value)
        value *= step
    values.append(value)
    return values


def trip_windows(polarity, coarse, limits=LIMITS):
    """Each bit's binding row window, from the locked limits."""
    rows = {row["name"]: row for row in tomllib.loads(Path(limits).read_text())["spec"]}
    result = []
    for bit in range(1, 5):
        name = f"{'coarse' if coarse else 'fine'}_{SIDE[polarity]}_{bit}"
        if name not in rows:
            raise KeyError(f"the limits hold no row {name}")
        result.append((rows[name]["min"], rows[name]["max"]))
    return result


# the corners' supplies, which tell a search deck its corner
CORNER_SUPPLIES = {"slow": 3.0, "tt": 3.3, "fast": 3.6}


@dataclass
class Search:
    """A search of each bit's grid in one run. Events sit in the slots of a train with a clear before
    each, and the run stops at each event's read to choose the next event's excursion. guesses holds each
    bit's first guess for every corner of CORNER_SUPPLIES."""
    name: str
    polarity: int
    coarse: bool
    grids: list
    guesses: dict = None
    max_step: float = 5e-9
    trtol: float = 7.0
    chgtol: float = 1e-16

    def __post_init__(self):
        # without guesses each grid's first guess is its geometric middle
        if self.guesses is None:
            middles = tuple(math.sqrt(v[0] * v[-1]) for v in self.grids)
            self.guesses = {corner: middles for corner in CORNER_SUPPLIES}
        if set(self.guesses) != set(CORNER_SUPPLIES):
            raise ValueError(f"guesses are needed for the corners {', '.join(CORNER_SUPPLIES)}")
        for values in self.guesses.values():
            if len(values) != len(self.grids) or any(v <= 0 for v in values):
                raise ValueError("each grid needs one positive guess at each corner")

    def start(self, index):
        return FIRST_SLOT + index * PERIOD

    @property
    def most_events(self):
        """A bound on the events: a doubling walk to either end and a halving of its last stride."""
        return sum(2 * math.ceil(math.log2(len(values) + 1)) + 1 for values in self.grids)


def search_bench(name, polarity, coarse):
    """A search over each bit's window, from the first guesses of FIRST_GUESSES."""
    windows = trip_windows(polarity, coarse)
    return Search(name, polarity, coarse, [grid(*w) for w in windows], FIRST_GUESSES[name])


def search_sources(search):
    """Sources of a search run. Even and odd slots take their amplitude from two sources, so the next
    event's amplitude is set while the current event rings. The switch between them is an edge of 0.5 ns
    that ends 0.5 ns before the slot, where the ring is below 0.1 percent, as in the trains' tables."""
    level = "{vdd}" if search.coarse else "0"
    release = FIRST_SLOT - 100e-9
    return [f".param first_slot={FIRST_SLOT:.6g} slot_period={PERIOD:.6g}",
            f".option trtol={search.trtol:g} chgtol={search.chgtol:g}",
            ".csparam supply={vdd}",
            "vamplitudeeven amplitudeeven 0 dc 0",
            "vamplitudeodd amplitudeodd 0 dc 0",
            f"vparity parity 0 pulse(0 1 {FIRST_SLOT - EDGE:.6g} {EDGE / 2:.6g} {EDGE / 2:.6g} "
            f"{PERIOD - EDGE / 2:.6g} {2 * PERIOD:.6g})",
            "bamplitude amplitude 0 v = v(amplitudeeven)*v(parity) + v(amplitudeodd)*(1 - v(parity))",
            "vspike spike 0 dc 0",
            "vripple ripple 0 dc 0",
            f"vrangesource rangesource 0 dc {level}",
            f"vclearsource clearsource clearpulses pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + EDGE:.6g} 0)",
            f"vclearpulses clearpulses 0 pulse(0 {{vdd}} {FIRST_SLOT + CLEAR_AT:.6g} {EDGE:.6g} {EDGE:.6g} "
            f"{CLEAR_WIDTH - EDGE:.6g} {PERIOD:.6g})",
            "vdone done 0 0",
            "vramp ramp 0 1",
            ".option method=gear reltol=1e-3 rshunt=1e12 gmin=1e-10 klu",
            ".save v(rail) v(vdda) v(xchip.att) " + " ".join(f"v({s}{b})" for s in ("over", "under") for b in range(4))]


def event_lines(search, names, record):
    """Run to the read of the event whose amplitude is in the variable amplitude, then leave its code's bits
    in the variables latched0 to 3. The tran's plot stays the run's, so the search's own vectors are kept in
    the plot named by control, which is made current again after the read."""
    stop = search.start(search.most_events)
    lines = ["  let parity = events - 2 * floor(events / 2)",
             "  if parity eq 0",
             "    alter vamplitudeeven dc = $&amplitude",
             "  else",
             "    alter vamplitudeodd dc = $&amplitude",
             "  end",
             f"  let read = {FIRST_SLOT + READ_AT:.6g} + events * {PERIOD:.6g}",
             "  delete all",
             "  stop when time > $&read",
             "  if events eq 0",
             f"    tran 0.1n {stop:.6g} 0 {search.max_step:.6g}",
             "    set result = $curplot",
             "  else",
             "    resume",
             "    setplot $result",
             "  end",
             "  let last = length(time) - 1",
             "  let half = v(vdda)[last] / 2"]
    for bit, name in enumerate(names):
        lines += [f"  let latched = v({name})[last] gt half", f"  set latched{bit} = \"$&latched\""]
    lines += ["  setplot $control",
              f"  echo \"{record}\" >> search.txt",
              "  let events = events + 1"]
    return lines


def nearest(values, want):
    """Index of the grid event nearest to want, by ratio: the first at or above want over the square root of
    the grid's step."""
    step = values[1] / values[0] if len(values) > 1 else 1.0
    return next((i for i, v in enumerate(values) if v >= want / math.sqrt(step) * (1 - 1e-9)), len(values) - 1)


def first_index(search, bit, corner, ratio=1.0):
    """Index of the bit's first event at a corner, its guess scaled by ratio."""
    return nearest(search.grids[bit], search.guesses[corner][bit] * ratio)


def corner_guess(search, bit):
    """Lines that set base to the bit's guess at the corner whose supply lies nearest the run's, then middle
    to the bit's first event, with the guess scaled by ratio."""
    slow, typical, fast = (CORNER_SUPPLIES[c] for c in ("slow", "tt", "fast"))
    values = search.grids[bit]
    step = values[1] / values[0] if len(values) > 1 else 1.0
    lines = [f"if supply < {(slow + typical) / 2:.6g}",
             f"  let base = {search.guesses['slow'][bit]:.6g}",
             "else",
             f"  if supply > {(typical + fast) / 2:.6g}",
             f"    let base = {search.guesses['fast'][bit]:.6g}",
             "  else",
             f"    let base = {search.guesses['tt'][bit]:.6g}",
             "  end",
             "end",
             "let want = base * ratio",
             "let middle = 0",
             "let walking = 1",
             "while walking",
             f"  if grid{bit}[middle] ge want * {1 / math.sqrt(step) * (1 - 1e-9):.9g}",
             "    let walking = 0",
             "  else",
             f"    if middle ge length(grid{bit}) - 1",
             "      let walking = 0",
             "    else",
             "      let middle = middle + 1",
             "    end",
             "  end",
             "end"]
    return lines


def ratio_lines(bit):
    """Lines that scale the next bit's guess as this bit came out against its own guess, since a corner and
    the common part of a sample's mismatch move the four trips alike."""
    return [f"if low < length(grid{bit})", f"  let ratio = grid{bit}[low] / base", "end"]


def search_control(search):
    """Control block that finds, per bit, the lowest grid event that sets it. low is the lowest index not
    known to leave the bit unset and high the lowest known to set it, with len(grid) standing for none.
    The first event is the grid event nearest the bit's guess, later ones step away from it by doubling
    steps until the bit changes, and the bracket is then halved. Bit 1's guess is the corner's, and each
    later bit's is the corner's scaled as the bit before came out."""
    names = [f"{SIDE[search.polarity]}{b}" for b in range(4)]
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "setplot new", "set control = $curplot", "let events = 0", "let ratio = 1"]
    for bit, values in enumerate(search.grids):
        lines.append(f"compose grid{bit} values " + " ".join(f"{v:.6g}" for v in values))
        lines += corner_guess(search, bit)
        lines += ["let low = 0", f"let high = length(grid{bit})", "let stride = 1",
                  "let setting = 0", "let clearing = 0",
                  "while low < high",
                  f"  let target = grid{bit}[middle]",
                  f"  let amplitude = {search.polarity} * target / {PEAK_FACTOR:.9g}"]
        lines += event_lines(search, names, f"event $&events bit {bit + 1} index $&middle target $&target")
        lines += [f"  if $latched{bit}", "    let high = middle", "    let setting = 1",
                  "  else", "    let low = middle + 1", "    let clearing = 1", "  end",
                  "  if setting * clearing",
                  "    let middle = floor((low + high) / 2)",
                  "  else",
                  "    if setting",
                  "      let middle = high - stride",
                  "      if middle < low",
                  "        let middle = low",
                  "      end",
                  "    else",
                  "      let middle = low - 1 + stride",
                  "      if middle > high - 1",
                  "        let middle = high - 1",
                  "      end",
                  "    end",
                  "    let stride = 2 * stride",
                  "  end",
                  "end"]
        lines += ratio_lines(bit)
    waves = " ".join(["v(rail)", "v(vdda)", "v(xchip.att)"] + [f"v({n})" for n in names])
    lines += ["setplot $result", f"wrdata wave.txt {waves}", ".endc"]
    return lines


def search_include(search):
    lines = [f"* generated by benches/stimuli.py for bench {search.name}; edit the tables there, then run make stimuli"]
    lines += search_sources(search)
    lines += search_control(search)
    return "\n".join(lines) + "\n"


# each bit's trip without mismatch at each corner, read from `signoff sim` of the four trip benches with
# --samples 0 on the drawn att and obit; a guess sets only where a walk starts, never the trip it finds
FIRST_GUESSES = {
    "trip_fine_over": {"tt": (0.2521, 0.5067, 0.7601, 1.013), "slow": (0.2672, 0.521, 0.7601, 1.013),
                       "fast": (0.252, 0.5067, 0.7599, 1.013)},
    "trip_fine_under": {"tt": (0.252, 0.4919, 0.7601, 0.9824), "slow": (0.2833, 0.5369, 0.7827, 1.044),
                        "fast": (0.2304, 0.4776, 0.7379, 0.9839)},
    "trip_coarse_over": {"tt": (0.4893, 0.9838, 1.476, 1.967), "slow": (0.5189, 1.013, 1.475, 1.967),
                         "fast": (0.4891, 1.013, 1.52, 2.026)},
    "trip_coarse_under": {"tt": (0.504, 0.9825, 1.476, 1.967), "slow": (0.5502, 1.044, 1.52, 2.027),
                          "fast": (0.4751, 0.9553, 1.476, 1.968)},
}

SEARCHES = {
    "trip_fine_over": (1, False),
    "trip_fine_under": (-1, False),
    "trip_coarse_over": (1, True),
    "trip_coarse_under": (-1, True),
}


def include_text(name):
    if name in SEARCHES:
        return search_include(search_bench(name, *SEARCHES[name]))
    return deck_include(name)


def main(argv):
    folder = Path(__file__).resolve().parent / "lib"
    names = argv[1:] or list(BENCHES) + list(SEARCHES)
    for name in names:
        (folder / f"stim_{name}.sp").write_text(include_text(name))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
