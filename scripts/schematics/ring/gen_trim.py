import sys
from sch import Sheet

ports = [("VDD", "iopin"), ("VSS", "iopin"), ("ITRIM", "iopin")] + \
        [(f"CODE{k}", "ipin") for k in range(7)] + [("IOP", "iopin"), ("IOM", "iopin")]
s = Sheet(ports)
n, p = "n", "p"
NV, PV = "nfet_01v8", "pfet_01v8"

for u in range(8):
    s.mos(f"MDIODE{u}", n, NV, 0.5, 4, "ITRIM", "ITRIM", "VSS", "VSS", "diode unit, 2 nA, long L for matching")
s.mos("MSIGNP", p, PV, 0.42, 0.15, "SIGNB", "CODE6", "VDD", "VDD", "minimum size")
s.mos("MSIGNN", n, NV, 0.42, 0.15, "SIGNB", "CODE6", "VSS", "VSS", "minimum size")
s.mos("MSTEERP", n, NV, 0.42, 1, "IOP", "CODE6", "SUM", "VSS", "long L for low leakage at 105 C")
s.mos("MSTEERM", n, NV, 0.42, 1, "IOM", "SIGNB", "SUM", "VSS", "long L for low leakage at 105 C")
s.wire("CITRIM", "'wire_trim*5f'", "ITRIM", "VSS", "bias route")
s.wire("CIOP", "'wire_trim*10f'", "IOP", "VSS", "route to ring p")
s.wire("CIOM", "'wire_trim*10f'", "IOM", "VSS", "route to ring m")
s.row()

for k in range(6):
    for u in range(2 ** k):
        s.mos(f"MBIT{k}_{u}", n, NV, 0.5, 4, f"D{k}", "ITRIM", "VSS", "VSS", "unit as the diode, 2 nA")
    s.mos(f"MSW{k}", n, NV, 0.42, 1, "SUM", f"CODE{k}", f"D{k}", "VSS", "long L for low leakage at 105 C")
s.row()

open(sys.argv[1], "w").write(s.text())
