import sys
from sch import Sheet

P = dict(cap=1.7, ring_n=1, ring_p=2, a_l=0.5, s1_l=1.0)
for kv in sys.argv[2:]:
    k, v = kv.split("=")
    P[k] = float(v)

ports = [("VDD", "iopin"), ("VSS", "iopin"), ("ICTL", "iopin"), ("RST", "ipin")] + \
        [(f"PH{k}", "opin") for k in range(7)]
s = Sheet(ports)
n, p = "n", "p"
NV, PV = "nfet_01v8", "pfet_01v8"
rn, rp = int(P["ring_n"]), int(P["ring_p"])

s.mos("MDIODE", n, NV, 8, 2, "ICTL", "ICTL", "VSS", "VSS",
      "control diode, 1 um fingers, 0.56 V at 1 uA", nf=8)
s.mos("MPBIAS", n, NV, 0.42, 2, "VBP", "ICTL", "VSS", "VSS",
      "about ictl/18 into the p diode")
s.mos("MPDIODE", p, PV, 1, 2, "VBP", "VBP", "VDD", "VDD",
      "p diode, 1 um finger like its mirrors")
s.mos("MRSTBP", p, PV, 0.42, 0.15, "RSTB", "RST", "VDD", "VDD", "minimum size")
s.mos("MRSTBN", n, NV, 0.42, 0.15, "RSTB", "RST", "VSS", "VSS", "minimum size")
s.wire("CICTL", "'wire_ring*10f'", "ICTL", "VSS", "control net wire")
s.wire("CVBP", "'wire_ring*10f'", "VBP", "VSS", "bias net wire")
s.wire("CRST", "'wire_ring*5f'", "RST", "VSS", "reset net wire")
s.row()

for k in range(7):
    inp, out = f"R{(k - 1) % 7}", f"R{k}"
    s.mos(f"MRP{k}", p, PV, rp, 2, f"RP{k}", "VBP", "VDD", "VDD",
          f"starving source, {rp} fingers of the p diode", nf=rp)
    upper = f"RP{k}"
    if k == 0:
        s.mos("MRB0", p, PV, 0.42, 0.5, "RQ0", "RST", "RP0", "VDD",
              "opens the pull-up in reset")
        upper = "RQ0"
    s.mos(f"MRSP{k}", p, PV, 0.42, 0.5, out, inp, upper, "VDD",
          "switch, small for low node cap")
    s.mos(f"MRSN{k}", n, NV, 0.42, 0.5, out, inp, f"RN{k}", "VSS",
          "switch, small for low node cap")
    s.mos(f"MRN{k}", n, NV, rn, 2, f"RN{k}", "ICTL", "VSS", "VSS",
          f"starving source, {rn}/8 of the diode", nf=rn)
    if k % 2 == 0:
        s.mos(f"MRH{k}", n, NV, 0.42, 0.15, out, "RST", "VSS", "VSS", "holds the node low in reset")
    else:
        s.mos(f"MRH{k}", p, PV, 0.42, 0.15, out, "RSTB", "VDD", "VDD", "holds the node high in reset")
    s.mim(f"CL{k}", P["cap"], P["cap"], out, "VSS", "stage load, sets f0 with the starving current")
    s.row()

for k in range(7):
    node, x, y, ph = f"R{k}", f"X{k}", f"Y{k}", f"PH{k}"
    s.mos(f"MIP{k}", p, PV, 1, P["s1_l"], f"IP{k}", "VBP", "VDD", "VDD", "limits crowbar, one p finger")
    s.mos(f"MIHP{k}", p, PV, 0.42, 0.15, f"IP{k}", y, "VDD", "VDD", "bypasses the limit once tripped")
    s.mos(f"MISP{k}", p, PV, 0.42, 0.5, x, node, f"IP{k}", "VDD", "small load on the ring")
    s.mos(f"MISN{k}", n, NV, 0.42, 0.5, x, node, f"IN{k}", "VSS", "small load on the ring")
    s.mos(f"MIHN{k}", n, NV, 0.42, 0.15, f"IN{k}", y, "VSS", "VSS", "bypasses the limit once tripped")
    s.mos(f"MIN{k}", n, NV, 0.42, P["s1_l"], f"IN{k}", "ICTL", "VSS", "VSS", "limits crowbar, same as the p branch")
    s.row()
    s.mos(f"MAP{k}", p, PV, 0.42, P["a_l"], y, x, "VDD", "VDD", "long L keeps the crowbar peak low")
    s.mos(f"MAN{k}", n, NV, 0.42, P["a_l"], y, x, "VSS", "VSS", "long L keeps the crowbar peak low")
    s.mos(f"MOP{k}", p, PV, 0.84, 0.15, ph, y, "VDD", "VDD", "kit-sized driver for the flop clock pin")
    s.mos(f"MON{k}", n, NV, 0.42, 0.15, ph, y, "VSS", "VSS", "kit-sized driver for the flop clock pin")
    s.wire(f"CPH{k}", "'wire_ring*5f'", ph, "VSS", "route to the detector")
    s.row()

open(sys.argv[1], "w").write(s.text())
