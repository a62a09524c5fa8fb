import pytest

from quietring import trim

MHZ = 1e6


def test_best_code_holds_target_with_most_margin():
    table = {0: (90 * MHZ, 80 * MHZ), 1: (70 * MHZ, 62 * MHZ), 2: (67 * MHZ, 58 * MHZ), 3: (60 * MHZ, 50 * MHZ)}
    code, margin = trim.best_code(table)
    assert code == 2
    assert margin == pytest.approx(3 * MHZ)


def test_best_code_in_reverse_order_of_codes():
    table = {0: (60 * MHZ, 50 * MHZ), 1: (67 * MHZ, 58 * MHZ), 2: (70 * MHZ, 62 * MHZ), 3: (90 * MHZ, 80 * MHZ)}
    code, margin = trim.best_code(table)
    assert code == 1
    assert margin == pytest.approx(3 * MHZ)


def test_tuning_ends_in_either_order():
    rising = {4: (60 * MHZ, 67 * MHZ)}
    falling = {4: (67 * MHZ, 60 * MHZ)}
    assert trim.best_code(rising) == trim.best_code(falling)
    assert trim.best_code(rising)[1] == pytest.approx(3 * MHZ)


def test_target_out_of_reach_gives_negative_margin():
    table = {0: (63 * MHZ, 58 * MHZ), 1: (57 * MHZ, 50 * MHZ)}
    code, margin = trim.best_code(table)
    assert code == 0
    assert margin == pytest.approx(-1 * MHZ)


def test_empty_table_fails():
    with pytest.raises(ValueError):
        trim.best_code({})


def test_largest_step_share():
    # steps of 5 and 8 MHz, fine ranges of 10, 10 and 16 MHz
    table = {0: (80 * MHZ, 70 * MHZ), 1: (75 * MHZ, 65 * MHZ), 2: (70 * MHZ, 54 * MHZ)}
    assert trim.largest_step_share(table) == pytest.approx(1.1)


def test_largest_step_share_in_either_order():
    table = {0: (54 * MHZ, 70 * MHZ), 1: (65 * MHZ, 75 * MHZ), 2: (70 * MHZ, 80 * MHZ)}
    assert trim.largest_step_share(table) == pytest.approx(1.1)


def test_flat_code_gives_infinite_share():
    table = {0: (70 * MHZ, 70 * MHZ), 1: (65 * MHZ, 60 * MHZ)}
    assert trim.largest_step_share(table) == float("inf")


def test_next_tuning_interpolates_inside_bracket():
    points = [(0.3, 70 * MHZ), (0.9, 58 * MHZ)]
    assert trim.next_tuning(points) == pytest.approx(0.6)
    points.append((0.6, 65 * MHZ))
    assert 0.6 < trim.next_tuning(points) < 0.9


def test_next_tuning_without_bracket_is_none():
    assert trim.next_tuning([(0.3, 63 * MHZ), (0.9, 58 * MHZ)]) is None


def test_pushing_is_a_magnitude():
    assert trim.pushing(64.5 * MHZ, 64.0 * MHZ) == pytest.approx(0.5 / (0.24 * 64) * 100)
    assert trim.pushing(64.0 * MHZ, 64.5 * MHZ) == trim.pushing(64.5 * MHZ, 64.0 * MHZ)
