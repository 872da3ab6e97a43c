"""DCO frequency of a search word and tracking code, from per-band measurements."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

BANDS = 8
FINE_BITS = 7
LAST_FINE = 2 ** FINE_BITS - 1
TRACK_MID = 64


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
        data = {"source": self.source, "corner": self.corner, "bands": self.bands}
        Path(path).write_text(json.dumps(data, indent=2) + "\n")

    def scaled(self, factor):
        """The same table with every frequency multiplied by factor."""
        bands = [dict(band, fine0_mhz=band["fine0_mhz"] * factor, fine127_mhz=band["fine127_mhz"] * factor)
                 for band in self.bands]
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

    def figures(self):
        return {
            "dco_slowest_mhz": self.slowest_mhz(),
            "dco_fastest_mhz": self.fastest_mhz(),
            "dco_monotonic_errors": self.monotonic_errors(),
            "dco_widest_gap_steps": self.widest_gap_steps(),
        }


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
