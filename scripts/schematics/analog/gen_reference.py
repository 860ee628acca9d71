import sys
from gen import Sheet

P = dict(
    core_n=("6", "2"), core_p=("2", "4"), res_l="150", res_n=4,
    vbn_diode=("1.5", "6"),
    stack=("8", "2"), repl=("1", "4"),
    su_pull=("0.42", "20"),
)

s = Sheet()
for i, (kind, net) in enumerate([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "EN"), ("ipin", "BOOST"),
                                  ("opin", "VBN"), ("opin", "VBP"), ("opin", "VBT"), ("opin", "ITRIM")]):
    s.pin(kind, -400, i * 30, net)

col = iter(range(0, 100000, 420))


def place(items):
    x = next(col)
    for k, it in enumerate(items):
        kind = it[0]
        if kind == "mos":
            s.mos(x, k * 160, *it[1:])
        elif kind == "res":
            s.res(x, k * 160, *it[1:])
        elif kind == "mim":
            s.mim(x, k * 160, *it[1:])
        elif kind == "cap":
            s.wire_cap(x, k * 160, *it[1:])


cn, cl = P["core_n"]
pw, pl = P["core_p"]

# enable and boost inverters
place([
    ("mos", "MPENI", "pfet_01v8", "0.42", "1", "EN_B", "EN", "VDD", "VDD", "minimum inverter"),
    ("mos", "MNENI", "nfet_01v8", "0.42", "1", "EN_B", "EN", "VSS", "VSS", "minimum inverter"),
    ("mos", "MPBOI", "pfet_01v8", "0.42", "1", "BOOST_B", "BOOST", "VDD", "VDD", "minimum inverter"),
    ("mos", "MNBOI", "nfet_01v8", "0.42", "1", "BOOST_B", "BOOST", "VSS", "VSS", "minimum inverter"),
])

# beta multiplier core
core = [
    ("mos", "MP1", "pfet_01v8", pw, pl, "NB", "PB", "VDD", "VDD", "mirror, long L for output resistance"),
    ("mos", "MP2", "pfet_01v8", pw, pl, "PB", "PB", "VDD", "VDD", "diode of the core mirror"),
    ("mos", "MN1", "nfet_01v8", cn, cl, "NB", "NB", "VSS", "VSS", "unit, weak inversion at 0.15 uA"),
]
place(core)
place([("mos", "MN2", "nfet_01v8_lvt", cn, cl, "PB", "NB", "RS", "VSS",
        "lvt against MN1, so R carries the threshold difference")])
nodes = ["RS"] + [f"RS{k}" for k in range(1, P["res_n"])] + ["VSS"]
place([("res", f"R{k}", P["res_l"], nodes[k], nodes[k + 1], "VSS",
        "threshold difference over R sets 0.15 uA" if k == 0 else None) for k in range(P["res_n"])])

# enable, start-up
place([
    ("mos", "MPOFF", "pfet_01v8", "0.42", "0.5", "PB", "EN", "VDD", "VDD", "pulls the core off"),
    ("mos", "MNOFF", "nfet_01v8", "0.42", "0.5", "NB", "EN_B", "VSS", "VSS", "pulls the core off"),
    ("mos", "MPK1", "pfet_01v8", "0.42", pl, "K1", "PB", "VDD", "VDD", "copy of a tenth of the core current"),
    ("mos", "MPK2", "pfet_01v8", "0.42", pl, "K", "PB", "K1", "VDD", "copy of a tenth of the core current"),
    ("mos", "MNK", "nfet_01v8", "0.42", "4", "K", "NB", "VSS", "VSS", "sinks a third of what MPK delivers"),
    ("mos", "MNK2", "nfet_01v8", "0.42", "0.5", "K", "EN_B", "VSS", "VSS", "clears K when off"),
    ("mim", "CK", "4", "4", "K", "VSS", "holds K low while the supply ramps"),
])
place([
    ("mos", "MPSU1", "pfet_01v8", "0.42", "0.5", "SU1", "EN_B", "VDD", "VDD", "nor gate, minimum size"),
    ("mos", "MPSU2", "pfet_01v8", "0.42", "0.5", "SU", "K", "SU1", "VDD", "nor gate, minimum size"),
    ("mos", "MNSU1", "nfet_01v8", "0.42", "0.5", "SU", "K", "VSS", "VSS", "nor gate, minimum size"),
    ("mos", "MNSU2", "nfet_01v8", "0.42", "0.5", "SU", "EN_B", "VSS", "VSS", "nor gate, minimum size"),
    ("mos", "MNSU3", "nfet_01v8", "2", "0.5", "PB", "SU", "NB", "VSS", "wide, so the kick is strong even with SU part-way up"),
])

