import pytest

from qclk import bands


def ring(step_hz, fastest=6.0e9):
    """Band 0 fastest, each band step_hz slower."""
    return lambda band: fastest - step_hz * band


def test_limit_is_127_of_128():
    assert bands.limit(4.0e9) == pytest.approx(3.96875e9)
    with pytest.raises(ValueError):
        bands.limit(float("nan"))


def test_search_keeps_the_fastest_band_under_the_limit():
    visited, band, no_band = bands.search(ring(0.4e9), bands.limit(5.0e9))
    # 4.8 GHz at band 3 is under 4.961 GHz, 5.2 at band 2 is over
    assert visited == [3, 1, 2]
    assert (band, no_band) == (3, False)


def test_search_counts_a_band_at_the_limit_as_under():
    visited, band, _ = bands.search(lambda band: 4.9609375e9 if band == 2 else ring(0.4e9)(band),
                                    bands.limit(5.0e9))
    assert band == 2


def test_search_ends_on_band_7_or_band_0():
    visited, band, no_band = bands.search(lambda band: 9e9, bands.limit(5.0e9))
    assert visited == [3, 5, 6, 7]
    assert (band, no_band) == (7, True)
    visited, band, no_band = bands.search(lambda band: 1e9, bands.limit(5.0e9))
    assert visited == [3, 1, 0]
    assert (band, no_band) == (0, False)


def test_search_fails_without_a_frequency():
    with pytest.raises(ValueError):
        bands.search(lambda band: float("nan"), bands.limit(5.0e9))
    with pytest.raises(ValueError):
        bands.search(lambda band: -1.0, bands.limit(5.0e9))
