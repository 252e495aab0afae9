"""Machine-wide slots for the whole-macro decks, which take about 3.7 GB each.

The kit's models copy their binned model cards into every transistor instance, so a macro
deck with the extracted array holds about 3.7 GB. Decks of every corner that run at once share
these slots, which bounds the memory of a sign-off run.
"""
import contextlib
import fcntl
import os
import tempfile
import time
from pathlib import Path

DECK_GB = 3.7
# Room for the other benches of a run: latch_timing takes 1.6 GB, the write benches up to three
# decks of 0.7 GB, and mismatch samples run five at a time. With 5 GB spare, three macro decks
# were killed for memory.
SPARE_GB = 9.5


def count(memory_gb=None, cores=None):
    """One slot per core, as long as the decks leave SPARE_GB of the machine's memory."""
    if memory_gb is None:
        memory_gb = os.sysconf("SC_PAGE_SIZE") * os.sysconf("SC_PHYS_PAGES") / 2**30
    cores = cores or os.cpu_count() or 1
    return max(1, min(cores, int((memory_gb - SPARE_GB) / DECK_GB)))


SLOTS = count()


@contextlib.contextmanager
def slot():
    folder = Path(tempfile.gettempdir()) / "namra-slots"
    folder.mkdir(exist_ok=True)
    while True:
        for number in range(SLOTS):
            handle = open(folder / f"slot{number}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except OSError:
                handle.close()
                continue
            try:
                yield number
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(2)
