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
