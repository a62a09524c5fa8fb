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


def test_grid_steps_of_at_most_30_mv():
    voltages = trim.grid()
    assert voltages[0] == 0.3 and voltages[-1] == 0.9
    assert len(voltages) == 21
    assert max(b - a for a, b in zip(voltages[:-1], voltages[1:])) <= 0.03 + 1e-9
    assert len(trim.grid(0.3, 0.9, 0.025)) == 25


def curve(voltages, frequency):
    return [(volts, frequency(volts)) for volts in voltages]


def test_live_window_of_a_straight_curve_is_the_whole_range():
    points = curve(trim.grid(), lambda volts: 80 * MHZ - 30 * MHZ * volts)
    assert trim.live_window(points) == (0, 20)
    assert trim.window_range(points) == pytest.approx((71 * MHZ, 53 * MHZ))


def test_live_window_skips_a_fold_and_a_flat_end():
    # rises 0.3 to 0.36 V, flat to 0.45 V, falls at 25 MHz/V to 0.84 V, then 5 MHz/V
    def frequency(volts):
        if volts <= 0.36:
            return 70 * MHZ + 5 * MHZ * (volts - 0.3)
        if volts <= 0.45:
            return 70.3 * MHZ
        if volts <= 0.84:
            return 70.3 * MHZ - 25 * MHZ * (volts - 0.45)
        return 70.3 * MHZ - 25 * MHZ * 0.39 - 5 * MHZ * (volts - 0.84)
    points = curve(trim.grid(), frequency)
    first, last = trim.live_window(points)
    assert points[first][0] == pytest.approx(0.45)
    assert points[last][0] == pytest.approx(0.84)
    high, low = trim.window_range(points)
    assert high == pytest.approx(70.3 * MHZ)
    assert low == pytest.approx(70.3 * MHZ - 9.75 * MHZ)


def test_live_window_takes_the_longer_of_two_runs():
    points = [(0.3, 70 * MHZ), (0.4, 67 * MHZ), (0.5, 67.5 * MHZ), (0.6, 64 * MHZ), (0.7, 60 * MHZ),
              (0.8, 57 * MHZ), (0.9, 56.9 * MHZ)]
    assert trim.live_window(points) == (2, 5)
    # the same curve given in reverse order
    assert trim.live_window(points[::-1]) == (2, 5)


def test_live_window_needs_the_gain_not_just_the_sign():
    points = curve(trim.grid(), lambda volts: 70 * MHZ - 9.5 * MHZ * volts)
    assert trim.live_window(points) is None
    assert trim.window_range(points) is None


def test_rising_curve_has_a_window_of_its_own_sign():
    points = curve(trim.grid(), lambda volts: 50 * MHZ + 20 * MHZ * volts)
    assert trim.window_range(points) == pytest.approx((56 * MHZ, 68 * MHZ))


def test_margin_over_the_window_not_the_ends():
    # ends 0.3 and 0.9 V span 58 to 66 MHz, but the curve is flat below 0.54 V
    def frequency(volts):
        return 66 * MHZ if volts <= 0.54 else 66 * MHZ - 8 * MHZ * (volts - 0.54) / 0.36
    points = curve(trim.grid(), frequency)
    table = {3: trim.window_range(points)}
    assert trim.margin(table, 3) == pytest.approx(2 * MHZ)
    # ends 70 and 63.25 MHz hold 64 MHz, but the gain falls to 5 MHz/V above 0.45 V
    def frequency(volts):
        if volts <= 0.45:
            return 70 * MHZ - 30 * MHZ * (volts - 0.3)
        return 65.5 * MHZ - 5 * MHZ * (volts - 0.45)
    table = {3: trim.window_range(curve(trim.grid(), frequency))}
    assert trim.margin(table, 3) == pytest.approx(-1.5 * MHZ)


def test_tuning_for_the_target_interpolates_on_the_grid():
    points = curve(trim.grid(), lambda volts: 80 * MHZ - 30 * MHZ * volts)
    assert trim.tuning_for(points) == pytest.approx(16 / 30)
    assert trim.tuning_for(points[::-1]) == pytest.approx(16 / 30)


def test_tuning_for_an_unreachable_target_is_the_nearer_window_end():
    points = curve(trim.grid(), lambda volts: 100 * MHZ - 30 * MHZ * volts)
    assert trim.tuning_for(points) == pytest.approx(0.9)
    points = curve(trim.grid(), lambda volts: 60 * MHZ - 30 * MHZ * volts)
    assert trim.tuning_for(points) == pytest.approx(0.3)


def test_a_curve_of_one_point_fails():
    with pytest.raises(ValueError):
        trim.live_window([(0.6, 64 * MHZ)])


def test_pushing_is_a_magnitude():
    assert trim.pushing(64.5 * MHZ, 64.0 * MHZ) == pytest.approx(0.5 / (0.24 * 64) * 100)
    assert trim.pushing(64.0 * MHZ, 64.5 * MHZ) == trim.pushing(64.5 * MHZ, 64.0 * MHZ)
