"""Linear loop tests"""

import numpy as np
import pytest

from qclk import loop

LPF = """.subckt lpf vctrl vpreset preset vdd vss
R1 vctrl zero {8k*rscale}
C1 zero vss {6p*cscale}
Cw1 zero vss {cwire}
C2 vctrl vss {0.3p*cscale}
.ends
"""


def test_filter_values_take_the_corner_scales():
    values = loop.filter_values(LPF, 1.2, 0.8)
    assert values["r1"] == pytest.approx(9.6e3)
    assert values["c1"] == pytest.approx(4.8e-12)
    assert values["c2"] == pytest.approx(0.24e-12)


def test_filter_values_refuse_a_missing_part():
    with pytest.raises(ValueError):
        loop.filter_values(LPF.replace("C2 vctrl vss {0.3p*cscale}\n", ""), 1, 1)
    with pytest.raises(ValueError):
        loop.filter_values("R1 a b 1k\n", 1, 1)
    with pytest.raises(ValueError):
        loop.filter_values(LPF.replace("{8k*rscale}", "{8x*rscale}"), 1, 1)


def test_critically_damped_step_matches_its_closed_form():
    # K = Icp Kvco / (N C1), zeta = R1 C1 wn / 2 = 1 with C2 and the delay negligible
    icp, kvco, n, c1 = 30e-6, 4e9, 16, 6e-12
    wn = np.sqrt(icp * kvco / (n * c1))
    r1 = 2 / (wn * c1)
    time, offset = loop.phase_step(icp, r1, c1, c1 * 1e-6, kvco, n, 1e15, 400e-12, 12 / wn)
    expected = 400e-12 * (1 - wn * time) * np.exp(-wn * time)
    assert np.max(np.abs(offset - expected)) * 1e12 < 1.0
    assert offset[0] * 1e12 == pytest.approx(400, abs=1)


def test_step_sign_follows_the_step():
    args = (30e-6, 8e3, 6e-12, 0.3e-12, 3.9e9, 16, 312.5e6)
    _, up = loop.phase_step(*args, 400e-12, 300e-9)
    _, down = loop.phase_step(*args, -400e-12, 300e-9)
    assert np.allclose(up, -down)
    assert abs(up[-1]) < 5e-12


def test_settle_time_is_the_last_exit():
    time = np.arange(6.0)
    assert loop.settle_time(time, [9, 1, 7, 1, 1, 1], 5) == 3.0
    assert loop.settle_time(time, [1, 1, 1, 1, 1, 1], 5) == 0.0
    with pytest.raises(ValueError):
        loop.settle_time(time, [1, 1, 1, 1, 1, 9], 5)
    with pytest.raises(ValueError):
        loop.settle_time(time, [1, 1, 1], 5)


def test_phase_step_refuses_bad_values():
    with pytest.raises(ValueError):
        loop.phase_step(0, 8e3, 6e-12, 0.3e-12, 3.9e9, 16, 312.5e6, 400e-12, 300e-9)
    with pytest.raises(ValueError):
        loop.phase_step(30e-6, 8e3, 6e-12, 0.3e-12, float("nan"), 16, 312.5e6, 400e-12, 300e-9)


# band search by bisection

BANDS = [5.6e9, 5.3e9, 5.0e9, 4.7e9, 4.4e9, 4.1e9, 3.8e9, 3.5e9]


def reader(table):
    order = []

    def read(band):
        order.append(band)
        return table[band]
    return read, order


def test_band_search_takes_the_fastest_band_under_the_limit():
    for limit, expected in ((4.96e9, 3), (5.31e9, 1), (6e9, 0), (3.6e9, 7), (4.75e9, 3), (4.65e9, 4)):
        read, order = reader(BANDS)
        band, found = loop.band_search(read, limit)
        assert band == expected
        assert order[0] == 3
        assert len(order) <= 4
        assert found == {k: BANDS[k] for k in order}


def test_band_search_reads_band_seven_only_when_it_must():
    read, order = reader(BANDS)
    assert loop.band_search(read, 3.9e9)[0] == 6
    assert order == [3, 5, 6]
    read, order = reader(BANDS)
    assert loop.band_search(read, 3.7e9)[0] == 7
    assert order == [3, 5, 6, 7]


def test_band_search_fails_where_no_band_is_slow_enough():
    read, _ = reader(BANDS)
    with pytest.raises(ValueError, match="no band"):
        loop.band_search(read, 3.4e9)


def test_band_search_refuses_a_garbled_reading():
    with pytest.raises(ValueError):
        loop.band_search(lambda band: float("nan"), 5e9)
    with pytest.raises(ValueError):
        loop.band_search(lambda band: -1.0, 5e9)
    with pytest.raises(ValueError):
        loop.band_search(lambda band: 5e9, 5e9, bands=6)
