"""A stand-in ols_power, ngspice logs and a fake ngspice for the simcost tests."""

from __future__ import annotations

import stat

# Stand-in devices
MS_FINGERS = 2
MP_FINGERS = 40
RATIO = MP_FINGERS // MS_FINGERS
RP = 10.0
RS = RATIO * RP
RREF = 12.5e3
IREF = 2e-6

# MS adds its own current to MP's in the load
HAND_MA = (1 + 1 / RATIO) * IREF * RREF / RP * 1e3

# RP, RS, RREF and the two wires; the six ports, the bank, SP and the drain
RESISTORS = 5
NODES = 9

STAND_IN = f"""* stand-in for the extracted ols_power
.subckt ols_power VIN VOUT VSS GATE SNS REF
XMP drain GATE sp VIN sky130_fd_pr__pfet_01v8 w=5 l=0.15 m={MP_FINGERS}
XMS drain GATE SNS VIN sky130_fd_pr__pfet_01v8 w=5 l=0.15
+ m={MS_FINGERS}
Rw0 VIN bank 0.01
Rw1 drain VOUT 0.01
RP bank sp {RP:g}
RS bank SNS {RS:g}
RREF bank REF {RREF:g}
.ends ols_power
"""


def stand_in(path) -> str:
    path.write_text(STAND_IN)
    return str(path)


# A 40 us run on the stand-in, as ngspice 45 wrote it
LOG = """
Note: Compatibility modes selected: hs a


Circuit: * simcost: extracted ols_power in an ideal current-limit loop, for the cost of simulating it

option SCALE: Scale is set to 1e-06 for instance and model parameters
option SCALE: Scale is set to 1e-06 for instance and model parameters
option SCALE: Scale is set to 1e-06 for instance and model parameters
option SCALE: Scale is set to 1e-06 for instance and model parameters
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
 Reference value :  0.00000e+00
No. of Data Rows : 2014
tran_end = 4E-05
load_mean           =  2.631689e-03 from=  3.800000e-05 to=  4.000000e-05
load_pp             =  2.695765e-13 from=  3.800000e-05 to=  4.000000e-05
load_peak           =  2.631689e-03 at=  4.000000e-05
load_ma = 2.63169
load_ripple_ma = 2.69576E-10
load_peak_ma = 2.63169
Total elapsed time (seconds) = 7.359 
Total DRAM available = 24103.859 MB.
DRAM currently available = 22939.340 MB.
Maximum ngspice program size =   81.383 MB.
Current ngspice program size =   75.500 MB.

Shared ngspice pages =    9.516 MB.
Text (code) pages =    6.340 MB.
Stack = 0 bytes.
Library pages =   66.457 MB.

Number of lines in the deck = 7528
Netlist loading time = 7.29272
Subckt and Param expansion time = 0.0149882
Netlist parsing time = 0.00285676

Nominal temperature = 27
Operating temperature = 27
Total iterations = 4038
Transient iterations = 4028
Circuit Equations = 26
Circuit original non-zeroes = 115
Circuit fill-in non-zeroes = 16
Circuit total non-zeroes = 0
Transient timepoints = 2014
Accepted timepoints = 2014
Rejected timepoints = 0
Total analysis time (seconds) = 0.0446135
Matrix load time = 0.0282704
Matrix synchronize time = 0
Matrix reorder time = 4.8954E-05
Matrix factor time = 0.00321338
Matrix solve time = 0.00130289
Transient analysis time = 0.0441751
Transient load time = 0.0281091
Transient sync time = 0
Transient factor time = 0.00319999
Transient solve time = 0.00129681
Transient trunc time = 0.00198165
Transient iterations for the last time point = 0
AC analysis time = 0
AC load time = 0
AC sync time = 0
AC factor time = 0
AC solve time = 0
Note: Simulation executed from .control section 
"""

LOG_FIGURES = {
    "tran_s": 0.0441751,
    "timepoints": 2014,
    "iterations": 4028,
    "factor_s": 4.8954e-05 + 0.00321338,
    "equations": 26,
    "fill_ins": 16,
    "load_ma": 2.63169,
    "load_ripple_ma": 2.69576e-10,
    "load_peak_ma": 2.63169,
}

# What ngspice prints when the time point limit stops the run, carriage return included
POINT_LIMIT = """ Reference value :  0.00000e+00\r1 : condition met: stop  after 10000
doAnalyses: pause requested
tran simulation interrupted
"""

TIMESTEP = """doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1.25e-21: trouble with node "gate"
tran simulation(s) aborted
"""


def log(drop: str | None = None, replace: tuple[str, str] | None = None, add: str = "") -> str:
    """The log with one labelled line dropped or its value replaced, and text added after the run."""
    lines = []
    for line in LOG.splitlines():
        label = line.split("=")[0].strip()
        if label == drop:
            continue
        if replace and label == replace[0]:
            line = f"{label} = {replace[1]}"
        lines.append(line)
    text = "\n".join(lines) + "\n"
    return text.replace("Using SPARSE 1.3 as Direct Linear Solver\n",
                        "Using SPARSE 1.3 as Direct Linear Solver\n" + add)


def fake_ngspice(folder, status: int, text: str = LOG) -> str:
    """An ngspice on a PATH of its own that prints `text` and exits with `status`."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "log.txt").write_text(text)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{folder / 'log.txt'}'\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)
    return str(folder)
