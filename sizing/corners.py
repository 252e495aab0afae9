"""Process, supply and temperature of the sizing runs: the typical point and the locked corners."""
import os
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"

CORNERS = {
    "tt": ("tt", 1.5, 27),
    "ss": ("ss", 1.35, 70),
    "ff": ("ff", 1.65, 70),
    "fs": ("fs", 1.35, 0),
    "sf": ("sf", 1.35, 70),
}


def header(corner):
    process, vdd, temp = CORNERS[corner]
    return f"* sizing run at {corner}\n.lib {LIBRARY} {process}\n.temp {temp}\n.param vdd={vdd}\n"


def run(deck, outputs, limit=600):
    """Runs one ngspice deck in a fresh folder and returns the text of each output file."""
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "deck.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=limit)
        texts = {}
        for name in outputs:
            path = Path(folder) / name
            if done.returncode != 0 or not path.exists():
                raise RuntimeError(f"ngspice failed ({done.returncode}), no {name}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
            texts[name] = path.read_text()
        return texts
