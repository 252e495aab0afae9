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


def transistor_access(folder, vdd):
    """The read of 1 from the far row on the whole transistor macro, after a read of 0."""
    macro_run.write_deck(folder, decks.model_access())
    macro_run.run(folder)
    times, columns = read_access_post.read_traces((folder / "access.txt").read_text(), 2 + vectors.WIDTH)
    return slowest_read(times, columns, vdd)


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
        params = read_fit.fit(folder / "read_fit", header, netlist, vdd)
        params.update(write_side(folder / "write_fit", header, netlist, vdd))
        lines = [f"{name} = {value:.6g}" for name, value in sorted(params.items())]
        (folder / "model_parameters.txt").write_text("\n".join(lines) + "\n")
        model = model_sim.read_access(params, folder / "model")
        transistor = macro.result()

    print(f"model_read_access_ns = {model:.4f}")
    print(f"t_access_ns = {transistor:.4f}")
    print(f"read_access_error_pct = {error_pct(model, transistor):.2f}")


if __name__ == "__main__":
    main()
