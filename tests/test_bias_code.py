"""The bias code search of the benches: the worst leg of each code, and the code whose worst leg lies nearest
1 uA, run in ngspice through the benches' own fragments."""
import pathlib

import pytest

from pastrimsizer import trim

CASES = pathlib.Path(__file__).parent / "cases"


def ramp(best, spread=0.001, step=0.015):
    """32 codes whose legs rise by a step a code and fan out by spread, centred on 1 uA at code best."""
    return [(code, [1 + step * (code - best) + spread * (leg - 3.5) for leg in range(8)]) for code in range(32)]


@pytest.mark.parametrize("order", ["up", "down"])
def test_code_whose_worst_leg_is_nearest_wins_over_a_neighbour_with_a_better_mean(order):
    table = ramp(17)
    # code 16 has its mean at 1 uA but one leg 1.6 percent low; code 17's worst leg is 1.2 percent off
    table[16] = (16, [1.004, 1.004, 1.004, 1.004, 1.004, 1.004, 1.004, 0.984])
    table[17] = (17, [1.012, 1.010, 1.011, 1.009, 1.012, 1.010, 1.011, 1.009])
    if order == "down":
        table = table[::-1]
    assert trim.choose_bias(table) == 17


@pytest.mark.parametrize("order", ["up", "down"])
def test_tie_goes_to_the_lower_code(order):
    table = ramp(20, spread=0.004, step=0.02)
    table[9] = (9, [1.007, 0.995, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    table[10] = (10, [0.993, 1.0, 1.0, 1.0, 1.0, 1.0, 1.005, 1.0])
    if order == "down":
        table = table[::-1]
    assert trim.choose_bias(table) == 9


@pytest.mark.parametrize("order", ["up", "down"])
def test_the_first_and_last_codes_scanned_are_not_favoured(order):
    table = ramp(5)
    if order == "down":
        table = table[::-1]
    assert trim.choose_bias(table) == 5


def test_a_hair_decides_between_two_codes():
    table = ramp(12, step=0.03)
    table[12] = (12, [1.0301] + [1.0] * 7)
    table[13] = (13, [0.9700] + [1.0] * 7)
    assert trim.choose_bias(table) == 13
    assert trim.choose_bias(table[::-1]) == 13


@pytest.mark.parametrize("legs, worst", [
    ([1.02, 0.99, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], 0.02),
    ([0.99, 1.02, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], 0.02),
    ([1.01, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 0.97], 0.03),
    ([0.97, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.01], 0.03),
    ([1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], 0.0),
    ([0.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], 1.0),
])
def test_worst_leg_is_the_greatest_deviation_either_side_in_either_order(legs, worst):
    assert trim.worst_legs([(0, legs)]) == [pytest.approx(worst, abs=1e-9)]


def test_a_leg_that_sources_instead_of_sinking_counts_as_far_off():
    # an opened or reversed leg reads 0 or a negative current, which lies more than 1 uA from the target
    assert trim.worst_legs([(0, [-0.5] + [1.0] * 7)]) == [pytest.approx(1.5)]


@pytest.mark.parametrize("name", ["bias_legs_garbled.csv", "bias_legs_seven.csv", "bias_legs_headless.csv",
                                  "bias_legs_nan.csv"])
def test_garbled_leg_table_fails(name):
    with pytest.raises(ValueError):
        trim.read_legs(CASES / name)


def test_missing_leg_table_fails():
    with pytest.raises(FileNotFoundError):
        trim.read_legs(CASES / "bias_legs_absent.csv")


def test_table_without_every_code_once_fails_in_ngspice():
    table = ramp(17)
    with pytest.raises(RuntimeError, match="31 codes and not 32"):
        trim.choose_bias(table[:31])
    table[4] = (5, table[4][1])
    with pytest.raises(RuntimeError, match="code 4 stands in the code table 0 times"):
        trim.choose_bias(table)


def test_empty_leg_table_fails():
    with pytest.raises(ValueError):
        trim.choose_bias([])
