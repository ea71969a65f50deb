import logic


def jumping(shift):
    """a window's count that falls with the law's shift and jumps by 10 where a band moves"""
    count = 167 + round(shift / 5000)
    return count + 10 if shift < -26000 else count


def test_scan_finds_a_count_past_the_jump():
    # 162 at -25000 and 171 at -30000: 161 lies past the jump, about -80000
    found = logic.scan(jumping, 161)
    assert found is not None and jumping(found) == 161
    assert -85000 <= found <= -75000


def test_scan_either_slope():
    found = logic.scan(lambda s: jumping(-s), 161)
    assert found is not None and jumping(-found) == 161
    assert 75000 <= found <= 85000


def test_scan_halves_between_steps():
    # one count a 0.5 % of shift, so 1 % steps straddle each count: halving places it
    found = logic.scan(lambda s: 100 + int(s // 5000), 103)
    assert found is not None and 100 + int(found // 5000) == 103


def test_scan_unreachable_or_no_count():
    assert logic.scan(lambda s: 200, 161) is None
    assert logic.scan(lambda s: None, 161) is None
