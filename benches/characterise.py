"""Block characterisation at one corner for the loop model: DCO tuning, restart error, divider, detector."""

import concurrent.futures
import random
import re
from pathlib import Path

import numpy as np

import divider
import measure
import rawfile
import restart
from dco_core_tune import band_select
import spicebench
from spicebench import BenchError, run_ngspice

BANDS = 8
FINE_BITS = 7
TRACK_BITS = 7
FINE_LAST = (1 << FINE_BITS) - 1
TRACK_MID = 1 << (TRACK_BITS - 1)
TRACK_SPAN = 8
STANDARD_CELLS = restart.STANDARD_CELLS

# periods skipped after en rises, then periods averaged; the first rising edge comes 1.1 to
# 1.5 periods after en
SKIP_PERIODS = 2
MEASURED_PERIODS = 3
FIRST_EDGE_PERIODS = 1.6
STEPS_PER_PERIOD = spicebench.STEPS_PER_CYCLE
ENABLE_TIME = 0.1e-9

RESTART_MAX_STEP = 20e-12
RETRIES = 3
RESTART_NODES = ("ref_clk", "en", "ref_cmp", "dco_clk", "div_clk")

# ngspice processes side by side
WORKERS = 2

# Stepped runs: a code's periods count from its second rising edge 0.6 ns after it is set (times the
# process's slowdown where that is above 1). A code change kicks the ring's phase while the 1 kohm
# and the bank's inverters swing the varactors, which takes up to 0.50 ns at typical for bit 6, and
# the kicked edge reaches dco_clk up to a period later. In a run at typical with the first edge
# counted, 0.6 ns after the change, periods that began less than one period after the change were
# short by up to 9.7 fine steps (band 6, 32 to 63), while those that began a period or more after it
# stayed within 0.25 steps of runs from a stopped ring. The ring's start takes four periods to come
# within 0.02 %, so the first code skips four.
STEPPED_SETTLE_TIME = 0.6e-9
STEPPED_START_SKIP = 4
STEPPED_PERIODS = 2

# typical's band edges in MHz, and each process's period against typical, for period guesses
TYPICAL_EDGES_MHZ = ((1570.3, 1047.8), (1349.4, 869.6), (1121.6, 714.1), (924.8, 584.8),
                     (759.2, 478.0), (621.0, 390.1), (505.6, 316.9), (413.7, 259.0))
PROCESS_SLOWDOWN = {"tt": 1.04, "ss": 1.46, "ff": 0.77}

SUPERPOSITION_CODES = 8
SUPERPOSITION_SEED = 20261220


class ShortRun(BenchError):
    """Some runs ended before their edges.

    frequencies holds the codes that were measured, and periods a period estimate for each short
    code from the edges it did reach (None with fewer than two).
    """

    def __init__(self, frequencies, periods):
        super().__init__(f"runs too short for their edges at codes {sorted(periods)}")
        self.frequencies = frequencies
        self.periods = periods


# codes

def carry_fines():
    """Fine codes of every major carry: 0, then 2^k - 1 and 2^k for each bit k."""
    fines = {0}
    for bit in range(FINE_BITS):
        fines.update({(1 << bit) - 1, 1 << bit})
    return sorted(fines)


def band_codes(track=TRACK_MID):
    """(band, fine, track) of every band edge and major carry."""
    codes = []
    for band in range(BANDS):
        codes += [(band, fine, track) for fine in carry_fines() + [FINE_LAST]]
    return codes


def superposition_codes(count=SUPERPOSITION_CODES, seed=SUPERPOSITION_SEED):
    """Fixed-seed random codes, none of them a band edge or a carry code."""
    generator = random.Random(seed)
    excluded = set(carry_fines()) | {FINE_LAST}
    codes = []
    while len(codes) < count:
        code = (generator.randrange(BANDS), generator.randrange(FINE_LAST + 1), TRACK_MID)
        if code[1] not in excluded and code not in codes:
            codes.append(code)
    return codes


def tracking_codes(band, fine, span=TRACK_SPAN):
    return [(band, fine, TRACK_MID - span), (band, fine, TRACK_MID + span)]


# measurements

