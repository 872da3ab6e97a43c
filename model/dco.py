"""DCO frequency of a search word and tracking code, from per-band measurements."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

BANDS = 8
FINE_BITS = 7
LAST_FINE = 2 ** FINE_BITS - 1
TRACK_MID = 64
# codes measured in each band: 0, then 2^k - 1 and 2^k for each bit k, and the last code
CARRY_FINES = sorted({0, LAST_FINE} | {(1 << k) - 1 for k in range(FINE_BITS)} | {1 << k for k in range(FINE_BITS)})


class TableError(ValueError):
    pass


def _positive(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise TableError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise TableError(f"{what} must be a positive finite number, not {value}")
    return value


def _finite(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise TableError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise TableError(f"{what} must be finite, not {value}")
    return value


class DcoTable:
    """Per-band DCO measurements and the frequency of every code built from them.

    Each band gives its frequency at fine code 0 and at the last fine code, the frequency removed at
    each fine bit's major carry (code 2**k - 1 to 2**k, in percent of the frequency before the step),
    and the frequency removed per tracking LSB around mid-scale (percent). A set fine bit adds its own
    period weight, so the period of a code is the sum of its bits' weights (superposition).

    A band may also give measured_mhz, its frequency at every code of CARRY_FINES. Where every band
    does, each set fine bit adds its own capacitance instead, and the period follows the band's
    measured curve of period against capacitance (see _curve). The period weights are kept for
    behavioural oscillators either way.
    """

    def __init__(self, bands, source="", corner=""):
        if not isinstance(bands, (list, tuple)) or len(bands) != BANDS:
            raise TableError(f"need {BANDS} bands")
        self.bands = []
        for index, band in enumerate(bands):
            if not isinstance(band, dict):
                raise TableError(f"band {index} is not a mapping")
            try:
                carries = band["carry_pct"]
                entry = {
                    "fine0_mhz": _positive(band["fine0_mhz"], f"band {index} fine0_mhz"),
                    "fine127_mhz": _positive(band["fine127_mhz"], f"band {index} fine127_mhz"),
                    "track_lsb_pct": _finite(band["track_lsb_pct"], f"band {index} track_lsb_pct"),
                }
            except KeyError as missing:
                raise TableError(f"band {index} has no {missing}") from None
            if not isinstance(carries, (list, tuple)) or len(carries) != FINE_BITS:
                raise TableError(f"band {index} needs {FINE_BITS} carry_pct values")
            entry["carry_pct"] = [_finite(value, f"band {index} carry_pct[{k}]") for k, value in enumerate(carries)]
            if "measured_mhz" in band:
                entry["measured_mhz"] = _measured(band["measured_mhz"], index)
            self.bands.append(entry)
        self.source = source
        self.corner = corner
        self._build()

    # period weights
    def _build(self):
        self.fastest_period = np.empty(BANDS)
        self.weights = np.empty((BANDS, FINE_BITS))
        self.superposition_error = np.empty(BANDS)
        self.track_gain = np.empty(BANDS)
        for index, band in enumerate(self.bands):
            base = 1e-6 / band["fine0_mhz"]
            weights = np.zeros(FINE_BITS)
            for k in range(FINE_BITS):
                before = 1 / (base + weights[:k].sum())
                after = before * (1 - band["carry_pct"][k] / 100)
                if after <= 0:
                    raise TableError(f"band {index} carry {k} removes the whole frequency")
                weights[k] = 1 / after - base
            span = 1e-6 / band["fine127_mhz"] - base
            total = weights.sum()
            if total == 0 or span / total <= 0:
                raise TableError(f"band {index}: carries and fine end points disagree in sign")
            # Scale the weights so that both measured ends are met exactly. A common factor keeps
            # the sign of every carry step, so the monotonic count is not touched.
            self.superposition_error[index] = total / span - 1
            self.fastest_period[index] = base
            self.weights[index] = weights * span / total
            self.track_gain[index] = band["track_lsb_pct"] / 100
        bits = (np.arange(LAST_FINE + 1)[:, None] >> np.arange(FINE_BITS)) & 1
        self.measured = all("measured_mhz" in band for band in self.bands)
        if self.measured:
            self.capacitances = np.empty((BANDS, FINE_BITS))
            self.periods = np.empty((BANDS, LAST_FINE + 1))
            for index, band in enumerate(self.bands):
                capacitances, curve = _curve(band["measured_mhz"], index)
                self.capacitances[index] = capacitances
                self.periods[index] = curve(bits @ capacitances)
        else:
            self.periods = self.fastest_period[:, None] + self.weights @ bits.T
        self.frequencies = 1 / self.periods

    # JSON
    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except FileNotFoundError:
            raise TableError(f"no DCO table at {path}") from None
        except json.JSONDecodeError as error:
            raise TableError(f"{path} is not JSON: {error}") from None
        if not isinstance(data, dict) or "bands" not in data:
            raise TableError(f"{path} has no bands")
        return cls(data["bands"], data.get("source", ""), data.get("corner", ""))

    def save(self, path):
        bands = [dict(band, measured_mhz={str(fine): mhz for fine, mhz in band["measured_mhz"].items()})
                 if "measured_mhz" in band else band for band in self.bands]
        data = {"source": self.source, "corner": self.corner, "bands": bands}
        Path(path).write_text(json.dumps(data, indent=2) + "\n")

    def scaled(self, factor):
        """The same table with every frequency multiplied by factor."""
        bands = [dict(band, fine0_mhz=band["fine0_mhz"] * factor, fine127_mhz=band["fine127_mhz"] * factor)
                 for band in self.bands]
        for band in bands:
            if "measured_mhz" in band:
                band["measured_mhz"] = {fine: mhz * factor for fine, mhz in band["measured_mhz"].items()}
        return DcoTable(bands, self.source, self.corner)

    # frequency of a code
    def frequency(self, word, track=TRACK_MID):
        band, fine = word >> FINE_BITS, word & LAST_FINE
        return 1 / (self.periods[band, fine] * (1 + self.track_gain[band] * (track - TRACK_MID)))

    def word_frequencies(self):
        """Frequency of every search word at tracking code 64, indexed by the word."""
        return self.frequencies.reshape(-1)

    # derived figures
    def slowest_mhz(self):
        return float(self.frequencies.min()) / 1e6

    def fastest_mhz(self):
        return float(self.frequencies.max()) / 1e6

    def monotonic_errors(self):
        """Code steps that do not slow the ring: fine within each band, and band to band at fine 0."""
        within = int(np.sum(np.diff(self.frequencies, axis=1) >= 0))
        across = int(np.sum(np.diff(self.frequencies[:, 0]) >= 0))
        return within + across

    def widest_gap_steps(self, low=450e6, high=900e6):
        """Widest stretch of [low, high] that no search word reaches, in nominal fine steps.

        Every fine bit adds a fixed load, so a band's nominal fine step is its fine span in period over
        127, and gaps are measured in period too. A band of evenly weighted bits then steps exactly one
        nominal fine step from code to code, although its steps in frequency grow towards fine code 0.
        A gap inside the range of one or more bands counts in steps of the coarsest of them, since each
        of them reaches it within its own step. A hole that no band spans counts in steps of the band
        of the word just above it, the word that the search ends on for a target inside the hole. A
        range end that no word reaches gives an infinite gap.
        """
        periods = self.periods.reshape(-1)
        bands = np.repeat(np.arange(BANDS), LAST_FINE + 1)
        order = np.argsort(periods)
        periods, bands = periods[order], bands[order]
        first, last = self.periods[:, 0], self.periods[:, LAST_FINE]
        steps = (last - first) / LAST_FINE
        if np.any(steps <= 0) or periods[0] > 1 / high or periods[-1] < 1 / low:
            return math.inf
        shorter, longer = periods[:-1], periods[1:]
        width = np.clip(np.minimum(longer, 1 / low) - np.maximum(shorter, 1 / high), 0, None)
        spanning = (first[None, :] <= shorter[:, None]) & (longer[:, None] <= last[None, :])
        unit = np.where(spanning.any(axis=1), np.max(np.where(spanning, steps[None, :], 0), axis=1),
                        steps[bands[:-1]])
        return float(np.max(width / unit))

    def measured_gap_steps(self, low=450e6, high=900e6):
        """Bound on the widest stretch of [low, high] that no search word reaches, in nominal fine
        steps, from measured codes alone.

        Within a band a code step is the step of the carry it makes, and the period's slope against the
        bank's capacitance falls as the capacitance grows, so a bit's major carry, at the lowest code
        that makes it, is the widest of its carries. No gap inside a band's span is then wider than the
        band's largest measured major carry. Between consecutive band ends every gap lies inside
        the span of each band that covers that stretch, so it is bounded by the smallest of their
        largest carries, counted in steps of the coarsest of them as widest_gap_steps counts. A stretch
        that no band covers is a gap between two measured band ends, counted in steps of the band of its
        faster end. A range end that no measured code reaches gives an infinite gap.
        """
        if not self.measured:
            raise TableError("the table has no measured carries, so no gap can be bounded from them")
        first = np.array([1e-6 / band["measured_mhz"][0] for band in self.bands])
        last = np.array([1e-6 / band["measured_mhz"][LAST_FINE] for band in self.bands])
        steps = (last - first) / LAST_FINE
        largest = np.array([max(carry_steps(band["measured_mhz"])) for band in self.bands])
        if np.any(steps <= 0) or first.min() > 1 / high or last.max() < 1 / low:
            return math.inf
        bounds = np.unique(np.concatenate((first, last, [1 / high, 1 / low])))
        widest = 0.0
        for shorter, longer in zip(bounds[:-1], bounds[1:]):
            width = min(longer, 1 / low) - max(shorter, 1 / high)
            if width <= 0:
                continue
            spanning = (first <= shorter) & (longer <= last)
            if spanning.any():
                gap = min(width, float(largest[spanning].min())) / float(steps[spanning].max())
            else:
                faster = int(np.argmin(np.where(last <= shorter, shorter - last, np.inf)))
                gap = width / steps[faster]
            widest = max(widest, gap)
        return widest

    def figures(self):
        """The DCO's figures; the widest gap is bounded from measured codes where the table has them."""
        figures = {
            "dco_slowest_mhz": self.slowest_mhz(),
            "dco_fastest_mhz": self.fastest_mhz(),
            "dco_monotonic_errors": self.monotonic_errors(),
        }
        if self.measured:
            figures["dco_widest_gap_steps"] = self.measured_gap_steps()
            figures["dco_predicted_gap_steps"] = self.widest_gap_steps()
        else:
            figures["dco_widest_gap_steps"] = self.widest_gap_steps()
        return figures

    def fine_steps(self, word, period):
        """How far the table's period at word lies from period, in nominal fine steps of its band."""
        band = word >> FINE_BITS
        step = (self.periods[band, LAST_FINE] - self.periods[band, 0]) / LAST_FINE
        return float((self.periods[band, word & LAST_FINE] - period) / step)


