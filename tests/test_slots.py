from namra import slots


def test_slots_are_exclusive():
    with slots.slot() as first, slots.slot() as second:
        assert first != second