def frequency_from_edges(edges, skip=SKIP_PERIODS, periods=MEASURED_PERIODS):
    """Mean frequency over periods cycles from rising edge skip (0 is the first edge)."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edges must be a finite 1-D array")
    if skip < 0 or periods < 1:
        raise ValueError("need skip >= 0 and at least one period")
    if edges.size < skip + periods + 1:
        raise ValueError(f"need {skip + periods + 1} rising edges, got {edges.size}")
    window = edges[skip:skip + periods + 1]
    return measure.frequency(window)


def carry_percents(frequencies):
    """Frequency removed at each fine bit's major carry, 2^k - 1 to 2^k, in percent of the first.

    frequencies maps fine code to frequency in one band. A wrong-way carry gives a negative value.
    """
    missing = [fine for fine in carry_fines() if fine not in frequencies]
    if missing:
        raise ValueError(f"no frequency at fine codes {missing}")
    percents = []
    for bit in range(FINE_BITS):
        below, alone = frequencies[(1 << bit) - 1], frequencies[1 << bit]
        if not (np.isfinite(below) and np.isfinite(alone) and below > 0 and alone > 0):
            raise ValueError(f"bad frequency at the carry of bit {bit}")
        percents.append(100 * (below - alone) / below)
    return percents


def track_lsb_percent(faster, slower, span=TRACK_SPAN):
    """Period added per tracking LSB in percent, from the frequencies span LSB below and above mid-scale."""
    if not (np.isfinite(faster) and np.isfinite(slower) and faster > 0 and slower > 0):
        raise ValueError("tracking frequencies must be positive and finite")
    if span < 1:
        raise ValueError("span must be at least one LSB")
    middle = (1 / faster + 1 / slower) / 2
    return 100 * (1 / slower - 1 / faster) / (2 * span * middle)


def band_gains(measured, bands=BANDS):
    """Tracking gain of every band from those measured, {band: gain}.

    Bands between two measured ones are interpolated by band index, and bands beyond them take
    the nearer measured gain.
    """
    if not measured:
        raise ValueError("no measured tracking gain")
    known = sorted(measured)
    if any(not 0 <= band < bands for band in known):
        raise ValueError(f"band outside 0 to {bands - 1}")
    if not all(np.isfinite(measured[band]) for band in known):
        raise ValueError("a tracking gain is NaN or infinite")
    return [float(np.interp(band, known, [measured[b] for b in known])) for band in range(bands)]


def band_entry(frequencies, track_lsb_pct):
    """One band of the model's DCO table from {fine: frequency} at tracking mid-scale."""
    if FINE_LAST not in frequencies:
        raise ValueError(f"no frequency at fine code {FINE_LAST}")
    return {"fine0_mhz": frequencies[0] / 1e6, "fine127_mhz": frequencies[FINE_LAST] / 1e6,
            "carry_pct": carry_percents(frequencies), "track_lsb_pct": track_lsb_pct}


def superposition_error_pct(measured, predicted):
    """Worst relative error of predicted against measured frequencies, in percent, sign kept.

    Both map a code to a frequency, over the same codes.
    """
    if not measured:
        raise ValueError("no codes to compare")
    if set(measured) != set(predicted):
        raise ValueError("measured and predicted codes differ")
    errors = []
    for code, frequency in measured.items():
        if not (np.isfinite(frequency) and frequency > 0 and np.isfinite(predicted[code])):
            raise ValueError(f"bad frequency at code {code}")
        errors.append(100 * (predicted[code] - frequency) / frequency)
    return worst(errors)


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = [float(value) for value in values]
    if not values:
        raise ValueError("nothing to pick from")
    if not all(np.isfinite(values)):
        raise ValueError("a value is NaN or infinite")
    return max(values, key=abs)


# DCO decks

def next_stage_loads(netlist_text, blocks, port="dco_clk"):
    """Copies of every device that the named blocks hang on port, as a subcircuit and its instance.

    A transistor is copied when its gate is on the port, with its drain on a node of its own
    and a source off the supply tied to its rail. A capacitor on the port is copied with its
    other end at the same place. Copying only the gates keeps the DCO runs cheap while the load
    follows the other schematics as they change.
    """
    subcircuits = parse_subcircuits(netlist_text)
    lines = [f".subckt {port}_loads {port} vdd vss"]
    copied = 0
    for block in blocks:
        if block not in subcircuits:
            raise BenchError(f"netlist has no subcircuit {block}")
        ports, devices = subcircuits[block]
        if port not in ports:
            raise BenchError(f"{block} has no port {port}")
        rails = {"vdd": "vdd", "vss": "vss"}
        for device in devices:
            fields = device.split()
            name = fields[0]
            if fields[0][:1].upper() == "X" and len(fields) > 5 and re.match(r"sg13_\w+_(n|p)mos$", fields[5]):
                drain, gate, source, bulk = fields[1:5]
                if gate != port:
                    continue
                rail = "vdd" if fields[5].endswith("pmos") else "vss"
                source = rails.get(source, rail)
                bulk = rails.get(bulk, rail)
                lines.append(" ".join([f"{name}_{block}", f"{block}_{name}_d", port, source, bulk]
                                      + fields[5:]))
                copied += 1
            elif fields[0][:1].upper() in "CX" and port in fields[1:3] and (
                    fields[0][:1].upper() == "C" or fields[3].startswith("cap_")):
                other = fields[2] if fields[1] == port else fields[1]
                other = rails.get(other, "vss")
                lines.append(" ".join([f"{name}_{block}", port, other] + fields[3:]))
                copied += 1
    if not copied:
        raise BenchError(f"no device of {', '.join(blocks)} hangs on {port}")
    lines += [f".ends {port}_loads", f"x{port}_loads {port} vdd 0 {port}_loads"]
    return "\n".join(lines)