def _measured(measured, index):
    """{fine: MHz} of a band's measured codes, keys as integers; every code of CARRY_FINES must be there."""
    if not isinstance(measured, dict):
        raise TableError(f"band {index} measured_mhz is not a mapping")
    values = {}
    for fine, mhz in measured.items():
        try:
            code = int(fine)
        except (TypeError, ValueError):
            raise TableError(f"band {index} measured_mhz has a code {fine!r}") from None
        if not 0 <= code <= LAST_FINE:
            raise TableError(f"band {index} measured_mhz has code {code} outside 0 to {LAST_FINE}")
        values[code] = _positive(mhz, f"band {index} measured_mhz[{code}]")
    missing = [fine for fine in CARRY_FINES if fine not in values]
    if missing:
        raise TableError(f"band {index} measured_mhz has no codes {missing}")
    return values


def carry_steps(measured):
    """Period added at each major carry, 2^k - 1 to 2^k, in seconds, from {fine: MHz}."""
    return [1e-6 / measured[1 << k] - 1e-6 / measured[(1 << k) - 1] for k in range(FINE_BITS)]


def _curve(measured, index):
    """Capacitance of each fine bit, in units of bit 0's, and the period in seconds against capacitance.

    The bank's varactors are binary copies, so the band's codes 2^k - 1 put the ring at capacitances
    0 to 127 units, and the curve through them is the period against capacitance. The ring's period
    grows less than linearly with it, so superposing periods overstates codes of many bits. Bit k's
    capacitance is where the curve reaches the period of code 2^k; the curve's point for code
    2^(k+1) - 1 sits at the sum of the capacitances up to bit k, so each bit is solved for in turn.
    """
    capacitance = [1.0]
    knots = [0.0, 1.0]
    periods = [1e-6 / measured[0], 1e-6 / measured[1]]
    for k in range(1, FINE_BITS):
        below = sum(capacitance)
        target = 1e-6 / measured[1 << k]
        ones = 1e-6 / measured[(1 << (k + 1)) - 1]

        def miss(units):
            return float(PchipInterpolator(knots + [below + units], periods + [ones])(units)) - target

        low, high = 1e-3, 8.0 * (1 << k)
        if miss(low) * miss(high) > 0:
            raise TableError(f"band {index}: the period at fine code {1 << k} lies outside the band's "
                             f"measured curve, so bit {k} has no capacitance")
        units = brentq(miss, low, high, xtol=1e-9)
        capacitance.append(units)
        knots.append(below + units)
        periods.append(ones)
    return np.array(capacitance), PchipInterpolator(knots, periods)


