#!/usr/bin/env python3
"""The trim: the lowest TRIM code that passes the model's march, plus two."""
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from namra import decks, vectors, write_fit, write_margin  # noqa: E402

TRIM_VDD = 1.5
TRIM_TEMP = 27
GUARD = 2
TOP = 7
# a single 1 at each end of the word, written over stored 0s and read back
LOADED_WORDS = [0x8000, 0x0001]


class NoCode(RuntimeError):
    pass


def search(passes, codes=range(8)):
    """First passing code plus the guard, capped at 7; no pass, or a pass at the first code, fails."""
    codes = list(codes)
    for code in codes:
        if passes(code):
            if code == codes[0]:
                raise NoCode(f"code {code} passes, so the search has no failing code to start from")
            return min(code + GUARD, TOP)
    raise NoCode(f"no code from {codes[0]} to {codes[-1]} passes")


def trim_header(text):
    """The corner's header with the trim point's temperature and supply."""
    return decks.replace_lines(text, {r"\.temp\s.*": f".temp {TRIM_TEMP}",
                                r"\.param\s+vdd\s*=.*": f".param vdd={TRIM_VDD:g}"})


def process(text):
    """The corner named on the header's first line."""
    first = text.splitlines()[0] if text else ""
    # a mismatch run names its sample after the corner
    match = re.fullmatch(r"\*\s*(\w+)(?:\s+sample\s+\d+)?\s*", first)
    if not match:
        raise ValueError(f"cannot read the process from {first!r}")
    return match.group(1)


def loaded_cycles():
    """Row 0 cleared, each loaded word written over 0s into its own row, then both read back."""
    cycles = [vectors.Cycle(0, 0x0000, None), vectors.Cycle(1, 0x0000, None)]
    cycles += [vectors.Cycle(row, word, None) for row, word in enumerate(LOADED_WORDS)]
    cycles += [vectors.Cycle(None, None, row) for row in range(len(LOADED_WORDS))]
    return vectors.check(cycles)


def model_passes(params, folder, table=None):
    """A pass function over codes: the full march and the loaded words, no bit wrong; table is the
    model's read table (its default at tt when None)."""
    from namra import model_sim

    def passes(code):
        errors = 0
        for name, cycles in (("march", vectors.full_pattern()), ("loaded", loaded_cycles())):
            result = model_sim.run_cycles(params, code, cycles, folder / f"code{code}_{name}", table=table)
            if result["bits_expected"] <= 0:
                raise RuntimeError(f"the model checked no bit of the {name} pattern")
            errors += result["bit_errors"]
        print(f"trim code {code}: {errors} bit errors")
        return errors == 0

    return passes


def read_side(folder, header, netlist):
    """The model's read parameters and read table at the trim point."""
    from namra import read_fit
    return read_fit.fit(folder / "read_fit", header, netlist, TRIM_VDD, "the trim point")


def step_ratio(pulses, cut):
    """Least P(k+2)/P(k) of the fit's far-end WWL widths; a missing or clock-cut pulse fails."""
    for code, (pulse, clocked) in enumerate(zip(pulses, cut)):
        if pulse <= 0 or clocked:
            raise ValueError(f"code {code} has {'a pulse cut by CLK' if clocked else 'no pulse'}, so the law has no step ratio")
    return write_margin.step_ratio(pulses)


def run(folder, law=False):
    """Trim at the corner's process, 1.5 V and 27 C; prints and returns the code.

    With law set, the least step ratio of the fit's pulse widths is printed before the search.
    The fit's shortest writes are searched only until every code is decided (write_fit.search)."""
    return run_detail(folder, law, code_only=True)["code"]


def run_detail(folder, law=False, code_only=False, largest=False):
    """run(), returning the code with the fit's far-end widths, their cut flags and the fit's
    shortest write (the largest of its three transitions) at the trim point; with code_only that
    shortest write is a passing bound that decides the code, not the shortest write. With largest,
    only that largest shortest write is searched to the tolerance (write_fit.largest_first)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    header = folder / "trim_header.spice"
    header.write_text(trim_header(source))
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    params, pulses, cut = write_fit.measure(folder / "write_fit", header, netlist, TRIM_VDD, True, code_only, largest)
    if law:
        print(f"fit_step_ratio = {step_ratio(pulses, cut):.4f}", flush=True)
    read_params, table = read_side(folder, header, netlist)
    params.update(read_params)
    passes = model_passes(params, folder / "model", table)
    outcomes = {}

    def recorded(code):
        outcomes[code] = passes(code)
        return outcomes[code]

    code = search(recorded)
    print(f"first_passing_code = {max(outcomes)}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"trim conditions: process {process(source)}, {TRIM_VDD:g} V, {TRIM_TEMP} C, row 15 cut from the extracted array")
    print(f"trim_cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    print(f"trim_code = {code}")
    minimum = max(params[name] for name in write_fit.CASES)
    return {"code": code, "pulses": pulses, "cut": cut, "minimum": minimum}


def main():
    # The trim bench's row judges the fit's pulse law, printed before the search. A search that
    # finds no code is reported here and not raised, since a failed command would void that figure.
    # The benches that need the code still fail on it.
    try:
        run(Path(os.environ["SIGNOFF_DIR"]) / "trim", law=True)
    except NoCode as error:
        print(f"trim search found no code: {error}")


if __name__ == "__main__":
    main()
