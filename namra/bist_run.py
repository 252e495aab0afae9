#!/usr/bin/env python3
"""The bist bench: the march self-test engine in Icarus, around the model and around a memory with a stuck cell."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from namra import model_sim, vectors  # noqa: E402

ENGINE = ROOT / "rtl" / "namra_bist.sv"
BENCH = ROOT / "rtl" / "tb" / "namra_bist_tb.sv"
MODEL = ROOT / "model" / "namra_macro.sv"
FIGURES = ("checks", "failed_checks", "unknown_outputs")
TIMEOUT_S = 120

# stuck cells of the bench memory, as (row, bit, value)
STUCK = [(0, 0, 0), (0, 0, 1), (5, 9, 1), (10, 3, 0), (15, 15, 0), (15, 15, 1), (7, 14, 1), (8, 1, 0)]


def pattern_words(cycles):
    """One word per cycle, {WE, WA, WD, RE, RA}, with the address and data of an idle port at 0."""
    words = []
    for cycle in cycles:
        word = 0
        if cycle.write_row is not None:
            word |= 1 << 25 | cycle.write_row << 21 | cycle.write_data << 5
        if cycle.read_row is not None:
            word |= 1 << 4 | cycle.read_row
        words.append(word)
    return words


def parse_bench(text):
    """Figures of one bench run. Raises when a figure is missing, repeated or garbled, or the run did not end."""
    if not re.search(r"^bench end$", text, re.M):
        raise ValueError("bench did not reach its end")
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (.*)$", line)
        if not match or match[1] not in FIGURES:
            continue
        if not re.fullmatch(r"\d+", match[2]):
            raise ValueError(f"garbled figure: {line!r}")
        if match[1] in figures:
            raise ValueError(f"figure printed twice: {match[1]}")
        figures[match[1]] = int(match[2])
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"figures missing: {', '.join(missing)}")
    if figures["checks"] == 0:
        raise ValueError("bench made no checks")
    return figures


def compile_bench(folder, model):
    sources = [str(ENGINE), str(BENCH)]
    defines = []
    name = "memory"
    if model:
        sources.insert(0, str(model))
        defines = ["-DMODEL", f'-DNAMRA_READ_TABLE="{model_sim.DEFAULT_TABLE}"']
        name = "model"
    binary = folder / f"bench_{name}.vvp"
    result = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(binary), *sources],
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return binary


def run_case(folder, binary, name, plusargs):
    result = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True,
                            timeout=TIMEOUT_S, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: vvp exited with {result.returncode}")
    return parse_bench(result.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "build/bist"))
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    model = Path(os.environ.get("NAMRA_MODEL", MODEL))
    if not model.is_file():
        raise FileNotFoundError(f"model not found: {model}")

    pattern = folder / "pattern.hex"
    pattern.write_text("".join(f"{word:07x}\n" for word in pattern_words(vectors.march_c_minus())))
    common = [f"+pattern={pattern.resolve()}"]

    with_model = compile_bench(folder, model)
    with_memory = compile_bench(folder, None)
    cases = [
        ("model", with_model, []),
        ("model_reset", with_model, ["+reset_midway=30"]),
        ("memory", with_memory, []),
    ]
    for row, bit, value in STUCK:
        cases.append((f"stuck_row{row}_bit{bit}_at{value}", with_memory,
                      [f"+stuck_row={row}", f"+stuck_bit={bit}", f"+stuck_value={value}", "+expect_pass=0",
                       f"+expect_address={row}", f"+expect_bit={bit}"]))

    failures = unknown = 0
    for name, binary, plusargs in cases:
        figures = run_case(folder, binary, name, common + plusargs)
        print(f"{name}: {figures['checks']} checks, {figures['failed_checks']} failed, "
              f"{figures['unknown_outputs']} unknown outputs")
        failures += figures["failed_checks"]
        unknown += figures["unknown_outputs"]
    print(f"model file {model}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