def from_bench_output(text, source="", corner=""):
    """Table from the figures that benches/dco_core_tune.py prints with carries in every band.

    Carries are taken in percent where the bench prints them so, else in fine LSB of the band.
    """
    values = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            values[match.group(1)] = match.group(2)
    if not corner:
        corner = values.get("corner", "")

    def get(name):
        if name not in values:
            raise TableError(f"the bench output has no {name}")
        return _finite(values[name], name)

    bands = []
    for band in range(BANDS):
        fastest = get(f"f_band{band}_fine0_mhz")
        slowest = get(f"f_band{band}_fine{LAST_FINE}_mhz")
        lsb_pct = 100 * (fastest - slowest) / fastest / LAST_FINE
        names = [f"fine_bit0_band{band}"] + [f"fine_carry{k}_band{band}" for k in range(1, FINE_BITS)]
        carries = [get(f"{name}_pct") if f"{name}_pct" in values else get(f"{name}_lsb") * lsb_pct
                   for name in names]
        # the two steps either side of mid-scale where the bench gives them, else the bank's span
        if f"track_step65_band{band}_pct" in values:
            track = (get(f"track_carry6_band{band}_pct") + get(f"track_step65_band{band}_pct")) / 2
        else:
            track = (get(f"track_span_up_band{band}_pct") + get(f"track_span_down_band{band}_pct")) / (2 ** 7 - 1)
        bands.append({"fine0_mhz": fastest, "fine127_mhz": slowest, "carry_pct": carries, "track_lsb_pct": track})
    return DcoTable(bands, source, corner)


def main():
    parser = argparse.ArgumentParser(description="Build a DCO table from the DCO bench's output, or print its figures.")
    parser.add_argument("--from-bench", help="output of benches/dco_core_tune.py with --carry-bands 0,1,2,3,4,5,6,7")
    parser.add_argument("--source", default="", help="the run that made the bench output")
    parser.add_argument("--corner", default="", help="the corner of the bench output")
    parser.add_argument("--output", help="JSON table to write")
    parser.add_argument("table", nargs="?", help="JSON table to read")
    arguments = parser.parse_args()
    if arguments.from_bench:
        table = from_bench_output(Path(arguments.from_bench).read_text(), arguments.source, arguments.corner)
    elif arguments.table:
        table = DcoTable.load(arguments.table)
    else:
        parser.error("give a table or --from-bench")
    if arguments.output:
        table.save(arguments.output)
    for name, value in table.figures().items():
        print(f"{name} = {value:.6g}")
    for band in range(BANDS):
        print(f"superposition_error_band{band}_pct = {100 * table.superposition_error[band]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        print(f"model.dco: {error}", file=sys.stderr)
        sys.exit(2)