def parse_subcircuits(text):
    """{name: (ports, device lines)} of a flat list of subcircuits, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    subcircuits, current = {}, None
    for line in joined:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            ports = [field for field in fields[2:] if "=" not in field]
            subcircuits[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            subcircuits[current][1].append(line)
    return subcircuits


def dco_deck_head(title, header, netlist, vdd, loads):
    """Title, corner, netlists, loads, supply and the ring's enable, as every DCO deck starts."""
    return [f"* Tulvane {title}",
            f".include {header}",
            f".include {netlist}",
            f".include {STANDARD_CELLS}",
            loads,
            "",
            f"vvdd vdd 0 {vdd}",
            "",
            "* en from an inverter like ring_enable's, 100 ps edges at its input",
            f"ven en_source 0 pulse({vdd} 0 {ENABLE_TIME - 50e-12:.4e} 100p 100p 1 2)",
            "xen_driver en en_source vdd 0 sg13g2_inv_2",
            ""]


def dco_core_instance():
    """The core's instance lines, every port on the node of its own name."""
    return ["xdco_core en " + " ".join(f"band_sel{bit}" for bit in range(BANDS)),
            "+ " + " ".join(f"fine{bit}" for bit in range(FINE_BITS)),
            "+ " + " ".join(f"track{bit}" for bit in range(TRACK_BITS)) + " dco_clk vdd 0 dco_core"]


