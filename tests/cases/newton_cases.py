"""A circuit without an operating point, for the tests of the Newton-only benches."""

# A current source into a capacitor has no operating point. ngspice 45 tries
# Newton, gmin and source stepping, then charges the capacitor for 10 us and
# reports that as the operating point, so a deck would print its figure (the
# divider's 0.5 V).
NO_POINT = """* current into a capacitor beside a divider
.param scale=1
I1 0 floating 1m
C1 floating 0 1n
V1 top 0 1
R1 top middle {scale * 1k}
R2 middle 0 1k
"""
