# Design failures

Each entry gives what failed, its cause and the fix. Runs are named by bench and
corner; every figure here is from the schematic unless it says otherwise.

## Divider

**No DC operating point.** The TSPC chain's operating point diverged through gmin
and source stepping, because its dynamic nodes have no DC path. The divider
bench therefore starts from zero with `uic` and skips the first 8 clock cycles,
whose first toggles are about 5 ps fast.

**Trap at 50 steps a cycle.** At a 5 ps step the div bench stopped with
"timestep too small" at ff_cold (4 GHz input), and at 4 ps ngspice stopped
silently at 0.4 ns in the kit flops' parasitic nets. The bench uses 100 steps a
cycle with KLU, which passes at every corner.

**Load cells missing.** The first div run stopped on an unknown subcircuit for
the load flops, because kit cells used only by a bench are not in the netlist
that signoff hands it. Every kit cell a bench instantiates is now on its cell
list.

## Phase buffer

**Floating trim nodes.** With every trim switch off, the capacitor nodes floated
and the operating point failed. A keeper NMOS per bit now holds an unselected
capacitor at vss, sized with the bit's weight.

**Slow Newton on static kit buffers.** At the default abstol of 1 pA the static
BUFx2 bit drivers took about 20 Newton iterations a point (61 s for 2 ns of the
buf bench). The project sets abstol to 100 pA for every bench, and the same run
takes 4.5 s.

**Trim not binary.** Each bit's load net carries its own wire load (0.15 fF) and
the first cut had a one-fin keeper, which added a fixed 0.4 ps to every bit: the
LSB was 0.68 ps and the step from code 15 to 16 was -1.7 ps. Each capacitor is
now its weight times 0.22 fF less one wire load, the keepers are binary, the
trim node's driver grew from 4n/5p to 12n/15p fins, and bits 3 and 4 carry 5%
and 12% more capacitance. The steps at tt are now 0.24 to 0.34 ps.

**Duty low at ss_hot.** With the first stage at 2n/3p fins its switching point sat
11 mV above vdd/2 at ss_hot and cost 0.76% of duty (48.9% in all). At 3n/4p with
a 2.5 fF coupling capacitor the buf bench gives 49.5 to 50.3% over the three
corners.
