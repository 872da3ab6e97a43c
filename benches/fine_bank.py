#!/usr/bin/env python3
"""DCO fine bank under the kit's mismatch: frequency on both sides of each major carry in one band."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import measure  # noqa: E402
import rawfile  # noqa: E402
import restart  # noqa: E402
import spicebench  # noqa: E402
from spicebench import BenchError  # noqa: E402
from dco_core_tune import BANDS, FINE_BITS, NEXT_STAGES, TRACK_BITS, TRACK_MID, band_select, process_of  # noqa: E402

BAND = 3
T_EN = 0.2e-9
RETRIES = 2

DECK = """* fine bank carries, the fine code stepped in one run
.include {header}
.include {netlist}
.option method=trap

vvdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
vvss vss 0 0

* en from a logic gate, 50 ps edges through 1 kohm
ven en_drive 0 pulse(0 {vdd} {t_en} 50p 50p 1 2)
ren en_drive en 1k

* code levels from the logic's flip-flops
{levels}

xdut {ports} dco_core

{next_stages}
.control
set num_threads=1
set filetype=binary
option reltol={reltol}
save v(dco_clk)
tran 1p {stop:.4e} 0 {step!r}
write {raw} v(dco_clk)
.endc
.end
"""


def carry_codes(bits=FINE_BITS):
    """(k, code below, code above) for each major carry: bits below k all set against bit k alone."""
    return [(k, 2 ** k - 1, 2 ** k) for k in range(1, bits)]


def step_pct(faster, slower):
    """Frequency removed from faster to slower, in percent of faster."""
    return 100 * (faster - slower) / faster


def carry_steps(frequencies, bits=FINE_BITS):
    """{k: step in percent} over each major carry; a higher fine code must be slower.

    frequencies maps fine code to frequency; every carry's two codes must be there and positive.
    """
    steps = {}
    for k, below, above in carry_codes(bits):
        for code in (below, above):
            if code not in frequencies:
                raise BenchError(f"no frequency for fine code {code}")
            if not frequencies[code] > 0:
                raise BenchError(f"fine code {code}: frequency {frequencies[code]}")
        steps[k] = step_pct(frequencies[below], frequencies[above])
    return steps


def monotonic_errors(steps):
    """Carries whose step goes the wrong way or not at all."""
    return sum(1 for step in steps.values() if not step > 0)


def subckt_ports(netlist, name="dco_core"):
    """Port names of a subcircuit in a SPICE netlist, continuation lines joined."""
    lines = Path(netlist).read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return [port for port in ports if "=" not in port]
    raise BenchError(f"{netlist} has no subcircuit {name}")


def code_levels(ports, band, fine, track=TRACK_MID):
    """Logic level of every code port (band_sel*, fine*, track*) for this code."""
    select = band_select(band)
    levels = {}
    for port in ports:
        match = re.fullmatch(r"(band_sel|fine|track)(\d+)", port)
        if not match:
            continue
        bit = int(match.group(2))
        word = {"band_sel": select, "fine": fine, "track": track}[match.group(1)]
        levels[port] = word >> bit & 1
    widths = {prefix: sum(1 for port in levels if re.fullmatch(prefix + r"\d+", port))
              for prefix in ("band_sel", "fine", "track")}
    if widths["fine"] != FINE_BITS or widths["track"] != TRACK_BITS or widths["band_sel"] == 0:
        raise BenchError(f"dco_core code ports {widths}, want {FINE_BITS} fine and {TRACK_BITS} track bits")
    return levels


def stepped_deck(header, netlist, vdd, ports, band, codes, times, stop, step, raw):
    """One run that starts the ring once and sets fine code codes[k] from times[k], at one time step."""
    levels = [code_levels(ports, band, fine) for fine in codes]
    sources = []
    for port in levels[0]:
        sources += restart.level_source(port, [(time, level[port]) for time, level in zip(times, levels)], vdd)
    return DECK.format(header=header, netlist=netlist, vdd=f"{vdd:g}", t_en=f"{T_EN:g}", levels="\n".join(sources),
                       ports=" ".join(ports), next_stages=NEXT_STAGES, reltol=spicebench.RELTOL, stop=stop,
                       step=step, raw=raw)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spicebench.CORNERS), default="typical")
    parser.add_argument("--seed", type=int, help="the kit's mismatch at this seed, outside signoff")
    parser.add_argument("--band", type=int, default=BAND, choices=range(BANDS))
    parser.add_argument("--run-dir", help="run folder (default runs/fine_bank)")
    arguments = parser.parse_args()

    run_dir = spicebench.run_folder("fine_bank", arguments.run_dir)
    header, netlist, vdd = spicebench.setup_sample(run_dir, arguments.corner, ["dco_core"], arguments.seed)
    ports = subckt_ports(netlist)
    if ports[0] != "en" or ports[-3:] != ["dco_clk", "vdd", "vss"]:
        raise BenchError(f"dco_core ports {ports[:1]} ... {ports[-3:]}, want en ... dco_clk vdd vss")

    codes = sorted({code for _, below, above in carry_codes() for code in (below, above)})
    slowdown = characterise.PROCESS_SLOWDOWN.get(process_of(arguments.corner), 1.6)
    periods = [characterise.typical_period(arguments.band, fine, slowdown) for fine in codes]
    cpu = 0.0
    for attempt in range(RETRIES + 1):
        name = f"fine_bank_band{arguments.band}" + (f"_retry{attempt}" if attempt else "")
        times, stop = characterise.stepped_times(periods, characterise.code_settle_time(slowdown), start=T_EN)
        # one step for every code, as the model bench's band runs take it, so that both codes of a
        # carry see the same time grid
        step = (min(periods) + max(periods)) / 2 / characterise.STEPS_PER_PERIOD
        deck = stepped_deck(header, netlist, vdd, ports, arguments.band, codes, times, stop, step, f"{name}.raw")
        (run_dir / f"{name}.sp").write_text(deck)
        _, _, seconds = spicebench.run_ngspice(run_dir, f"{name}.sp", outputs=[f"{name}.raw"])
        cpu += seconds
        vectors = rawfile.read_raw(run_dir / f"{name}.raw")
        edges = measure.rising_edges(vectors["time"], vectors["v(dco_clk)"], vdd)
        frequencies, short = characterise.stepped_frequencies(edges, codes, times, stop,
                                                              characterise.code_settle_time(slowdown), start=T_EN)
        if not short:
            break
        periods = [1.1 * short[code] if short.get(code) else 3 * period if code in short else period
                   for code, period in zip(codes, periods)]
    else:
        raise BenchError(f"too few dco_clk edges at fine codes {sorted(short)} after {RETRIES} longer runs")

    steps = carry_steps(frequencies)
    figures = {"monotonic_errors": monotonic_errors(steps), "smallest_step_pct": min(steps.values()),
               "band": arguments.band}
    figures.update({f"carry{k}_step_pct": step for k, step in steps.items()})
    figures["f_fine1_mhz"] = frequencies[1] / 1e6
    figures["cpu_seconds"] = cpu
    spicebench.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, rawfile.RawFileError, ValueError) as error:
        print(f"fine_bank: {error}", file=sys.stderr)
        sys.exit(2)
