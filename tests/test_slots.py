from namra import slots


def test_slots_are_exclusive():
    with slots.slot() as first, slots.slot() as second:
        assert first != second


def test_slot_count_follows_memory_and_cores():
    assert slots.count(24, 8) == 3          # (24 - 9.5) / 3.7
    assert slots.count(24, 2) == 2          # cores bound first
    assert slots.count(64, 8) == 8
    assert slots.count(6, 8) == 1           # never none
    assert slots.count(32, 8) == 6          # (32 - 9.5) / 3.7, not 8
