"""One ngspice process in pipe mode, fed commands on stdin, so that a deck's devices expand once for many transients."""
import itertools
import os
import re
import selectors
import signal
import subprocess
from pathlib import Path

from namra import cards

# the longest silence allowed while ngspice works on one batch of commands
LIMIT_S = 900
ERROR = re.compile(r"^\s*(error|fatal)\b|no such command|\bfailed!|simulation\(s\) aborted|timestep too small"
                   r"|no such file or directory|can't open|is not a valid|unknown subckt", re.I)


# ngspice's HSPICE compatibility mode keeps, of the kit's binned model cards that each device's
# subcircuit carries, only the card that the device's W and L select. A whole-macro deck then
# expands in 82 s and 3.1 GB against 210 s and 3.6 GB, and a write-fit row deck in 4 s against about
# 12 s, with the same march bits and write-fit widths (design failures, Sign-off over its CPU budget). ngspice reads
# .spiceinit from the folder it starts in before the deck.
SPICEINIT = "* written by namra/session.py: binned kit models reduced to the card each device uses\nset ngbehavior=hs\n"


KIT_LIBRARY = re.compile(r"^\.include\s+(\S*/sky130_fd_sc_hd/spice/sky130_fd_sc_hd\.spice)\s*$", re.I | re.M)
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+", re.I)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I | re.M)
KIT_CELLS_FILE = "kit_cells.spice"


def _subckts(library):
    """The library's subcircuits by lower-case name, each as its text."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", library, re.I | re.M | re.S):
        found[match.group(1).lower()] = match.group(0)
    return found


def kit_cells(text, folder):
    """The deck with its include of the kit's whole cell library replaced by the cells it uses.

    Reading the kit's 16,000-line library took about 1.8 s of each ngspice start, for the few
    buffers that the decks use. The cells, named in the deck or in an included file outside the
    kit, are copied unchanged from the kit's library into folder at run time; a deck without that
    include is returned as it is.
    """
    match = KIT_LIBRARY.search(text)
    if not match:
        return text
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    library_path = Path(match.group(1).replace("$PDK_ROOT", pdk))
    library = _subckts(library_path.read_text())
    if not library:
        raise ValueError(f"{library_path} holds no subcircuit")
    sources = [text]
    for include in INCLUDE.findall(text):
        path = Path(include.replace("$PDK_ROOT", pdk))
        if include != match.group(1) and not str(path).startswith(pdk) and path.is_file():
            sources.append(path.read_text())
    wanted = sorted({name.lower() for source in sources for name in KIT_CELL.findall(source)})
    kept, seen = [], set()
    while wanted:
        name = wanted.pop(0)
        if name in seen:
            continue
        seen.add(name)
        if name not in library:
            raise ValueError(f"the kit's cell library has no {name}")
        kept.append(library[name])
        wanted += [inner.lower() for inner in KIT_CELL.findall(library[name].split("\n", 1)[1])]
    cells = Path(folder) / KIT_CELLS_FILE
    cells.parent.mkdir(parents=True, exist_ok=True)
    cells.write_text(f"* copied at run time by namra/session.py from {library_path}: the cells that the deck uses\n"
                     + "\n".join(kept) + "\n")
    return text[:match.start()] + f".include {cells.resolve()}" + text[match.end():]


def kit_deck(text, folder, name="deck"):
    """The deck NAME.sp as it runs in folder: the kit's cells that it uses and the kit's cards that its devices select.

    Files that the deck includes by a relative path must be in folder already, since the listing
    pass of namra/cards.py runs the deck there.
    """
    prepare(folder)
    return cards.kit_cards(kit_cells(text, folder), folder, name)


def prepare(folder):
    """Writes the ngspice settings into the folder where ngspice will start."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / ".spiceinit").write_text(SPICEINIT)


class SessionError(RuntimeError):
    pass


