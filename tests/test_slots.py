import subprocess
import sys
import threading
import time

import pytest

from namra import slots


def test_slots_are_exclusive(tmp_path):
    with slots.slot(tmp_path, 2) as first, slots.slot(tmp_path, 2) as second:
        assert first != second
    assert not list(tmp_path.glob("*.ticket"))      # tickets are gone once served


def test_slot_count_follows_memory_and_cores():
    assert slots.count(24, 8) == 4          # (24 - 9.5) / 3.2
    assert slots.count(24, 2) == 2          # cores bound first
    assert slots.count(64, 8) == 8
    assert slots.count(6, 8) == 1           # never none
    assert slots.count(32, 8) == 7          # (32 - 9.5) / 3.2, not 8


def test_oldest_live_ticket_goes_first(tmp_path):
    older = tmp_path / f"{1:020d}-{subprocess.os.getpid()}-0.ticket"
    newer = tmp_path / f"{2:020d}-{subprocess.os.getpid()}-1.ticket"
    older.touch()
    newer.touch()
    assert not slots.first_in_line(tmp_path, newer)
    assert slots.first_in_line(tmp_path, older)


def test_ticket_of_an_ended_process_is_dropped(tmp_path):
    ended = subprocess.Popen([sys.executable, "-c", "pass"])
    ended.wait()
    dead = tmp_path / f"{1:020d}-{ended.pid}-0.ticket"
    mine = tmp_path / f"{2:020d}-{subprocess.os.getpid()}-0.ticket"
    dead.touch()
    mine.touch()
    assert slots.first_in_line(tmp_path, mine)
    assert not dead.exists()


def test_garbled_or_missing_ticket_fails(tmp_path):
    mine = tmp_path / f"{2:020d}-{subprocess.os.getpid()}-0.ticket"
    with pytest.raises(RuntimeError):
        slots.first_in_line(tmp_path, mine)                 # never written
    (tmp_path / "-garbled.ticket").touch()        # sorts before every time stamp
    mine.touch()
    with pytest.raises(RuntimeError):
        slots.first_in_line(tmp_path, mine)


def test_waiters_are_served_in_order(tmp_path):
    order = []

    def wait(name):
        with slots.slot(tmp_path, 1, poll_s=0.01):
            order.append(name)
            time.sleep(0.05)

    with slots.slot(tmp_path, 1, poll_s=0.01):      # holds the only slot while three queue
        threads = []
        for name in "abc":
            threads.append(threading.Thread(target=wait, args=(name,)))
            threads[-1].start()
            time.sleep(0.05)
    for thread in threads:
        thread.join(10)
    assert order == ["a", "b", "c"]
