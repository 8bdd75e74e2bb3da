#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# each block's shortest bench: pfd, pump, bias and ring, phase buffer, divider,
# detector, ladder and comparator
BENCHES = ["pfd_window", "cpump", "osc", "buf", "div", "qdet", "ladder", "cmp"]
# (name, corner of its process, conditions moved to the other end of their ranges, words)
CROSSINGS = [
    ("ss_cold", "ss_hot", {"temp": "-20"}, "ss at 0.665 V and -20 C"),
    ("ff_hot_low", "ff_cold", {"vdd": "0.665", "temp": "105"}, "ff at 0.665 V and 105 C with passives -20%"),
    ("ss_hot_short", "ss_hot", {"rscale": "0.8", "cscale": "0.8"}, "ss at 0.665 V and 105 C with passives -20%"),
    ("ff_cold_long", "ff_cold", {"rscale": "1.2", "cscale": "1.2"}, "ff at 0.735 V and -20 C with passives +20%"),
]
# signoff takes vdd and temp in --at, but refuses rscale and cscale for a deck
# that does not name them itself (its cells do): those crossings run the
# corner's own deck again with the two parameters moved, then its post script
PASSIVES = ("rscale", "cscale")
ROW = re.compile(r"^row (\S+), (.*)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
HEADER = {"temp": re.compile(r"^\.temp\s+(\S+)", re.M), "vdd": re.compile(r"^\.param vdd=(\S+)", re.M),
          "rscale": re.compile(r"^\.param rscale=(\S+)", re.M), "cscale": re.compile(r"^\.param cscale=(\S+)", re.M)}


def run(name, corner, conditions, reuse=False):
    """signoff sim of every bench at one crossing: its row lines, its last line, and the header check.
    With reuse, the log and folders of the last run are read again."""
    command = ["signoff", "sim", "signoff/qclk.toml", *BENCHES, "--corner", corner]
    command += [arg for key, value in conditions.items() for arg in ("--at", f"{key}={value}")]
    log = ROOT / "build" / f"crossings_{name}.log"
    if not reuse:
        print(f"crossings: {name}: {' '.join(command)}", file=sys.stderr, flush=True)
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        log.write_text(done.stdout + done.stderr)
    lines = log.read_text().splitlines()
    rows = [(match.group(1), match.group(2)) for match in map(ROW.match, lines) if match]
    last = lines[-1] if lines else "no output"
    return rows, last, header_check(conditions)


def passives(name, corner, conditions, reuse=False):
    """Each bench's deck at the corner, run again with the passives moved, and its post script:
    (bench, figures or the error) a bench, the last line of the corner run, and the header check.
    With reuse, the runs of the last call are read again."""
    if reuse:
        return passives_read(name, conditions)
    command = ["signoff", "sim", "signoff/qclk.toml", *BENCHES, "--corner", corner]
    print(f"crossings: {name}: {' '.join(command)}, then each deck again", file=sys.stderr, flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / "build" / f"crossings_{name}_corner.log").write_text(done.stdout + done.stderr)
    last = (done.stdout + done.stderr).splitlines()[-1]
    benches = {entry["name"]: entry for entry in tomllib.loads((ROOT / "signoff/qclk.toml").read_text())["bench"]}
    folder = ROOT / "build/signoff" / ("qclk.sim." + "+".join(BENCHES))
    init = folder / "spice"
    results, wrong, count = [], [], 0
    for bench in BENCHES:
        source = folder / "spec" / bench / corner
        run = ROOT / "build/crossings" / name / bench
        shutil.rmtree(run, ignore_errors=True)
        try:
            shutil.copytree(source, run)
            deck = (run / "run.sp").read_text()
            for key, value in conditions.items():
                # signoff writes the corner's parameters in the header and again before the deck
                deck, found = re.subn(rf"^\.param {key}=\S+$", f".param {key}={value}", deck, flags=re.M)
                if not found:
                    raise RuntimeError(f"run.sp does not set {key}")
            (run / "run.sp").write_text(deck)
            for stale in run.glob("*.txt"):
                stale.unlink()
            env = os.environ | {"SPICE_USERINIT_DIR": str(init)}
            with open(run / "run.log", "w") as log:
                subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT, env=env)
            wrong += [f"{bench}: {w}" for w in header_text_check(deck, conditions)]
            count += 1
            header = {key: value for key, value in re.findall(r"^\.param (\w+)=(\S+)$", deck, re.M)}
            temp = re.search(r"^\.temp\s+(\S+)", deck, re.M).group(1)
            env |= {"SIGNOFF_DIR": str(run), "SIGNOFF_CORNER": f"{corner}_{name}", "SIGNOFF_TEMP": temp,
                    **{f"SIGNOFF_{key.upper()}": value for key, value in header.items()}}
            post = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", benches[bench]["post"]], cwd=ROOT,
                                  capture_output=True, text=True, env=env)
            (run / "post.log").write_text(post.stdout + post.stderr)
            figures = dict(FIGURE.findall(post.stdout))
            if post.returncode or not figures:
                raise RuntimeError(f"the post script exited {post.returncode}: "
                                   f"{(post.stderr.strip().splitlines() or ['no output'])[-1]}")
            results.append((bench, ", ".join(f"{key} = {value}" for key, value in figures.items())))
        except (OSError, RuntimeError, KeyError, AttributeError) as error:
            results.append((bench, f"no figures: {error}"))
    return results, last, (wrong, count)