def dco_deck(name, header, netlist, vdd, codes, periods, loads, step=None):
    """One deck that runs each code in turn from a stopped ring and writes NAME_k.raw.

    The time step is a fiftieth of each code's period guess, or step where given.
    """
    bits = {f"band_sel{bit}": lambda code, bit=bit: band_select(code[0]) >> bit & 1 for bit in range(BANDS)}
    bits.update({f"fine{bit}": lambda code, bit=bit: code[1] >> bit & 1 for bit in range(FINE_BITS)})
    bits.update({f"track{bit}": lambda code, bit=bit: code[2] >> bit & 1 for bit in range(TRACK_BITS)})

    lines = dco_deck_head(f"DCO codes, {name}", header, netlist, vdd, loads) + [
        "* code levels from the logic's flip-flops through 1 kohm"]
    for pin in bits:
        lines += [f"v{pin} {pin}_drive 0 dc 0", f"r{pin} {pin}_drive {pin} 1k"]
    lines += ["",
              *dco_core_instance(),
              spicebench.OPTION_LINE,
              ".control",
              "set num_threads=1",
              "set filetype=binary",
              "save v(dco_clk)"]
    for index, (code, period) in enumerate(zip(codes, periods)):
        stop = ENABLE_TIME + (FIRST_EDGE_PERIODS + SKIP_PERIODS + MEASURED_PERIODS) * period
        lines += [f"alter v{pin} dc = {vdd if level(code) else 0}" for pin, level in bits.items()]
        largest = period / STEPS_PER_PERIOD if step is None else step
        lines += [f"tran {largest:.4e} {stop:.4e} 0 {largest:.4e}",
                  f"write {name}_{index}.raw v(dco_clk)",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def guessed_period(band, fine, slowdown=1.0):
    """A period guess for runs before any edge is known, about typical's times slowdown."""
    return 0.75e-9 * 1.2 ** band * (1 + 0.4 * fine / FINE_LAST) * slowdown


def edge_periods(edges, codes, margin=1.06):
    """Period estimates from the band edges, linear in period over the fine code."""
    periods = []
    for band, fine, _ in codes:
        fast, slow = 1 / edges[band][0], 1 / edges[band][1]
        periods.append(margin * (fast + (slow - fast) * fine / FINE_LAST))
    return periods


def deck_folder(run_dir, name):
    return Path(run_dir) / name


def run_decks(run_dir, decks, workers=WORKERS):
    """Run (name, text, outputs) decks, workers at a time, each in a folder of its own.

    Each deck has its own folder because the runner copies .spiceinit into the folder just
    before it starts ngspice, and a copy beside a starting run can truncate the file it reads.
    Returns the logs by name.
    """
    for name, text, _ in decks:
        folder = deck_folder(run_dir, name)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.sp").write_text(text)
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {name: pool.submit(run_ngspice, deck_folder(run_dir, name), f"{name}.sp", outputs=outputs)
                   for name, _, outputs in decks}
        return {name: future.result()[1] for name, future in futures.items()}


def dco_decks(name, header, netlist, vdd, codes, periods, loads, parts=WORKERS, step=None):
    """The codes shared out over parts decks, as (name, text, outputs)."""
    decks = []
    for part in range(parts):
        indices = list(range(part, len(codes), parts))
        if indices:
            deck_name = f"{name}_{part}"
            text = dco_deck(deck_name, header, netlist, vdd, [codes[i] for i in indices],
                            [periods[i] for i in indices], loads, step)
            decks.append((deck_name, text, [f"{deck_name}_{k}.raw" for k in range(len(indices))]))
    return decks


def read_dco(run_dir, name, vdd, codes, parts=WORKERS):
    """{code: frequency} from the raw files of dco_decks; ShortRun if some run ended too soon."""
    frequencies, short = {}, {}
    for part in range(parts):
        for k, index in enumerate(range(part, len(codes), parts)):
            vectors = rawfile.read_raw(deck_folder(run_dir, f"{name}_{part}") / f"{name}_{part}_{k}.raw")
            edges = measure.rising_edges(vectors["time"], vectors["v(dco_clk)"], vdd)
            try:
                frequencies[codes[index]] = frequency_from_edges(edges)
            except ValueError:
                short[codes[index]] = float(np.median(np.diff(edges))) if len(edges) > 1 else None
    if short:
        raise ShortRun(frequencies, short)
    return frequencies


def dco_runs(run_dir, name, header, netlist, vdd, codes, periods, loads, ran=False, parts=WORKERS, step=None):
    """{code: frequency} for each code, its period guess setting the run's length and, unless step is
    given, its time step.

    A code whose run ended too soon runs again, with the period its edges showed or else three
    times as long, up to RETRIES times. With ran set, the first decks have run already (beside
    other decks) and are only read.
    """
    guesses = dict(zip(codes, periods))
    pending, done = list(codes), {}
    for attempt in range(RETRIES + 1):
        deck_name = name if attempt == 0 else f"{name}_retry{attempt}"
        try:
            if attempt or not ran:
                run_decks(run_dir, dco_decks(deck_name, header, netlist, vdd, pending,
                                             [guesses[code] for code in pending], loads, parts, step))
            done.update(read_dco(run_dir, deck_name, vdd, pending, parts))
            return done
        except ShortRun as short:
            done.update(short.frequencies)
            for code, seen in short.periods.items():
                guesses[code] = 1.1 * seen if seen else 3 * guesses[code]
            pending = sorted(short.periods)
    raise BenchError(f"{name}: too few dco_clk edges at codes {pending} after {RETRIES} longer runs")


def dco_clock_loads(netlist_text):
    """The gates that the divider, monitor counter and output buffer hang on dco_clk."""
    return next_stage_loads(netlist_text, ["divider", "monitor_counter", "out_buffer"])


def band_edges(run_dir, header, netlist, vdd, slowdown=1.6, track=TRACK_MID):
    """{band: (frequency at fine 0, at the last fine code)} at the given tracking code.

    slowdown scales the first period guesses against typical; a guess too short costs a rerun.
    """
    codes = [(band, fine, track) for band in range(BANDS) for fine in (0, FINE_LAST)]
    guesses = [guessed_period(band, fine, slowdown) for band, fine, _ in codes]
    loads = dco_clock_loads(Path(netlist).read_text())
    frequencies = dco_runs(run_dir, "dco_edges", header, netlist, vdd, codes, guesses, loads)
    return {band: (frequencies[(band, 0, track)], frequencies[(band, FINE_LAST, track)]) for band in range(BANDS)}


# stepped DCO runs: one running transient per band, the fine code stepped at fixed times

def typical_period(band, fine, slowdown=1.0):
    """A period guess from typical's band edges, linear in period over the fine code, times slowdown."""
    fastest, slowest = (1e-6 / mhz for mhz in TYPICAL_EDGES_MHZ[band])
    return slowdown * (fastest + (slowest - fastest) * fine / FINE_LAST)


def stepped_times(periods, settle_time=STEPPED_SETTLE_TIME, measured=STEPPED_PERIODS, start=ENABLE_TIME):
    """Time at which each code is set, and the run's stop, from a period guess for each code.

    The first code holds from time 0 through the ring's start; every later code holds for its settling
    time, the two periods that its first counted edge may wait, and measured periods.
    """
    if not len(periods):
        raise ValueError("no codes to step")
    if not all(np.isfinite(period) and period > 0 for period in periods):
        raise ValueError("period guesses must be positive and finite")
    if settle_time < 0 or measured < 1:
        raise ValueError("need a settling time >= 0 and at least one measured period")
    times = [0.0]
    end = start + (FIRST_EDGE_PERIODS + STEPPED_START_SKIP + measured) * periods[0]
    for period in periods[1:]:
        times.append(end)
        end += settle_time + (2 + measured) * period
    return times, end


def stepped_deck(name, header, netlist, vdd, codes, times, stop, loads, step):
    """One deck that starts the ring once and sets codes[k] from times[k], at one time step."""
    if len(codes) != len(times):
        raise ValueError("one set time per code")
    words = {"band_sel": ([band_select(band) for band, _, _ in codes], BANDS),
             "fine": ([fine for _, fine, _ in codes], FINE_BITS),
             "track": ([track for _, _, track in codes], TRACK_BITS)}
    lines = dco_deck_head(f"DCO codes stepped in one run, {name}", header, netlist, vdd, loads) + [
        "* code levels from the logic's flip-flops"]
    for bus, (values, width) in words.items():
        points = restart.code_points(values, times)
        for bit in range(width):
            lines += restart.level_source(f"{bus}{bit}", points(bit), vdd)
    lines += ["",
              *dco_core_instance(),
              "",
              f".tran {step:.4e} {stop:.4e} 0 {step:.4e}",
              spicebench.OPTION_LINE,
              ".control",
              "set num_threads=1",
              "set filetype=binary",
              "save v(dco_clk)",
              "run",
              f"write {name}.raw v(dco_clk)",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def stepped_frequencies(edges, codes, times, stop, settle_time=STEPPED_SETTLE_TIME, measured=STEPPED_PERIODS,
                        start=ENABLE_TIME):
    """{code: mean frequency} of a stepped run, and {code: period seen or None} of codes too short.

    The first code drops the ring's first STEPPED_START_SKIP rising edges after start; every later code
    counts from its second rising edge settle_time after it is set. Each averages every whole period
    up to its last rising edge before the next code is set, and needs at least measured of them.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be finite and increasing")
    if len(codes) != len(times) or len(set(codes)) != len(codes):
        raise ValueError("one set time per code, each code once")
    if any(later <= earlier for earlier, later in zip(times, list(times[1:]) + [stop])):
        raise ValueError("set times must increase and end before the stop")
    ends = list(times[1:]) + [stop]
    frequencies, short = {}, {}
    for index, (code, begin, end) in enumerate(zip(codes, times, ends)):
        if index == 0:
            used = edges[(edges > start) & (edges < end)][STEPPED_START_SKIP:]
        else:
            used = edges[(edges >= begin + settle_time) & (edges < end)][1:]
        if used.size >= measured + 1:
            frequencies[code] = measure.frequency(used)
        else:
            seen = edges[(edges > begin) & (edges < end)]
            short[code] = float(np.median(np.diff(seen))) if seen.size > 1 else None
    return frequencies, short


def stepped_runs(run_dir, name, header, netlist, vdd, runs, loads, settle_time=STEPPED_SETTLE_TIME, workers=WORKERS):
    """{code: frequency} from stepped runs, runs being {part: (codes, period guesses)}.

    Each part is one running transient, whose time step is its middle period guess over
    STEPS_PER_PERIOD. A part with a code too short runs again with the periods its edges showed,
    or three times its guess, up to RETRIES times.
    """
    pending = {part: (list(codes), list(periods)) for part, (codes, periods) in runs.items()}
    done, cpu_seconds = {}, 0.0
    for attempt in range(RETRIES + 1):
        decks, plans = [], {}
        for part, (codes, periods) in pending.items():
            deck_name = f"{name}_{part}" if attempt == 0 else f"{name}_{part}_retry{attempt}"
            times, stop = stepped_times(periods, settle_time)
            step = (min(periods) + max(periods)) / 2 / STEPS_PER_PERIOD
            decks.append((deck_name, stepped_deck(deck_name, header, netlist, vdd, codes, times, stop, loads, step),
                          [f"{deck_name}.raw"]))
            plans[part] = (deck_name, codes, periods, times, stop)
        run_decks(run_dir, decks, workers)
        retry = {}
        for part, (deck_name, codes, periods, times, stop) in plans.items():
            vectors = rawfile.read_raw(deck_folder(run_dir, deck_name) / f"{deck_name}.raw")
            edges = measure.rising_edges(vectors["time"], vectors["v(dco_clk)"], vdd)
            frequencies, short = stepped_frequencies(edges, codes, times, stop, settle_time)
            if short:
                retry[part] = (codes, [1.1 * short[code] if short.get(code) else 3 * period if code in short
                                       else period for code, period in zip(codes, periods)])
            else:
                done.update(frequencies)
        if not retry:
            return done
        pending = retry
    raise BenchError(f"{name}: too few dco_clk edges in parts {sorted(pending)} after {RETRIES} longer runs")


def check_codes(seed=SUPERPOSITION_SEED, per_band=1):
    """Fixed-seed random codes, per_band in every band, none of them a band edge or a carry code."""
    generator = random.Random(seed)
    excluded = set(carry_fines()) | {FINE_LAST}
    codes = []
    for band in range(BANDS):
        fines = []
        while len(fines) < per_band:
            fine = generator.randrange(FINE_LAST + 1)
            if fine not in excluded and fine not in fines:
                fines.append(fine)
        codes += [(band, fine, TRACK_MID) for fine in fines]
    return codes


def table_runs(run_dir, header, netlist, vdd, slowdown, loads, extra=(), workers=WORKERS):
    """{code: frequency} of every band's edges and major carries and of the extra codes, at tracking
    mid-scale, from one stepped run per band."""
    runs = {}
    for band in range(BANDS):
        fines = carry_fines() + [FINE_LAST] + sorted(fine for b, fine, _ in extra if b == band)
        codes = [(band, fine, TRACK_MID) for fine in fines]
        runs[band] = (codes, [typical_period(band, fine, slowdown) for fine in fines])
    return stepped_runs(run_dir, "dco_band", header, netlist, vdd, runs, loads, code_settle_time(slowdown), workers)


def code_settle_time(slowdown):
    """Time a code change takes to settle, longer at a slower process."""
    return STEPPED_SETTLE_TIME * max(1.0, slowdown)


# restart error

def restart_deck(name, header, netlist, vdd, comparisons, loads, max_step=RESTART_MAX_STEP):
    """Back-to-back comparisons, (ratio, band, fine) each, with the search's timing.

    The timing is that of benches/restart.py. The ratio changes with the code, while clear holds
    the divider. The detector is left out, and loads includes its gates on div_clk and ref_cmp.
    """
    starts = [2 + 2 * k for k in range(len(comparisons))]
    code_times = [0.0] + [restart.source_fall(start + 1) + restart.LOGIC_DELAY for start in starts[:-1]]
    last_sample = restart.source_fall(starts[-1] + 1)
    run_points = [(0, 0), (restart.source_fall(starts[0] - 1) + restart.LOGIC_DELAY, 1),
                  (last_sample + restart.LOGIC_DELAY, 0)]
    stop = last_sample + 3e-9

    saves = " ".join(f"v({node})" for node in RESTART_NODES)
    lines = [f"* Tulvane restart error, {name}: {comparisons}",
             f".include {header}",
             f".include {netlist}",
             loads,
             "* The latches' operating point does not always converge, so the supply ramps from zero.",
             f"vvdd vdd 0 pwl(0 0 1n {vdd})"]
    lines += restart.reference_driver()
    lines += ["",
              "xring_enable ref_clk run track_mode en arm clear ref_cmp vdd 0 ring_enable",
              *dco_core_instance(),
              "xdivider dco_clk n0 n1 n2 n3 n4 clear div_clk vdd 0 divider",
              "cpin_ref_clk ref_clk 0 5f",
              ""]
    lines += restart.level_source("run", run_points, vdd)
    lines += restart.level_source("track_mode", [(0, 0)], vdd)
    ratios = [ratio for ratio, _, _ in comparisons]
    for bit in range(5):
        lines += restart.level_source(f"n{bit}", restart.code_points(ratios, code_times)(bit), vdd)
    lines += restart.band_fine_sources([(band, fine) for _, band, fine in comparisons], code_times, vdd)
    lines += ["",
              f".tran 5p {stop:.4e} 0 {max_step:.3e}",
              spicebench.OPTION_LINE,
              ".control",
              "set num_threads=1",
              "set filetype=binary",
              f"save {saves}",
              "run",
              f"write {name}.raw {saves}",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines), starts


def restart_errors(vectors, vdd, comparisons, starts):
    """Restart error of each comparison in seconds: first divided edge, less the reference at the
    detector pin, less N steady periods."""
    time = vectors["time"]
    missing = [node for node in RESTART_NODES if f"v({node})" not in vectors]
    if missing:
        raise BenchError(f"restart run has no {', '.join(missing)}")
    rising = {node: measure.rising_edges(time, vectors[f"v({node})"], vdd) for node in RESTART_NODES}
    enable_falling = measure.falling_edges(time, vectors["v(en)"], vdd)
    errors = []
    for (ratio, band, fine), start in zip(comparisons, starts):
        what = f"comparison N = {ratio} at band {band} fine {fine}"
        reference = measure.between(rising["ref_clk"], restart.source_rise(start),
                                    restart.source_rise(start) + 3e-9)
        if not len(reference):
            raise BenchError(f"{what}: no reference edge")
        enable = measure.between(rising["en"], reference[0], reference[0] + 2e-9)
        if not len(enable):
            raise BenchError(f"{what}: en did not rise on the reference edge")
        stopped = enable_falling[enable_falling > enable[0]]
        if not len(stopped):
            raise BenchError(f"{what}: en never fell")
        try:
            error = measure.restart_error(reference[0], enable[0], stopped[0], rising["ref_cmp"],
                                          rising["div_clk"], rising["dco_clk"], ratio)
        except ValueError as problem:
            raise BenchError(f"{what}: {problem}") from None
        if not np.isfinite(error):
            raise BenchError(f"{what}: no divided edge while the ring ran")
        errors.append(error)
    return errors


# divider

def divider_counts(clock_edges, divided_edges, release, stop):
    """DCO rising edges counted from release up to each divided rising edge before stop."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    divided_edges = np.asarray(divided_edges, dtype=float)
    if not (np.isfinite(release) and np.isfinite(stop) and release < stop):
        raise ValueError("need release < stop")
    if not (np.all(np.isfinite(clock_edges)) and np.all(np.isfinite(divided_edges))):
        raise ValueError("edges must be finite")
    clock = clock_edges[(clock_edges > release) & (clock_edges < stop)]
    divided = divided_edges[(divided_edges > release) & (divided_edges < stop)]
    return [int(np.sum(clock < edge)) for edge in divided]


def divider_deck(name, header, netlist, vdd, ratios, frequency, loads, runs=2):
    """The divider restarted once per ratio at one clock frequency, runs + 1 divided edges deep each.

    Returns the deck and the (release, stop) of each run.
    """
    period = 1 / frequency
    release, windows = 2e-9, []
    for ratio in ratios:
        cycles = runs * ratio + ratio // 2
        stop = release + (cycles + 0.75) * period
        windows.append((release, stop))
        release = stop + 2e-9
    end = release
    clock = divider.clock_points(vdd, period, [start for start, _ in windows],
                                 [runs * ratio + ratio // 2 for ratio in ratios], end)
    clear = [(0, 1)]
    for start, stop in windows:
        clear += [(start - 0.2e-9, 0), (stop, 1)]
    ratio_times = [0.0] + [stop + 0.5e-9 for _, stop in windows[:-1]]

    lines = [f"* Tulvane divider count, {name}: N = {ratios} at {frequency / 1e6:.1f} MHz",
             f".include {header}",
             f".include {netlist}",
             f".include {STANDARD_CELLS}",
             loads,
             f"vvdd vdd 0 {vdd}",
             "",
             "* dco_clk through two kit inverters, as from the DCO's output buffer",
             f"vclock clock_source 0 pwl({divider.pwl(clock)})",
             "xclock_1 clock_middle clock_source vdd 0 sg13g2_inv_2",
             "xclock_2 clock_buffered clock_middle vdd 0 sg13g2_inv_4",
             "rclock clock_buffered dco_clk 1",
             "xdivider dco_clk n0 n1 n2 n3 n4 clear div_clk vdd 0 divider",
             ""]
    lines += restart.level_source("clear", clear, vdd)
    for bit in range(5):
        lines += restart.level_source(f"n{bit}", restart.code_points(list(ratios), ratio_times)(bit), vdd)
    lines += ["",
              f".tran 5p {end:.4e} 0 {min(period / STEPS_PER_PERIOD, 20e-12):.3e}",
              spicebench.OPTION_LINE,
              ".control",
              "set num_threads=1",
              "set filetype=binary",
              "save v(dco_clk) v(div_clk)",
              "run",
              f"write {name}.raw v(dco_clk) v(div_clk)",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines), windows


# detector

def detector_deck(name, header, netlist, vdd, skews):
    """Search comparisons with the divided edge skews[k] after the reference edge R1 (negative: first).

    Each comparison arms the reference side 10 ns after R0, brings R1 20 ns after R0, then clears
    10 ns later, as ring_enable does. Returns the deck and the R1 time of each comparison.
    """
    start = 5e-9
    edges = {"ref": [], "div": [], "arm": [], "clear": []}
    r1_times = []
    for index, skew in enumerate(skews):
        r0 = start + 40e-9 * index
        r1 = r0 + 20e-9
        r1_times.append(r1)
        edges["ref"] += [(r0, 1), (r0 + 10e-9, 0), (r1, 1), (r1 + 10e-9, 0)]
        edges["div"] += [(r1 + skew, 1), (r1 + skew + 2e-9, 0)]
        edges["arm"] += [(r0 + 10e-9, 1), (r1 + 10e-9, 0)]
        edges["clear"] += [(r0 - 1e-9, 0), (r1 + 10e-9, 1)]
    stop = start + 40e-9 * len(skews)
    lines = [f"* Tulvane detector decision, {name}: skews {skews}",
             f".include {header}",
             f".include {netlist}",
             f".include {STANDARD_CELLS}",
             f"vvdd vdd 0 {vdd}",
             "",
             "* every input from a pair of kit inverters, 50 ps edges at the first"]
    for pin, node in (("ref", "ref_cmp"), ("div", "div_clk"), ("arm", "arm"), ("clear", "clear")):
        initial = 1 if pin == "clear" else 0
        points = [f"0 {initial * vdd:g}"]
        level = initial
        for time, new in sorted(edges[pin]):
            if new != level:
                points += [f"{time - 25e-12:.7e} {level * vdd:g}", f"{time + 25e-12:.7e} {new * vdd:g}"]
                level = new
        lines += [f"v{pin} {pin}_source 0 pwl({' '.join(points)})",
                  f"x{pin}_1 {pin}_middle {pin}_source vdd 0 sg13g2_inv_1",
                  f"x{pin}_2 {node} {pin}_middle vdd 0 sg13g2_inv_2"]
    lines += [""] + detector_run_lines(name, stop)
    return "\n".join(lines), r1_times


def detector_run_lines(name, stop):
    """The detector with its output pin load, the transient to stop and the raw file name.raw."""
    return ["xbbpd ref_cmp div_clk arm clear fast vdd 0 bbpd",
            "cpin_fast fast 0 2f",
            "",
            f".tran 5p {stop:.4e} 0 50p",
            spicebench.OPTION_LINE,
            ".control",
            "set num_threads=1",
            "set filetype=binary",
            "save v(ref_cmp) v(div_clk) v(fast)",
            "run",
            f"write {name}.raw v(ref_cmp) v(div_clk) v(fast)",
            ".endc",
            ".end",
            ""]


def detector_readings(vectors, vdd, r1_times):
    """(skew at the pins, fast 9.5 ns after R1) of each comparison; skew is divided less reference."""
    time = vectors["time"]
    reference = measure.rising_edges(time, vectors["v(ref_cmp)"], vdd)
    divided = measure.rising_edges(time, vectors["v(div_clk)"], vdd)
    readings = []
    for r1 in r1_times:
        near_reference = measure.between(reference, r1 - 1e-9, r1 + 1e-9)
        near_divided = measure.between(divided, r1 - 1e-9, r1 + 1e-9)
        if len(near_reference) != 1 or len(near_divided) != 1:
            raise BenchError(f"no single reference and divided edge at {r1 * 1e9:.1f} ns")
        fast = bool(measure.sample_digital(time, vectors["v(fast)"], vdd, [r1 + 9.5e-9])[0])
        readings.append((float(near_divided[0] - near_reference[0]), fast))
    return readings


def wrong_decisions(readings):
    """Readings whose fast bit disagrees with the order of the edges (divided first reads fast)."""
    wrong = 0
    for skew, fast in readings:
        if not np.isfinite(skew) or skew == 0:
            raise ValueError(f"skew {skew} gives no expected decision")
        wrong += int(fast != (skew < 0))
    return wrong