# boost gate lines, tied to the core mirror only while BOOST is high
place([
    ("mos", "MNPBB", "nfet_01v8", "1", "0.15", "PB", "BOOST", "PBB", "VSS", "ties PBB to PB, full gate drive at 1.62 V"),
    ("mos", "MPBBOFF", "pfet_01v8", "0.42", "0.5", "PBB", "BOOST", "VDD", "VDD", "parks PBB at VDD"),
    ("mos", "MNNBB", "nfet_01v8", "1", "0.15", "NB", "BOOST", "NBB", "VSS", "ties NBB to NB"),
    ("mos", "MNBBOFF", "nfet_01v8", "0.42", "0.5", "NBB", "BOOST_B", "VSS", "VSS", "parks NBB at VSS"),
])

# vbn replica
place([
    ("mos", "MP5", "pfet_01v8", pw, pl, "VBN", "PB", "VDD", "VDD", "1:1 copy of the core current"),
    ("mos", "MN5", "nfet_01v8", *P["vbn_diode"], "VBN", "VBN", "VSS", "VSS", "one unit of the frontend nMOS"),
    ("mos", "MNVBN", "nfet_01v8", "0.42", "0.5", "VBN", "EN_B", "VSS", "VSS", "pulls VBN to VSS when off"),
    ("mos", "MP5S", "pfet_01v8", "2", "0.5", "VBN", "BOOST_B", "BN1", "VDD", "boost switch"),
    ("mos", "MN5S", "nfet_01v8", "4", "0.5", "VBN", "BOOST", "BN2", "VSS", "in series with the boost diodes, so their turn-off does not couple into VBN"),
])
place([("mos", f"MP5B_{k}", "pfet_01v8", pw, pl, "BN1", "PBB", "VDD", "VDD", "boost copy, one of nine") for k in range(9)])
place([("mos", f"MN5B_{k}", "nfet_01v8", *P["vbn_diode"], "BN2", "BN2", "VSS", "VSS", "boost diode, one of nine") for k in range(9)])

# vbt mirror gate
place([
    ("mos", "MN6", "nfet_01v8", cn, cl, "VBT", "NB", "VSS", "VSS", "copy of the core current"),
    ("mos", "MP6", "pfet_01v8", pw, pl, "VBT", "VBT", "VDD", "VDD", "one unit of the frontend tail"),
    ("mos", "MPVBT", "pfet_01v8", "0.42", "0.5", "VBT", "EN", "VDD", "VDD", "pulls VBT to VDD when off"),
])

