#!/usr/bin/env python3
"""The model bench: fits the model at the corner, runs it in Icarus and compares its read access with the transistors."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from namra import decks, macro_run, model_sim, read_access_post, read_fit, timing, vectors, write_fit  # noqa: E402


def write_side(folder, header, netlist, vdd):
    """Write-side parameters from row 15 cut from the extracted array."""
    return write_fit.fit(folder, header, netlist, vdd, extracted=True)


def slowest_read(times, columns, vdd, cycles=decks.MODEL_ACCESS):
    """Slowest read of 1 of a read_access deck of cycles; a read of 0 that does not hold fails."""
    wordlines = {0: columns[0], 15: columns[1]}
    worst = 0.0
    for start, end, word, cycle in decks.read_access_windows(cycles):
        row = cycles[cycle].read_row
        for column in range(vectors.WIDTH):
            window = (start, end, (word >> column) & 1)
            found, _ = timing.access_time(times, wordlines[row], columns[2 + column], window, vdd)
            if found is not None:
                worst = max(worst, found)
    if worst <= 0:
        raise RuntimeError("the transistor read access has no read of 1")
    return worst


def read_timing(times, columns, vdd, cycles=decks.MODEL_ACCESS):
    """(CLK to the slowest master node, falling CLK to the slowest Q) in ns, in the last read of the deck.

    columns are CLK, the 16 columns' fed-back master nodes and the 16 Q, as decks.MODEL_TIMING_NODES.
    The read of 1 raises every master node in its high phase and every Q after its falling clock; the
    first is the clock-high time that the read needs, the second CLK to Q.
    """
    if len(columns) != 1 + 2 * vectors.WIDTH:
        raise ValueError(f"{len(columns)} timing traces, expected {1 + 2 * vectors.WIDTH}")
    start, end, word, cycle = decks.read_access_windows(cycles)[-1]
    if word != vectors.MASK:
        raise ValueError("the deck's last read is not a read of all 1s")
    half = vdd / 2
    rises = [t for t in timing.crossings(times, columns[0], half, "rise") if start <= t <= end]
    falls = [t for t in timing.crossings(times, columns[0], half, "fall") if start <= t <= end + decks.MODEL_AFTER_FALL]
    if len(rises) != 1 or len(falls) != 1:
        raise ValueError(f"the last read has {len(rises)} rising and {len(falls)} falling clock edges")
    high = fall = 0.0
    for column in range(vectors.WIDTH):
        master = [t for t in timing.crossings(times, columns[1 + column], half, "rise") if rises[0] <= t <= falls[0]]
        q = [t for t in timing.crossings(times, columns[1 + vectors.WIDTH + column], half, "rise") if t >= falls[0]]
        if not master or not q:
            raise ValueError(f"column {column}: the read of 1 {'never reached the master' if not master else 'never reached Q'}")
        high = max(high, master[0] - rises[0])
        fall = max(fall, q[0] - falls[0])
    return high, fall


def transistor_access(folder, vdd):
    """The read of 1 from the far row on the whole transistor macro, after a read of 0: (access, clock high, CLK to Q)."""
    macro_run.write_deck(folder, decks.model_access())
    macro_run.run(folder)
    times, columns = read_access_post.read_traces((folder / "access.txt").read_text(), 2 + vectors.WIDTH)
    access = slowest_read(times, columns, vdd)
    times, columns = read_access_post.read_traces((folder / "timing.txt").read_text(), len(decks.MODEL_TIMING_NODES))
    return (access, *read_timing(times, columns, vdd))


def error_pct(model, transistor):
    if transistor <= 0 or model <= 0:
        raise ValueError(f"read access must be positive (model {model:g}, transistor {transistor:g} ns)")
    return 100 * abs(model - transistor) / transistor


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # the transistor deck waits in its slot while the fits run
    with ThreadPoolExecutor(max_workers=2) as pool:
        macro = pool.submit(transistor_access, folder / "read_access", vdd)
        params, table = read_fit.fit(folder / "read_fit", header, netlist, vdd, os.environ.get("SIGNOFF_CORNER", "corner"))
        params.update(write_side(folder / "write_fit", header, netlist, vdd))
        lines = [f"{name} = {value:.6g}" for name, value in sorted(params.items())] + [f"READ_TABLE = {table}"]
        (folder / "model_parameters.txt").write_text("\n".join(lines) + "\n")
        model, model_high = model_sim.read_access(params, folder / "model", table)
        transistor, high, clk_to_q = macro.result()

    print(f"model_read_access_ns = {model:.4f}")
    print(f"t_access_ns = {transistor:.4f}")
    print(f"read_access_error_pct = {error_pct(model, transistor):.2f}")
    # the clock-high time of a read: CLK to RWL, access and the flip-flop's setup in the model; CLK to
    # the slowest master node fed back on the transistors
    print(f"model_read_clock_high_ns = {model_high:.4f}")
    print(f"read_clock_high_ns = {high:.4f}")
    print(f"model_clk_to_q_ns = {params['CLK_TO_Q_NS']:.4f}")
    print(f"clk_to_q_ns = {clk_to_q:.4f}")


if __name__ == "__main__":
    main()
