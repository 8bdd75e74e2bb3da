import subprocess
from pathlib import Path

import pytest

from qclk import bist

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases/bist_replay.txt"


def test_outside_at_and_one_step_over_each_limit():
    duties, qerrs = (3, -2, 3, -2), (1, 1)
    assert not bist.outside(128, duties, qerrs, (0, 3, 1))
    assert bist.outside(128, duties, qerrs, (0, 2, 1))
    assert bist.outside(128, duties, qerrs, (0, 3, 0))
    assert not bist.outside(130, duties, qerrs, (2, 3, 1))
    assert bist.outside(131, duties, qerrs, (2, 3, 1))


def test_outside_reads_magnitudes_below_the_centre():
    # a negative code and a count under 128 are as far as their positive twins
    assert bist.outside(128, (0, 0, 0, -9), (0, 0), (0, 8, 0))
    assert not bist.outside(128, (0, 0, 0, -9), (0, 0), (0, 9, 0))
    assert bist.outside(128, (0, 0, 0, 0), (0, -5), (0, 0, 4))
    assert bist.outside(125, (0, 0, 0, 0), (0, 0), (2, 0, 0))
    assert not bist.outside(126, (0, 0, 0, 0), (0, 0), (2, 0, 0))


def test_distances_and_full_scale():
    assert bist.distances(124, (1, -7, 2, 0), (-128, 3)) == (4, 7, 128)
    assert bist.magnitude(-128) == 128
    with pytest.raises(bist.BistError):
        bist.magnitude(128)
    with pytest.raises(bist.BistError):
        bist.distances(128, (0, 0, 0), (0, 0))
    with pytest.raises(bist.BistError):
        bist.outside(128, (0,) * 4, (0, 0), (0, 256, 0))


def test_case_limits_about_a_set():
    duties, qerrs = (3, -5, 3, -5), (-12, -12)
    assert bist.case_limits("inside", 129, duties, qerrs) == (2, 6, 13)
    assert bist.case_limits("freq_outside", 129, duties, qerrs) == (0, 6, 13)
    assert bist.case_limits("duty_outside", 129, duties, qerrs) == (2, 4, 13)
    assert bist.case_limits("qerr_outside", 129, duties, qerrs) == (2, 6, 11)
    assert bist.case_limits("at", 129, duties, qerrs) == (1, 5, 12)
    # no limit lies under a reading of 0
    assert bist.case_limits("freq_outside", 128, duties, qerrs) is None
    assert bist.case_limits("duty_outside", 128, (0,) * 4, qerrs) is None
    for kind, (_, flags) in bist.CASES.items():
        limits = bist.case_limits(kind, 129, duties, qerrs)
        assert bist.outside(129, duties, qerrs, limits) == flags


def test_reading_set_and_line():
    duties, qerrs = bist.reading_set(3, -2, -12)
    assert duties == (3, -2, 3, -2) and qerrs == (-12, -12)
    assert bist.case_line("die2_skew-6_at", 800, duties, qerrs, (0, 3, 12)) == \
        "die2_skew-6_at 800 3 -2 3 -2 -12 -12 0 3 12"
    with pytest.raises(bist.BistError):
        bist.case_line("two words", 800, duties, qerrs, (0, 3, 12))
    with pytest.raises(bist.BistError):
        bist.case_line("x", 800.5, duties, qerrs, (0, 3, 12))


def test_build_cases_leaves_out_what_no_limit_makes():
    sets = [("die0_skew+0", 800, (2, -1, 2, -1), (0, 0)), ("die0_skew+6", 800, (2, -1, 2, -1), (12, 12))]
    given, lines, undefined = bist.build_cases(sets, {"die0_skew+0": 128, "die0_skew+6": 129})
    assert undefined == ["die0_skew+0_freq_outside", "die0_skew+0_qerr_outside"]
    assert len(given) == len(lines) == 8
    assert given["die0_skew+6_freq_outside"] == ((2, -1, 2, -1), (12, 12), (0, 3, 13), True)
    assert given["die0_skew+0_at"] == ((2, -1, 2, -1), (0, 0), (0, 2, 0), False)
    assert "die0_skew+6_duty_outside 800 2 -1 2 -1 12 12 2 1 13" in lines
    with pytest.raises(bist.BistError):
        bist.build_cases(sets, {"die0_skew+0": 128})


