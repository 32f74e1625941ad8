"""Device lists for the ols_ctrl layout's tests."""

from orglimitsizer.ctrl import MIM, NFET, PFET, RHIGH, Device

INVERTER = [
    Device("MN", NFET, ("Y", "A", "VSS", "VSS"), 0.42, 0.15),
    Device("MP", PFET, ("Y", "A", "VIN", "VIN"), 0.84, 0.15),
]

# a stack of three in series, whose inner stripes are shared
STACK = [Device(f"MS{k}", PFET, (f"s{k + 1}", "G", f"s{k}", "VIN"), 0.42, 16) for k in range(3)]

# past each limit
NFET_IN_WELL = Device("MX", NFET, ("Y", "A", "VSS", "VIN"), 0.42, 0.15)
WIDE_STRIP = Device("RX", RHIGH, ("A", "B"), 0.69, 10, 2)
UNKNOWN_KIND = Device("DX", "diode", ("A", "VSS"), 1, 1)
PLATE = Device("CX", MIM, ("A", "VSS"), 10, 10)

# one stub from below and one from above, a via's width apart: (net, x, side)
FACING_SAME_NET = [("A", 1.0, "met2"), ("A", 1.2, "down"), ("A", 4.0, "met2")]
FACING_SAME_X = [("A", 1.0, "met2"), ("A", 1.0, "down"), ("A", 4.0, "met2")]
# A must be under B at x = 1 and over it at x = 3, so one of them takes a second track
FACING_LOOP = [("A", 1.0, "met2"), ("B", 1.0, "down"), ("B", 3.0, "met2"), ("A", 3.0, "down")]
# stubs exactly one clearance apart, and just under it; left edge first would put B lowest
STUB_CLEAR_APART = [("B", 1.0, "down"), ("A", 1.44, "met2")]
STUB_CLEAR_UNDER = [("B", 1.0, "down"), ("A", 1.43, "met2")]

# chains of an odd strip count end at the far head, one strip the tightest case
ONE_STRIP = Device("RX", RHIGH, ("A", "B"), 0.35, 10, 1)
# every port on a device, so a cell can be drawn around a case
INVERTER_PORTS = [
    Device("MN", NFET, ("GATE", "EN", "VSS", "VSS"), 0.42, 0.15),
    Device("MP", PFET, ("GATE", "EN", "VIN", "VIN"), 0.84, 0.15),
    Device("MS", NFET, ("IBIAS", "SNS", "REF", "VSS"), 0.42, 0.15),
]

# a sensitive net's track beside a plain one, overlapping by the crossing rule's
# length and just past it; a supply beside it is allowed
def beside(other, overlap):
    return [("GATE", 1.0, "met2"), ("GATE", 3.0, "met2"), (other, 3.0 - overlap, "met2"), (other, 6.0, "met2")]


# a net on two channels whose trunk has a crowded side: B's tracks cover x 1 to 4
# in both channels, so A's trunk goes right of its stubs, or left in the mirrored case
TRUNK_CROWDED_LEFT = [("A", 5.0, "met2", 0), ("A", 5.0, "met2", 1),
                      ("B", 1.0, "met2", 0), ("B", 4.0, "met2", 0), ("B", 1.0, "met2", 1), ("B", 4.0, "met2", 1)]
TRUNK_CROWDED_RIGHT = [("A", 5.0, "met2", 0), ("A", 5.0, "met2", 1),
                       ("B", 6.0, "met2", 0), ("B", 9.0, "met2", 0), ("B", 6.0, "met2", 1), ("B", 9.0, "met2", 1)]

# two rows facing one channel, the upper one listed the wrong way round
STACK_FACING = [Device(f"MN{k}", NFET, (f"n{k + 1}", "G", f"n{k}", "VSS"), 0.42, 2) for k in range(2)] + [
    Device("MA", PFET, ("n0", "H", "VIN", "VIN"), 0.42, 2),
    Device("MB", PFET, ("n2", "H", "VIN", "VIN"), 0.42, 2),
]