class Session:
    """ngspice -p on a deck file, run in the deck's folder; the log collects every batch's output."""

    def __init__(self, deck, limit_s=LIMIT_S):
        self.deck = Path(deck).resolve()
        if not self.deck.is_file():
            raise FileNotFoundError(f"no deck {self.deck}")
        self.folder = self.deck.parent
        self.log = self.folder / (self.deck.stem + ".log")
        self.log.write_text("")
        prepare(self.folder)
        self.limit_s = limit_s
        self.cpu_s = None
        self._tags = itertools.count()
        # stderr joins stdout so that an error line lands before the marker of its batch
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", self.deck.name], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self._buffer = b""
        self.run(["set num_threads=1"])

    def run(self, commands):
        """Output of the commands; raises on an ngspice error line, a dead process or a time-out."""
        if self.cpu_s is not None:
            raise SessionError(f"{self.deck.name}: the session is closed")
        tag = f"@@{next(self._tags)}@@"
        text = "".join(f"{command}\n" for command in commands) + f"echo {tag}\n"
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SessionError(f"{self.deck.name}: ngspice has ended") from None
        lines = self._read_until(tag)
        output = "\n".join(lines) + "\n"
        with self.log.open("a") as log:
            log.write(output)
        errors = [line for line in lines if ERROR.search(line)]
        if errors:
            raise SessionError(f"{self.deck.name}: {errors[0].strip()}")
        return output

    def _read_until(self, tag):
        lines = []
        with selectors.DefaultSelector() as selector:
            selector.register(self.process.stdout, selectors.EVENT_READ)
            while True:
                while b"\n" in self._buffer:
                    line, self._buffer = self._buffer.split(b"\n", 1)
                    line = line.decode(errors="replace").rstrip("\r")
                    if line == tag:
                        return lines
                    lines.append(line)
                if not selector.select(self.limit_s):
                    self._stop()
                    raise SessionError(f"{self.deck.name}: no output from ngspice for {self.limit_s} s")
                chunk = os.read(self.process.stdout.fileno(), 65536)
                if not chunk:
                    with self.log.open("a") as log:
                        log.write("\n".join(lines) + "\n")
                    self._stop()
                    raise SessionError(f"{self.deck.name}: ngspice ended before {tag}")
                self._buffer += chunk

    def _stop(self):
        # os.kill, since Popen.kill polls and so reaps the child before wait4 can
        if self.cpu_s is None:
            try:
                os.kill(self.process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
        self._reap()

    def _reap(self):
        if self.cpu_s is not None:
            return
        # os.wait4 rather than Popen.wait, which would drop the child's resource usage
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu_s = usage.ru_utime + usage.ru_stime

    def close(self):
        """Ends ngspice and returns its CPU seconds."""
        if self.cpu_s is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
        self._reap()
        self.process.stdout.close()
        return self.cpu_s

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        if kind is not None:
            self._stop()
            self.process.stdout.close()
        else:
            self.close()
        return False


SOURCE = re.compile(r"^(V\w+)\s+(\S+)\s+(\S+)\s+(.*?)\s*$", re.I)
PWL = re.compile(r"^pwl\((.*)\)$", re.I)


def _value(field, vdd):
    if field == "{vdd}":
        return f"{vdd:g}"
    if not re.fullmatch(r"[-+]?[\d.]+(?:e[-+]?\d+)?(?:meg|[fpnum])?", field, re.I):
        raise ValueError(f"cannot alter a source to {field!r}")
    return field


def alterations(old, new, vdd):
    """alter commands that take a circuit from the old lines to the new ones.

    Only the values of voltage sources may differ, a PWL keeps its point count, and {vdd} becomes
    the number vdd, since alter takes no expressions.
    """
    if len(old) != len(new):
        raise ValueError(f"{len(old)} lines against {len(new)}: only source values may change between runs")
    commands = []
    for before, after in zip(old, new):
        if before == after:
            continue
        was, now = SOURCE.match(before), SOURCE.match(after)
        if not was or not now or was.groups()[:3] != now.groups()[:3]:
            raise ValueError(f"only a voltage source's value may change between runs, not {before!r}")
        name = now.group(1).lower()
        was_points, now_points = PWL.match(was.group(4)), PWL.match(now.group(4))
        if bool(was_points) != bool(now_points):
            raise ValueError(f"{now.group(1)} changes between a PWL and a constant")
        if now_points:
            points = [_value(field, vdd) for field in now_points.group(1).split()]
            if len(points) != len(was_points.group(1).split()) or len(points) % 2:
                raise ValueError(f"{now.group(1)}'s PWL changes its point count")
            commands.append(f"alter @{name}[pwl] = [ {' '.join(points)} ]")
        else:
            commands.append(f"alter @{name}[dc] = {_value(now.group(4), vdd)}")
    return commands
