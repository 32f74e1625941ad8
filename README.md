# orglimitsizer

orglimitsizer is a Python sizing tool for current-limit loops on SKY130 1.8 V
devices, and the block it is proved on: `ols_limiter`, a PMOS high-side domain
switch with a closed-loop 50 mA current limiter that must stay stable into
shorts through 0 to 20 uH and hold its limit under supply ripple.

One parameter set (`design/limiter.params.toml`) drives three writers that
share no code path: the layout (klayout.db, with our own device primitives),
the SPICE netlist (from the parameters alone, never read back from the layout)
and the LEF (an abstract of the layout just written). The design itself is
described in `doc/design.rst`, and the review that shaped it in
`doc/design_review.rst`.

## Set-up

On a fresh machine with the tools below, two commands do everything:

    make          # build every view (GDS, SPICE, LEF) into build/ and run sign-off
    make test     # every test, then signoff run

`make` creates a virtual environment in `.venv` with the Python packages the
project imports (pint, klayout, numpy, pytest for the tests, and matplotlib
only for `make shortplot`). `make test` runs the unit tests, then
`signoff run`, then the hand checks that hold the
figures of that run against our own calculations (`make handcheck`). Our own
layout check on MP's guard rings runs alone with `make rings`.

The benches that switch in time (`short`, `turnoff_load`, `turnoff_offset`,
`startup` and `powerup`) instance the two extracted halves side by side,
`ols_power` with wire resistance and `ols_ctrl` extracted with capacitance
only, which costs about a quarter of the whole block's run. `limit`, `ron`
and `iq` run on the whole `ols_limiter` with wire resistance. The halves
stand in for the block only while `make halves` agrees with it (below).

The benches start Newton's method from `benches/nodesets.inc`, GATE, the
block's inputs IBIAS, REF and SNS and the control half's nets as the schematic
solves them in each bench's state, process and temperature, and
`benches/nodesets_halves.inc` the same values named for the benches on the
halves. `make nodesets` writes both
files (about a minute and a half with two ngspice runs at a time); run it and
commit the result after any change to `ols_ctrl`'s nets or sizes. A unit test
fails when either file no longer names exactly GATE, the inputs and the nets
of `ols_ctrl`.

Three design aids work on the extraction with wire resistance. Each extracts
`ols_power` with `signoff extract` first (`make extract`), and none is a test:

    make rcgroups   # Magic's resistors by layout region, the simulated netlist by net
    make simcost    # ngspice CPU time, time points, iterations and factorisation time
                    # of the ideal-amplifier reference transient, 6 us and 40 us
    make sensecopy  # the limit under an ideal amplifier at every corner of the limits file

`python -m orglimitsizer.sensecopy --corner tt --breakdown` also prints the
drops along MS's path and the MP segments' paths at that operating point.

    make coupling   # resistors, nodes and net-to-net coupling of the extracted ols_ctrl and
                    # ols_limiter, and the overlaps of metals in ols_ctrl that touch no via

Two more run `signoff sim` on configurations they write into `build/` from
`signoff/limiter.toml`, two ngspice runs at a time, and are not tests either:

    make halves     # short through 20 uH and turnoff_load at tt, ss_cold and ff_hot on the
                    # whole extracted block and on the halves; fails when a current differs
                    # by more than 0.5% or a voltage by more than 10 mV, or a figure is missing
    make benchcost  # CPU time of every switching bench at every corner, whole block and
                    # halves taking turns (about two hours)

Run `make halves` after any layout change of either half.

More work on the schematic netlists of `build/spice`, one ngspice run per
corner, and are not tests either:

    make ampgain    # open-loop gain, offset and bias currents of ols_ctrl, and gm1 RF
    make turnoff    # enable into the hard short through 20 uH, then the ramped turn-off,
                    # and EN falling inside an IBIAS dropout
    make offset     # the amplifier's input offset over 40 mismatch seeds of the kit at tt, and the
                    # limit's slope against it on the extracted halves, into design/offset.toml

The sign-off runs three cases of the `powerup` bench at tt, ss_cold and
ff_hot. Its long form, all 19 cases at all seven corners on the extracted
halves, is a make target of its own and not part of `make test`:

    make powerup    # VIN, IBIAS and EN arriving and leaving in every order, IBIAS
                    # dropouts and an overload after one; a table of what each case decided

It runs `signoff sim` two runs at a time. One corner took 37 CPU-minutes (19
minutes on two cores) at tt, so `make powerup POWERUP_CORNERS=tt` runs one
corner and `POWERUP_CASES=13,19` some cases. `make powerup
POWERUP_NETLIST=schematic` runs the same cases on the schematics in a few
minutes for design work. The target fails when a run is
missing or did not finish, and prints the cases that missed a bound without
failing on them.

`make shortplot` draws the worst switch-on of the last sign-off run into
`doc/short_worst.png` (it installs matplotlib into `.venv` if it is missing).

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: the kit's DRC (KLayout deck and Magic), LVS (Magic and Netgen), extraction, and our benches held to the specification table |
| ngspice | the benches, run by `signoff` |
| Magic, Netgen, KLayout | run by `signoff` |
| Python 3.11 or later | the generator, our own checks and the tests |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/limiter.toml` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, the one list of what is not met yet and of every part of
the block, its benches and its tools that is not built yet. CI prints that
list on every run.

The sizer's packages (numpy, scipy, sympy or lcapy, optuna) are added when the
sizer is built. Every package the project imports so far is served by PyPI.

## Specification

The corners, the load set and every row of the specification table are locked
in `signoff/limiter.limits.toml`, an exact copy of the locked limits file
outside the project. It is made with this command, run from the project's
root, and never edited:

    cp ../shared/lock/signoff/limiter.limits.toml signoff/limiter.limits.toml

`signoff run` compares the copy with the locked file itself.

## Folders

| Path | Holds |
|---|---|
| `src/orglimitsizer/` | units and parameters, netlist and LEF writers, layout primitives and cells (`layout/`, one file each), our own checks (`checks/`), the design aids `rcgroups`, `simcost`, `sensecopy`, `coupling` and `halves`, the tables of the `powerup` runs (`powerup`), the device list of `ols_ctrl` (`ctrl.py`) |
| `design/` | parameter sets, and the offset record that `make offset` writes |
| `benches/` | ngspice decks, one per bench; `aid/` holds the decks of the design aids |
| `signoff/` | `limiter.toml`, the locked limits copy, `pending` |
| `doc/` | design description, design review table |
| `tests/` | pytest; our own inputs in `tests/cases/`, fault patches in `tests/faults/` |

Built files go to `build/` and are never committed, nor are GDS, waveforms or
extraction output.