def replay_text(*lines, count=None):
    count = len(lines) if count is None else count
    return "\n".join(list(lines) + [f"bist_replay.cases = {count}"]) + "\n"


def line(label, done=1, fail=0, count=128, duties="3,-2,3,-2", qerrs="1,1", limits="0,3,1", window="0a"):
    return (f"bist {label} done={done} fail={fail} freq={count} duty={duties} qerr={qerrs} lim={limits} "
            f"window=0x{window} cycles=391")


GIVEN = {"a": ((3, -2, 3, -2), (1, 1), (0, 3, 1), False)}


def test_parse_and_judge_a_right_and_a_wrong_flag():
    runs = bist.parse(replay_text(line("a")))
    assert runs["a"]["duties"] == (3, -2, 3, -2) and runs["a"]["count"] == 128
    assert bist.judge(runs, GIVEN) == []
    assert bist.judge(bist.parse(replay_text(line("a", fail=1))), GIVEN) == ["a"]
    # a BIST that never finished is wrong whatever its flag
    assert bist.judge(bist.parse(replay_text(line("a", done=0))), GIVEN) == ["a"]


def test_judge_fails_on_a_replay_that_is_not_the_case():
    with pytest.raises(bist.BistError):
        bist.judge(bist.parse(replay_text(line("a", duties="3,-2,3,-3"))), GIVEN)
    with pytest.raises(bist.BistError):
        bist.judge(bist.parse(replay_text(line("a", window="08"))), GIVEN)
    with pytest.raises(bist.BistError):
        bist.judge(bist.parse(replay_text(line("b"))), GIVEN)
    # a count that makes a case meant to pass flag is not that case
    with pytest.raises(bist.BistError):
        bist.judge(bist.parse(replay_text(line("a", count=127, fail=1))), GIVEN)


def test_parse_fails_on_garbled_or_cut_output():
    with pytest.raises(bist.BistError):
        bist.parse(replay_text(line("a").replace("fail=0", "fail=x")))
    with pytest.raises(bist.BistError):
        bist.parse(line("a") + "\n")
    with pytest.raises(bist.BistError):
        bist.parse(replay_text(line("a"), count=2))
    with pytest.raises(bist.BistError):
        bist.parse(replay_text(line("a"), line("a")))


def test_replay_of_the_controller_on_known_cases(tmp_path):
    """The BIST of qclk_ctrl in Icarus on tests/cases/bist_replay.txt: counts of
    a /4 clock at 1, 1/2 and 1/4 of the lock frequency, and each flag as the
    case's name says."""
    sources = [ROOT / name for name in (ROOT / "rtl/qclk_ctrl.f").read_text().split()]
    image = tmp_path / "replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(image)]
                   + [str(s) for s in sources] + [str(ROOT / "tb/tb_bist_replay.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(image), f"+cases={CASES}"], capture_output=True, text=True, check=True)
    runs = bist.parse(done.stdout)
    given = {}
    for text in CASES.read_text().splitlines():
        label, period, *codes = text.split()
        codes = [int(x) for x in codes]
        given[label] = (codes[0:4], codes[4:6], codes[6:9], "outside" in label)
    assert bist.judge(runs, given) == []
    assert runs["inside"]["count"] == 128
    assert runs["half_speed_at"]["count"] == 64
    assert runs["quarter_speed_at"]["count"] == 32
    # a whole reading, about 390 cycles, and not one over the window register's 1024
    assert all(300 < run["cycles"] < 500 for run in runs.values())
