"""The kit's binned transistor cards cut to those that a deck's devices can select.

The kit's models_fet.spice carries, in each transistor's subcircuit, one BSIM4 card a bin of
length and width: 48 for the 1.8 V NMOS alone, 373 in all. ngspice expands a subcircuit's cards
with every device, so a whole-macro deck spent about 110 s and 3.1 GB on its expansion. A first
ngspice pass on the same deck, with one unbinned stand-in card for each model name, lists every
device's evaluated length, width and finger count (`listing e`), in about 3 s for a whole-macro
deck; the deck then reads a copy of models_fet.spice that keeps, unchanged and in the kit's
order, every card whose closed bin holds a device's length and its width or width a finger, and
drops the others. A card that ngspice could select for a device is never dropped, so the devices
get the same cards; a device that no kept card holds stops ngspice with an error. Decks with the
kit's mismatch switched on keep the kit's file (kit_cards).
"""
import os
import re
import subprocess
from pathlib import Path

MODELS_FET = re.compile(r"^\.include\s+(\S*/models_fet\.spice)\s*$", re.I | re.M)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I | re.M)
MODEL = re.compile(r"^\.model\s+(\S+?)(?:\.(\d+))?\s+([np]mos)\b", re.I)
BIN = re.compile(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", re.I)
SCALE = re.compile(r"^\.options?\b.*?\bscale\s*=\s*(\S+)", re.I | re.M)
# an evaluated device line of `listing e`: name, four nodes, model, then name=value pairs
DEVICE = re.compile(r"^\s*\d*\s*:?\s*(m\S*)\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+(.*)$", re.I)
PAIR = re.compile(r"\b([a-z]\w*)\s*=\s*(\S+)", re.I)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
# bins are closed and widened by this share, so a size on a bin's edge keeps both cards
EDGE = 1e-6
PASS_LIMIT_S = 300
# files of a deck NAME.sp in its folder, so that decks that share a folder keep their own
FILES = {"stub": "{}.stub_cards.spice", "stub_header": "{}.stub_header.spice", "listing": "{}.listing.sp",
         "listed": "{}.listed.txt", "log": "{}.listing.log", "models": "{}.kit_cards.spice",
         "header": "{}.kit_cards_header.spice"}
ERROR = re.compile(r"^\s*(error|fatal)\b|could not find|unknown subckt|can't open", re.I | re.M)


def number(text):
    """A SPICE number with its scale suffix; raises on anything else."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", text.strip(), re.I)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def blocks(models):
    """The .model blocks of models_fet.spice as (first line, end line, base name, bin or None).

    A block is its .model line and the + lines after it; bin is (lmin, lmax, wmin, wmax) in metres.
    """
    lines = models.split("\n")
    found, index = [], 0
    while index < len(lines):
        match = MODEL.match(lines[index])
        if not match:
            index += 1
            continue
        end = index + 1
        while end < len(lines) and lines[end].startswith("+"):
            end += 1
        limits = dict((key.lower(), float(value)) for key, value in BIN.findall("\n".join(lines[index:end])))
        if limits and set(limits) != {"lmin", "lmax", "wmin", "wmax"}:
            raise ValueError(f"line {index + 1}: a card with only {sorted(limits)} of its bin")
        span = (limits["lmin"], limits["lmax"], limits["wmin"], limits["wmax"]) if limits else None
        found.append((index, end, match.group(1).lower(), match.group(3).lower(), span))
        index = end
    if not found:
        raise ValueError("no .model card in the kit's transistor models")
    return found


def stub(models):
    """models_fet.spice with each model name's cards replaced by one unbinned card, for listing sizes only."""
    lines = models.split("\n")
    kept, seen, last = [], set(), 0
    for start, end, base, kind, _ in blocks(models):
        kept += lines[last:start]
        if base not in seen:
            seen.add(base)
            kept.append(f".model {base} {kind} level=54 version=4.5")
        last = end
    kept += lines[last:]
    return "\n".join(kept)


def devices(listing, scale):
    """(model base name, l, w, nf) of each MOS device in an expanded listing, l and w in metres.

    The listing gives lengths and widths in the deck's scale; a device line without l, w or nf fails.
    """
    found = []
    for line in listing.splitlines():
        match = DEVICE.match(line)
        if not match:
            continue
        pairs = {key.lower(): value for key, value in PAIR.findall(match.group(3))}
        if not {"l", "w", "nf"} <= set(pairs):
            raise ValueError(f"a device without its length, width or finger count: {line.strip()[:120]}")
        base = re.split(r"[.:]", match.group(2))[-1].lower()
        found.append((base, number(pairs["l"]) * scale, number(pairs["w"]) * scale, number(pairs["nf"])))
    return found


def _holds(low, high, value):
    return low * (1 - EDGE) <= value <= high * (1 + EDGE)


def kept(models, sizes):
    """Indices of the blocks that some device's size can select, and the sizes that none can.

    A card is kept for a device of its model name whose length its bin holds, and its width or its
    width a finger; a card without a bin is kept for any device of its name.
    """
    found = blocks(models)
    chosen, unheld = set(), []
    for size in sorted(set(sizes)):
        base, length, width, nf = size
        held = False
        for index, (_, _, name, _, span) in enumerate(found):
            if name == base and (span is None or (_holds(span[0], span[1], length) and (
                    _holds(span[2], span[3], width) or _holds(span[2], span[3], width / nf)))):
                chosen.add(index)
                held = True
        if not held:
            unheld.append(size)
    return chosen, unheld


def pruned(models, sizes, source):
    """models_fet.spice with only the cards that the sizes can select, each copied unchanged and in order."""
    found = blocks(models)
    chosen, unheld = kept(models, sizes)
    if unheld:
        raise ValueError(f"no kit card holds the device {unheld[0]}")
    lines = models.split("\n")
    out, last = [f"* copied at run time by namra/cards.py from {source}: the {len(chosen)} of its {len(found)}"
                 " binned cards that the deck's devices can select, each unchanged"], 0
    for index, (start, end, _, _, _) in enumerate(found):
        out += lines[last:start]
        if index in chosen:
            out += lines[start:end]
        last = end
    out += lines[last:]
    return "\n".join(out)


def scale_of(texts):
    """The .option scale that the header's files set, 1 where none does."""
    values = {number(value) for text in texts for value in SCALE.findall(text)}
    if len(values) > 1:
        raise ValueError(f"the header sets scale to {sorted(values)}")
    return values.pop() if values else 1.0


def _header(deck):
    """The deck's include that carries the kit's models_fet.spice, as (include line match, header text, models path)."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    for match in INCLUDE.finditer(deck):
        path = Path(match.group(1).replace("$PDK_ROOT", pdk))
        if str(path).startswith(pdk) or not path.is_file():
            continue
        text = path.read_text()
        models = MODELS_FET.search(text)
        if models:
            return match, text, Path(models.group(1).replace("$PDK_ROOT", pdk))
    return None


MISMATCH = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\s*$", re.I | re.M)
CONTROL = re.compile(r"^\.control\b.*?^\.endc\b[^\n]*\n?", re.I | re.M | re.S)
END = re.compile(r"^\.end\s*$", re.I | re.M)


def listing(deck, folder, name):
    """The expanded listing of the deck, run by ngspice in the deck's folder with the header it includes.

    The folder's .spiceinit applies as in the deck's own run. The listing goes to a file and must end
    with the deck's .end line.
    """
    text = CONTROL.sub("", deck)
    files = {key: folder / value.format(name) for key, value in FILES.items()}
    control = f".control\nlisting e > {files['listed'].name}\nquit\n.endc\n"
    text = END.sub(control + ".end", text, count=1) if END.search(text) else text + control + ".end\n"
    files["listing"].write_text(text)
    listed = files["listed"]
    listed.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", files["listing"].name], cwd=folder, capture_output=True, text=True,
                            timeout=PASS_LIMIT_S)
    files["log"].write_text(result.stdout + result.stderr)
    if result.returncode != 0 or ERROR.search(result.stdout + result.stderr) or not listed.is_file():
        raise RuntimeError(f"{files['listing']}: the listing pass failed, see {files['log'].name}")
    lines = [line for line in listed.read_text().splitlines() if line.strip()]
    if not lines or not re.match(r"^\s*\d+\s*:\s*\.end\s*$", lines[-1], re.I):
        raise RuntimeError(f"{listed}: the listing does not end with the deck's .end line")
    return "\n".join(lines)


def kit_cards(text, folder, name="deck"):
    """The deck with its header's include of models_fet.spice replaced by the cards that its devices select.

    The deck, NAME.sp, is to run in folder, where the listing pass runs too and leaves NAME.* files.
    A deck with no such header is returned as it is, and so is a deck whose header switches the
    kit's mismatch on: in HSPICE mode the draws that a device's mismatch takes from the seed
    depend on the cards that its subcircuit carries (in one sample every device after the
    eleventh drew another threshold), so the cut cards would change every fixed-seed sample.
    """
    folder = Path(folder)
    found = _header(text)
    if not found:
        return text
    match, header, models_path = found
    if MISMATCH.search(header):
        return text
    models = models_path.read_text()
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    included = [Path(p.replace("$PDK_ROOT", pdk)) for p in INCLUDE.findall(header)]
    scale = scale_of([header] + [path.read_text() for path in included if path.is_file()])
    folder.mkdir(parents=True, exist_ok=True)
    files = {key: (folder / value.format(name)).resolve() for key, value in FILES.items()}
    files["stub"].write_text(stub(models))
    files["stub_header"].write_text(MODELS_FET.sub(f".include {files['stub']}", header))
    stub_deck = text[:match.start()] + f".include {files['stub_header']}" + text[match.end():]
    sizes = devices(listing(stub_deck, folder, name), scale)
    if not sizes:
        raise ValueError("the listing pass found no transistor")
    files["models"].write_text(pruned(models, sizes, models_path))
    files["header"].write_text(MODELS_FET.sub(f".include {files['models']}", header))
    return text[:match.start()] + f".include {files['header']}" + text[match.end():]