# vbp, two nMOS diodes less one replica pMOS
place([
    ("mos", "MP7_0", "pfet_01v8", pw, pl, "VT", "PB", "VDD", "VDD", "stack current"),
    ("mos", "MP7_1", "pfet_01v8", pw, pl, "VT", "PB", "VDD", "VDD", "replica current"),
    ("mos", "MP7_2", "pfet_01v8", pw, pl, "VT", "PB", "VDD", "VDD", "replica current"),
    ("mos", "MP7_3", "pfet_01v8", pw, pl, "VT", "PB", "VDD", "VDD", "replica current"),
    ("mos", "MN7A", "nfet_01v8", "4", "2", "VT", "VT", "VT1", "VSS", "wide for a low Vgs"),
    ("mos", "MN7B", "nfet_01v8", "4", "2", "VT1", "VT1", "VT2", "VSS", "wide for a low Vgs"),
    ("mos", "MN7S", "nfet_01v8", "1", "0.5", "VT2", "EN", "VSS", "VSS", "cuts the stack when off"),
    ("mos", "MPVT", "pfet_01v8", "0.42", "0.5", "VT", "EN", "VDD", "VDD", "pulls VT to VDD when off"),
])
place([
    ("mos", "MP8_0", "pfet_01v8_lvt", *P["repl"], "VBP", "VBP", "VT", "VT", "one unit of the frontend input pMOS"),
    ("mos", "MP8_1", "pfet_01v8_lvt", *P["repl"], "VBP", "VBP", "VT", "VT", "one unit of the frontend input pMOS"),
    ("mos", "MP8_2", "pfet_01v8_lvt", *P["repl"], "VBP", "VBP", "VT", "VT", "one unit of the frontend input pMOS"),
    ("mos", "MN8_0", "nfet_01v8", cn, cl, "VBP", "NB", "VSS", "VSS", "three copies, the replicas have little gm"),
    ("mos", "MN8_1", "nfet_01v8", cn, cl, "VBP", "NB", "VSS", "VSS", "three copies, the replicas have little gm"),
    ("mos", "MN8_2", "nfet_01v8", cn, cl, "VBP", "NB", "VSS", "VSS", "three copies, the replicas have little gm"),
    ("mos", "MPVBP", "pfet_01v8", "0.42", "0.5", "VBP", "EN", "VDD", "VDD", "pulls VBP to VDD when off"),
    ("mos", "MP7S", "pfet_01v8", "4", "0.5", "VTB", "BOOST_B", "BP1", "VDD", "boost switch"),
    ("mos", "MN8BS", "nfet_01v8", "1", "0.15", "VBP", "BOOST", "BP2", "VSS", "minimum L, so its channel charge does not kick VBP when BOOST falls"),
    ("mos", "MN8S", "nfet_01v8", "1", "0.15", "VBP", "BOOST", "BP3", "VSS", "on the drain side, so NBB does not couple into VBP, minimum L against the kick"),
])
place([("mos", f"MP7B_{k}", "pfet_01v8", pw, pl, "BP1", "PBB", "VDD", "VDD", "boost copy into VTB, one of 28") for k in range(14)])
place([("mos", f"MP7B_{k}", "pfet_01v8", pw, pl, "BP1", "PBB", "VDD", "VDD", "boost copy into VTB, one of 28") for k in range(14, 28)])
place([("mos", f"MN7AB_{k}", "nfet_01v8", "4", "2", "VTB", "VTB", "VTB1", "VSS", "boost copy of MN7A, one of 20") for k in range(10)])
place([("mos", f"MN7AB_{k}", "nfet_01v8", "4", "2", "VTB", "VTB", "VTB1", "VSS", "boost copy of MN7A, one of 20") for k in range(10, 20)])
place([("mos", f"MN7BB_{k}", "nfet_01v8", "4", "2", "VTB1", "VTB1", "VTB2", "VSS", "boost copy of MN7B, one of 20") for k in range(10)])
place([("mos", f"MN7BB_{k}", "nfet_01v8", "4", "2", "VTB1", "VTB1", "VTB2", "VSS", "boost copy of MN7B, one of 20") for k in range(10, 20)]
      + [("mos", "MN7BS", "nfet_01v8", "4", "0.5", "VTB2", "BOOST", "VSS", "VSS", "boost stack switch")])
place([("mos", f"MP8B_{k}", "pfet_01v8_lvt", *P["repl"], "BP2", "BP2", "VTB", "VTB", "boost replica, one of nine") for k in range(9)])
place([("mos", f"MN8B_{k}", "nfet_01v8", cn, cl, "BP3", "NBB", "VSS", "VSS", "boost sink, one of nine") for k in range(9)])

# trim bias
nodes = ["VDD"] + [f"IT{k}" for k in range(1, 10)] + ["ITRIM"]
place([("mos", f"MP9_{k}", "pfet_01v8", pw, pl, nodes[k + 1], "PB", nodes[k], "VDD", "ten in series give 16 nA") for k in range(10)])

# wire loads
place([
    ("cap", "CW1", "wire_reference*5f", "VBN", "VSS", "bias line to the frontend"),
    ("cap", "CW2", "wire_reference*5f", "VBP", "VSS", "bias line to the frontend"),
    ("cap", "CW3", "wire_reference*5f", "VBT", "VDD", "tail gate line"),
    ("cap", "CW4", "wire_reference*3f", "ITRIM", "VSS", "line to the trim DAC"),
])

s.write(sys.argv[1])
