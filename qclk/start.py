"""Ring start-up from every node at vss on the nominal and the drawn dies"""

import math
import re

from qclk import osc, sim

# The osc deck's startup case: the ring enabled at osc.START_EN with every ring
# node at vss, at its 2.5 ps step. A case's run ends osc.START_TAIL, the part
# that the judgement reads, after the start it allows for from enable. The
# nominal die starts last, from the symmetric state that only round-off tips,
# where a drawn die starts within 0.43 ns: 1.29 / 0.96 / 0.72 ns at band 7 and
# 0.51 / 0.43 / 0.34 ns at band 0 at ss_hot / tt / ff_cold (runs of this bench
# to 3.3 ns, 23 Dec 2026), so 1.5 and 0.75 ns leave the slowest start a sixth
# and a half over. A later start is not cut off: the tail then holds part of
# the growth, and the judgement still asks for three crossings and a full
# swing in it.
STEP = 2.5e-12
# (name, band, start allowed for in s): band 7 at vctrl 0.2 V, band 0 at vdd - 0.2 V
CASES = (("slow", 7, 1.5e-9), ("fast", 0, 0.75e-9))
VCTRL_LOW = osc.VCTRL_LOW
VCTRL_TOP_GAP = 0.2
COLUMNS = ["v(p0)", "v(p180)", "v(xvco.vring)"]

BEGIN = re.compile(r"^\* circuit\b.*\n", re.M)
END = re.compile(r"^\* end of circuit\s*\n", re.M)


def circuit(text):
    """The osc deck's circuit lines, between its marks '* circuit' and '* end of circuit'."""
    begins = list(BEGIN.finditer(text))
    ends = list(END.finditer(text))
    if len(begins) != 1 or len(ends) != 1:
        raise sim.SimError(f"the osc deck has {len(begins)} circuit marks and {len(ends)} end marks, "
                           "expected one of each")
    if ends[0].start() < begins[0].end():
        raise sim.SimError("the osc deck's end of circuit comes before its circuit mark")
    body = text[begins[0].end():ends[0].start()]
    if re.search(r"^\s*\.(control|endc|end|tran)\b", body, re.M | re.I):
        raise sim.SimError("the osc deck's circuit holds a control line or an analysis")
    return body


def bits(band):
    """(b0, b1, b2) of a band code, b0 the least significant."""
    if band != int(band) or not 0 <= band <= 7:
        raise ValueError(f"band must be a whole number from 0 to 7, got {band}")
    band = int(band)
    return band & 1, (band >> 1) & 1, (band >> 2) & 1


def vctrl(band, vdd):
    """The case's vctrl: the window's foot for the slowest band, its top for the fastest."""
    if band == 7:
        return VCTRL_LOW
    if band == 0:
        return vdd - VCTRL_TOP_GAP
    raise ValueError(f"no start-up case at band {band}")


def params(band, vdd):
    """The .param line of the osc deck's startup case at band and its vctrl."""
    b0, b1, b2 = bits(band)
    return (f".param vc={vctrl(band, vdd):.6g} b0={b0} b1={b1} b2={b2} vsup={{vdd}} ramp=0 tramp=100n "
            f"ren0=0 ren1=1 ten={osc.START_EN:.6g} icp0=0 icq=0")


def stop(allowed):
    """The end of a run that allows for a start up to allowed after enable."""
    if not allowed > 0:
        raise ValueError(f"a start allowed for must be positive, got {allowed}")
    return osc.START_EN + allowed + osc.START_TAIL


def judge(data, stop):
    """(running, start in ns) of one run's waveforms, as the osc bench judges its startup case."""
    missing = [name for name in ["time"] + COLUMNS if name not in data]
    if missing:
        raise sim.SimError(f"start-up run lacks {', '.join(missing)}")
    lengths = {len(data[name]) for name in ["time"] + COLUMNS}
    if len(lengths) != 1:
        raise sim.SimError(f"start-up run's columns differ in length: {sorted(lengths)}")
    running, start_ns = osc.started(data["time"], data["v(p0)"] - data["v(p180)"], data["v(xvco.vring)"],
                                    osc.START_EN, stop)
    if running and not math.isfinite(start_ns):
        raise sim.SimError("the ring runs at the end but its start could not be read")
    return running, start_ns


def summary(results):
    """failures and the latest start over results, a list of (die, case, running, start_ns).

    Returns (failures, worst) where worst is the (die, case, start_ns) of the latest start, the
    first of equals, or None where no run started. Raises SimError on no results.
    """
    results = list(results)
    if not results:
        raise sim.SimError("no start-up run to judge")
    failures = sum(1 for _, _, running, _ in results if not running)
    worst = None
    for die, case, running, start_ns in results:
        if running and (worst is None or start_ns > worst[2]):
            worst = (die, case, start_ns)
    return failures, worst
