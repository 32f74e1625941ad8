"""An ngspice log of one sensecopy corner, corner files and a stand-in run for the sensecopy tests."""

from __future__ import annotations

# The tt run on the extracted ols_power at bbc4996, as ngspice 45 wrote it
LOG = """
Note: Compatibility modes selected: hs a


Circuit: * sensecopy: extracted ols_power held at its limit by an ideal amplifier, one corner

option SCALE: Scale is set to 1e-06 for instance and model parameters
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
 Reference value :  0.00000e+00
No. of Data Rows : 1
load_ma = 48.8091
vin_v = 1.8
gate_v = 0.901939
sense_mv = 43.5640
ref_mv = 43.5638
Total elapsed time (seconds) = 6.620 
Total DRAM available = 24103.859 MB.

Number of lines in the deck = 89503
Netlist loading time = 2.62628
Subckt and Param expansion time = 1.65657
Netlist parsing time = 0.581222

Nominal temperature = 27
Operating temperature = 27
Total iterations = 14
Transient iterations = 0
Circuit Equations = 5128
Total analysis time (seconds) = 2.29681
Matrix load time = 0.383696
Note: Simulation executed from .control section 
"""

GAIN = 1e4

# REF - SNS = (GATE - VIN/2)/gain, and the load scales back to VIN - REF
OFFSET_V = (0.901939 - 0.9) / GAIN
CORRECTED_MA = 48.8091 * (43.5640e-3 - OFFSET_V) / 43.5640e-3

FIGURES = {
    "load_ma": 48.8091,
    "gate_v": 0.901939,
    "sense_mv": 43.5640,
    "iterations": 14,
    "load_s": 2.62628,
    "analysis_s": 2.29681,
}

NO_CONVERGENCE = """Warning: singular matrix:  check node xdut.gate
doAnalyses: OP:  iteration limit reached
op simulation(s) aborted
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
    return text.replace("No. of Data Rows : 1\n", add + "No. of Data Rows : 1\n")


CORNERS = """
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {cdom = 100e-12, rhard = 0.1}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"
params = {cdom = 100e-12, rhard = 0.1}
"""

# one corner with a resistor level that the kit does not have
BAD_LEVEL = CORNERS.replace('res = "high"', 'res = "slow"')
NO_PROCESS = CORNERS.replace('process = "ss"\n', "")
NO_CORNERS = 'kind = "analog"\n'
