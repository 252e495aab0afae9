"""Machine-wide slots for the whole-macro decks.

The kit's models put their binned model cards into every transistor instance; with ngspice's
HSPICE mode (namra/session.py) each instance keeps only the card it uses, and a macro deck with
the extracted array held about 3.1 GB (3.6 GB without that mode). With the kit's cards cut to
those that its devices select (namra/cards.py) it holds about 1.1 GB, but a slot still counts
DECK_GB, since four macro decks side by side already took more CPU a time point than two on
the same machine. Decks of every corner that run at once share these slots, which bounds the
memory of a sign-off run.
"""
import contextlib
import fcntl
import itertools
import os
import tempfile
import time
from pathlib import Path

DECK_GB = 3.2
# Room for the other benches of a run: latch_timing takes 1.6 GB, the write benches up to three
# decks of 0.7 GB, and mismatch samples run five at a time. With 5 GB spare, three macro decks
# were killed for memory.
SPARE_GB = 9.5


def count(memory_gb=None, cores=None):
    """One slot per core, as long as the decks leave SPARE_GB of the machine's memory."""
    if memory_gb is None:
        memory_gb = os.sysconf("SC_PAGE_SIZE") * os.sysconf("SC_PHYS_PAGES") / 2**30
    # the cores this process may run on, so a run under taskset gets fewer slots
    cores = cores or len(os.sched_getaffinity(0)) or 1
    return max(1, min(cores, int((memory_gb - SPARE_GB) / DECK_GB)))


SLOTS = count()


_TICKETS = itertools.count()


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def first_in_line(folder, ticket):
    """True when ticket is the oldest ticket of a live process; tickets of ended processes are removed."""
    for other in sorted(Path(folder).glob("*.ticket")):
        if other.name == Path(ticket).name:
            return True
        try:
            pid = int(other.stem.split("-")[1])
        except (IndexError, ValueError):
            raise RuntimeError(f"unreadable slot ticket {other.name}") from None
        if _alive(pid):
            return False
        other.unlink(missing_ok=True)
    raise RuntimeError(f"slot ticket {Path(ticket).name} is gone from {folder}")


@contextlib.contextmanager
def slot(folder=None, slots=None, poll_s=2.0):
    """One of the machine's slots, given first come first served.

    Each waiter leaves a ticket named by its request time; only the oldest live ticket may take a
    free slot, so a deck that asked early is not passed over by later ones polling the locks.
    """
    folder = Path(folder or Path(tempfile.gettempdir()) / "namra-slots")
    folder.mkdir(exist_ok=True)
    slots = slots or SLOTS
    ticket = folder / f"{time.time_ns():020d}-{os.getpid()}-{next(_TICKETS)}.ticket"
    ticket.touch()
    try:
        while True:
            if first_in_line(folder, ticket):
                for number in range(slots):
                    handle = open(folder / f"slot{number}", "w")
                    try:
                        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except OSError:
                        handle.close()
                        continue
                    ticket.unlink()
                    try:
                        yield number
                    finally:
                        fcntl.flock(handle, fcntl.LOCK_UN)
                        handle.close()
                    return
            time.sleep(poll_s)
    finally:
        ticket.unlink(missing_ok=True)