def passives_read(name, conditions):
    """The figures of the last passives runs of a crossing, from their post logs."""
    last = (ROOT / "build" / f"crossings_{name}_corner.log").read_text().splitlines()[-1]
    results, wrong, count = [], [], 0
    for bench in BENCHES:
        run = ROOT / "build/crossings" / name / bench
        try:
            wrong += [f"{bench}: {w}" for w in header_text_check((run / "run.sp").read_text(), conditions)]
            count += 1
            figures = dict(FIGURE.findall((run / "post.log").read_text()))
            if not figures:
                raise RuntimeError("the post script printed no figure")
            results.append((bench, ", ".join(f"{key} = {value}" for key, value in figures.items())))
        except (OSError, RuntimeError) as error:
            results.append((bench, f"no figures: {error}"))
    return results, last, (wrong, count)


def header_text_check(text, conditions):
    """The conditions that a run's header does not hold."""
    wrong = []
    for key, value in conditions.items():
        found = HEADER[key].search(text)
        if not found or float(found.group(1)) != float(value):
            wrong.append(f"{key} {found.group(1) if found else 'missing'} against {value}")
    return wrong


def header_check(conditions):
    """Each run's header against the conditions set: the mismatches found, and the headers read."""
    folder = ROOT / "build/signoff" / ("qclk.sim." + "+".join(BENCHES))
    # a command bench's header.spice, or the head of a deck's run.sp
    headers = [next(path for path in (run / "header.spice", run / "run.sp") if path.exists())
               for run in sorted(folder.glob("spec/*/*/")) if (run / "header.spice").exists() or (run / "run.sp").exists()]
    wrong = []
    for header in headers:
        wrong += [f"{header.parent.parent.name}/{header.parent.name}: {w}"
                  for w in header_text_check(header.read_text(), conditions)]
    return wrong, len(headers)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "doc/crossings.md"))
    parser.add_argument("--label", default="a run of `make crossings`")
    parser.add_argument("--reuse", action="store_true", help="read the last run's logs again, running nothing")
    args = parser.parse_args()
    text = ["# The crossings of the ranges", "",
            "<!-- generated by benches/crossings.py (`make crossings`); edit the generator, not this file -->", "",
            f"Each block's shortest bench ({', '.join(BENCHES)}) at each crossing of the specification's "
            f"ranges, run outside CI by `make crossings`, on the schematic, at the nominal wire load, in {args.label}. "
            "A crossing runs on the corner whose process it shares, with the supply, temperature or passives "
            "moved to the other end of their ranges; the run's header is read back for the values set. "
            "A row missed here is a row of the design missed at that crossing.", ""]
    failed = False
    for name, corner, conditions, words in CROSSINGS:
        moved = set(conditions) & set(PASSIVES)
        rows, last, (wrong, count) = (passives if moved else run)(name, corner, conditions, args.reuse)
        text += [f"## {words}", "",
                 f"On {corner} with " + ", ".join(f"{key} = {value}" for key, value in conditions.items())
                 + (". signoff refuses rscale and cscale in --at for these decks, so each deck of the corner's "
                    "own run ran again with them moved, and its post script read it; the figures are printed, "
                    "not judged by signoff" if moved else "")
                 + f". Headers read: {count}, " + (f"{len(wrong)} wrong: {'; '.join(wrong)}" if wrong
                                                   else "every one holding the values set") + ".", "",
                 "| Bench | Figures |" if moved else "| Row | Result |", "|---|---|"]
        text += [f"| {row} | {result} |" for row, result in rows]
        text += ["", f"Last line of the signoff run{' at the corner' if moved else ''}: {last}", ""]
        failed |= bool(wrong) or not rows
    Path(args.out).write_text("\n".join(text))
    print(f"crossings: wrote {args.out}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
