"""Duty sensitivity to one device's offset"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from qclk import clocks, offsets, sim  # noqa: E402

FROM = 1.4e-9
OUTPUTS = ("i", "q", "ib", "qb")
COLUMNS = ["v(i)", "v(q)", "v(ib)", "v(qb)", "v(p0)", "v(p180)"]
# ring stage xa drives p0 and p180; xbuf_i buffers p0
PROBES = {"ring_stage": "xa", "phase_buf": "xbuf_i"}
# the phase buffer's signal path; its trim devices stay at zero
BUFFER_DEVICES = re.compile(r"N[PN][1-4](\[\d+\])?$")


def split_deck(path):
    """Includes and body of a nominal duty deck that benches/duty.py wrote."""
    lines = Path(path).read_text().splitlines()[1:]
    includes = [re.match(r'^\.include\s+"([^"]+)"', line).group(1) for line in lines if line.startswith(".include")]
    body = [line for line in lines if not line.startswith(".include") and line.strip().lower() != ".end"]
    if len(includes) != 3:
        raise sim.SimError(f"{path}: expected header, cells and vco includes, found {len(includes)}")
    stop = float(re.search(r"\bstop=(\S+)", "\n".join(body)).group(1))
    return includes, "\n".join(body), stop


def one(folder, name, header, cells_text, vco_text, body, stop, vdd):
    run = Path(folder).resolve() / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "cells.spice").write_text(cells_text)
    (run / "vco.spice").write_text(vco_text)
    sim.run(name, body, run, stop, includes=[header, run / "cells.spice", run / "vco.spice"])
    wave = sim.read_wrdata(run / "duty.txt", COLUMNS)
    found = {name: clocks.duty(wave["time"], wave[f"v({name})"], vdd / 2, FROM, stop) for name in OUTPUTS}
    found["ring"] = clocks.duty(wave["time"], wave["v(p0)"] - wave["v(p180)"], 0.0, FROM, stop)
    found["f"] = clocks.frequency(wave["time"], wave["v(p0)"] - wave["v(p180)"], 0.0, FROM, stop)
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", help="a nominal deck of a duty run, e.g. .../tt/nominal_5g/nominal_5g.sp")
    parser.add_argument("out", help="a folder of its own for the runs")
    parser.add_argument("--offset", type=float, default=0.01)
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args()
    (header, cells, vco), body, stop = split_deck(args.deck)
    cells_text = Path(cells).read_text()
    vco_text = Path(vco).read_text()

    # reference: the copy with no offset
    first = offsets.devices(cells_text, "ring_stage")[0]
    jobs = [("xa_none", offsets.probe(cells_text, "ring_stage", first, 0.0, "ring_stage_probe"), "ring_stage", "xa")]
    for subckt, instance in PROBES.items():
        copy = f"{subckt}_probe"
        for device in offsets.devices(cells_text, subckt):
            if subckt == "phase_buf" and not BUFFER_DEVICES.match(device):
                continue
            jobs.append((f"{instance}_{device}", offsets.probe(cells_text, subckt, device, args.offset, copy),
                         subckt, instance))

    def submit(job):
        name, text, subckt, instance = job
        copy = f"{subckt}_probe"
        pattern = re.compile(rf"^({instance}\s.*\s){subckt}\s*$", re.M | re.I)
        if subckt == "ring_stage":
            vco_run, body_run = pattern.subn(rf"\g<1>{copy}", vco_text), (body, 1)
        else:
            vco_run, body_run = (vco_text, 1), pattern.subn(rf"\g<1>{copy}", body)
        if vco_run[1] != 1 or body_run[1] != 1:
            raise sim.SimError(f"{name}: instance {instance} of {subckt} not found once")
        return one(args.out, name, header, text, vco_run[0], body_run[0], stop, args.vdd)

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(submit, jobs))
    reference = results[0]
    print("device,f_ghz," + ",".join(f"d_{k}_pct" for k in OUTPUTS + ("ring",)))
    print(f"none,{reference['f'] / 1e9:.4f}," + ",".join(f"{reference[k] * 100:.3f}" for k in OUTPUTS + ("ring",)))
    for (name, *_), found in zip(jobs[1:], results[1:]):
        print(f"{name},{found['f'] / 1e9:.4f}," +
              ",".join(f"{(found[k] - reference[k]) * 100:+.3f}" for k in OUTPUTS + ("ring",)))


if __name__ == "__main__":
    main()
