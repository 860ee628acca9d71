import sys
from gen import Sheet

N_CIN = 36
TAIL_UNITS = 16
P_UNITS = 8
N_UNITS = 2
P_UNIT = ("1", "4")
N_UNIT = ("1.5", "6")
PR = ("0.42", "15")

s = Sheet()
ports = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "INP"), ("ipin", "INM"), ("ipin", "VBN"), ("ipin", "VBP"),
         ("ipin", "VBT"), ("ipin", "VGRST"), ("ipin", "VGRST_B"), ("opin", "IOP"), ("opin", "IOM")]
for bank in ("A_P", "B_P", "A_M", "B_M"):
    ports += [("ipin", f"{bank}{k}") for k in range(7)]
for i, (kind, net) in enumerate(ports):
    s.pin(kind, -400, i * 30, net)

x = 0

# tail
for k in range(TAIL_UNITS):
    s.mos(x, k * 160, f"MT_{k}", "pfet_01v8", "2", "4", "TAIL", "VBT", "VDD", "VDD",
          "tail unit, same as the VBT diode in the reference")
x += 420
s.wire_cap(x, 0, "CWT", "wire_frontend*5f", "TAIL", "VDD", "tail node wire")
s.mos(x, 160, "MDUMMY", "nfet_01v8", "0.42", "0.15", "VSS", "VGRST_B", "VSS", "VSS",
      "dummy gate for VGRST_B")
x += 420

for side in "PM":
    gn, gp, out, inp = f"GN{side}", f"GP{side}", f"IO{side}", f"IN{side}"
    rn, rp = f"RN{side}", f"RP{side}"

    # gm
    for k in range(P_UNITS):
        s.mos(x, k * 160, f"MP{side}_{k}", "pfet_01v8_lvt", *P_UNIT, out, gp, "TAIL", "TAIL",
              "input unit, lvt keeps the tail in saturation at 1.62 V, long L for moderate inversion")
    x += 420
    for k in range(N_UNITS):
        s.mos(x, k * 160, f"MN{side}_{k}", "nfet_01v8", *N_UNIT, out, gn, "VSS", "VSS",
              "In unit, large area because its flicker noise dominates")

    # pseudoresistors and reset switches in the isolated well
    y = N_UNITS * 160
    for gate, bias, mid, tag in ((gn, "VBN", rn, "N"), (gp, "VBP", rp, "P")):
        s.mos(x, y, f"MR{tag}{side}_A", "nfet_01v8", *PR, gate, mid, mid, bias,
              "long L, body at the bias, the 20 um bin fails at ss -40 C")
        s.mos(x, y + 160, f"MR{tag}{side}_B", "nfet_01v8", *PR, bias, mid, mid, bias,
              "long L, body at the bias, the 20 um bin fails at ss -40 C")
        s.mos(x, y + 320, f"MS{tag}{side}", "nfet_01v8", "0.42", "0.15", gate, "VGRST", bias, bias,
              "minimum size keeps the junction leakage low")
        y += 480
    s.wire_cap(x, y, f"CWN{side}", "wire_frontend*20f", gn, "VSS", "gate node wire")
    s.wire_cap(x, y + 160, f"CWP{side}", "wire_frontend*20f", gp, "VSS", "gate node wire")
    s.wire_cap(x, y + 320, f"CWO{side}", "wire_frontend*10f", out, "VSS", "output to the ring")
    x += 420

    # capacitor arrays
    for gate in (gn, gp):
        for k in range(N_CIN):
            s.mim(x + (k // 12) * 200, (k % 12) * 160, f"CIN{gate}_{k}", "4", "4", gate, inp,
                  "unit cell" if k == 0 else None)
        x += 3 * 200 + 40
        for k in range(7):
            s.mim(x, k * 160, f"CDA{gate}_{k}", "4", "4", gate, f"A_{side}{k}", "unit cell" if k == 0 else None)
            s.mim(x + 200, k * 160, f"CDB{gate}_{k}", "4", "4", gate, f"B_{side}{k}")
        x += 2 * 200 + 40

s.write(sys.argv[1])
