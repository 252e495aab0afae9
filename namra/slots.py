"""Machine-wide slots for the whole-macro decks, which take about 3 GB each.

The kit's models copy their binned model cards into every transistor instance, so a macro
deck needs about 3 GB before it simulates. Decks of every corner that run at once share these
slots, which bounds the memory of a sign-off run.
"""
import contextlib
import fcntl
import tempfile
import time
from pathlib import Path

SLOTS = 4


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
