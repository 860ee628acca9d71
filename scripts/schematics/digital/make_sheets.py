import os
import sys
from sheet import Sheet

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "xschem")

def detector():
    s = Sheet()
    ports = [("iopin", "VDDG"), ("iopin", "VSS"), ("ipin", "PHP"), ("ipin", "PHM"), ("ipin", "CLK"),
             ("ipin", "CLK_B"), ("ipin", "RST"), ("opin", "UP"), ("opin", "DN")]
    for i, (kind, name) in enumerate(ports):
        s.port(kind, name, -400 if kind != "opin" else -250, -600 + 30 * i)

    g = "VDDG"
    s.cell("conb_1", -100, -400, {"HI": "ONE", "LO": "ZERO_UNUSED"}, g, "tie for the pfd data inputs")
    s.cell("inv_1", -100, -250, {"A": "RST", "Y": "RST_B"}, g, "minimum size, drives six resets")

    s.text("pfd", 100, -660, 0.3)
    s.cell("dfrtp_1", 200, -550, {"CLK": "PHP", "D": "ONE", "RESET_B": "PFD_RST_B", "Q": "UP_RAW"}, g,
           "smallest resettable flop, ring edge clock")
    s.cell("dfrtp_1", 200, -400, {"CLK": "PHM", "D": "ONE", "RESET_B": "PFD_RST_B", "Q": "DN_RAW"}, g,
           "same as the up flop for a matched delay")
    s.cell("a21oi_1", 200, -220, {"A1": "UP_RAW", "A2": "DN_RAW", "B1": "RST", "Y": "PFD_RST_B"}, g,
           "reset when both are high or in RST")

    s.text("sample on CLK rising, retime on CLK falling", 500, -660, 0.3)
    s.cell("dfrtp_1", 600, -550, {"CLK": "CLK", "D": "UP_RAW", "RESET_B": "RST_B", "Q": "UP_SAMPLED"}, g,
           "x1 drive, light load")
    s.cell("dfrtp_1", 600, -400, {"CLK": "CLK", "D": "DN_RAW", "RESET_B": "RST_B", "Q": "DN_SAMPLED"}, g,
           "x1 drive, light load")
    s.cell("dfrtp_1", 950, -550, {"CLK": "CLK_B", "D": "UP_SAMPLED", "RESET_B": "RST_B", "Q": "UP"}, g,
           "drives the slice and the output isolation")
    s.cell("dfrtp_1", 950, -400, {"CLK": "CLK_B", "D": "DN_SAMPLED", "RESET_B": "RST_B", "Q": "DN"}, g,
           "drives the slice and the output isolation")

    s.text("estimated wire loads", 500, -200, 0.3)
    for i, (net, ff) in enumerate([("PHP", 4), ("PHM", 4), ("CLK", 6), ("CLK_B", 6), ("UP", 4), ("DN", 4)]):
        s.cap(f"wire_detector*{ff}e-15", 520 + 90 * i, -100, net, "VSS")
    s.text("ring taps and clock spines cross the block, outputs run to the slice", 500, -40)
    s.write(f"{OUT}/detector.sch")


def dac_slice():
    s = Sheet()
    ports = [("iopin", "VDDG"), ("iopin", "VDD"), ("iopin", "VSS"), ("iopin", "VREFP"), ("iopin", "VREFM"),
             ("ipin", "UP"), ("ipin", "DN"), ("ipin", "CLK_B"), ("ipin", "RST"), ("ipin", "ISO"),
             ("opin", "A_P"), ("opin", "B_P"), ("opin", "A_M"), ("opin", "B_M")]
    for i, (kind, name) in enumerate(ports):
        s.port(kind, name, -400 if kind != "opin" else -250, -700 + 30 * i)

    g = "VDDG"
    s.text("decode and toggle on VDDG", 0, -760, 0.3)
    s.cell("inv_1", 0, -650, {"A": "RST", "Y": "RST_B"}, g, "minimum size")
    s.cell("xnor2_1", 0, -520, {"A": "UP", "B": "DN", "Y": "ZERO"}, g, "code 0 detect")
    s.cell("xor2_1", 0, -390, {"A": "ZERO", "B": "TOGGLE", "X": "TOGGLE_NEXT"}, g, "flip on code 0")
    s.cell("dfrbp_1", 300, -400, {"CLK": "CLK_B", "D": "TOGGLE_NEXT", "RESET_B": "RST_B", "Q": "TOGGLE",
                                  "Q_N": "TOGGLE_B"}, g, "both phases for the decode")
    s.cell("and2b_1", 0, -260, {"A_N": "DN", "B": "UP", "X": "PLUS"}, g, "code +1")
    s.cell("and2b_1", 0, -140, {"A_N": "UP", "B": "DN", "X": "MINUS"}, g, "code -1")

    rows = [("A_P", "TOGGLE_B", "PLUS"), ("B_P", "TOGGLE", "PLUS"), ("A_M", "TOGGLE", "MINUS"), ("B_M", "TOGGLE_B", "MINUS")]
    for i, (out, phase, code) in enumerate(rows):
        y = -650 + 150 * i
        s.cell("a21o_1", 650, y, {"A1": "ZERO", "A2": phase, "B1": code, "X": f"HIGH_{out}"}, g,
               f"high puts {out} on VREFP")

    s.text("isolation on VDD, ISO high holds every driver input at VDD", 950, -760, 0.3)
    s.cell("inv_1", 1000, -700, {"A": "ISO", "Y": "ISO_B"}, "VDD", "always-on, minimum size")
    for i, (out, _, _) in enumerate(rows):
        y = -600 + 150 * i
        s.cell("nand2_1", 1000, y, {"A": f"HIGH_{out}", "B": "ISO_B", "Y": f"DRIVE_{out}"}, "VDD",
               "iso nmos in series blocks a floating input")

    s.text("drivers between VREFP and VREFM, in power-down every output sits at VREFM", 1300, -760, 0.3)
    for i, (out, _, _) in enumerate(rows):
        y = -620 + 150 * i
        s.fet("pfet_01v8", 1400, y, 0.84, 0.15, 1, out, f"DRIVE_{out}", "VREFP", "VREFP",
              "vgs is only -1 v, 2x width for 50 ns at ss_cold")
        s.fet("nfet_01v8", 1400, y + 70, 0.42, 0.15, 1, out, f"DRIVE_{out}", "VREFM", "VSS",
              "minimum width, vgs above 1 v")

    s.text("estimated wire loads", 1650, -760, 0.3)
    loads = [("A_P", 8), ("B_P", 8), ("A_M", 8), ("B_M", 8), ("UP", 3), ("DN", 3), ("CLK_B", 4)]
    for i, (net, ff) in enumerate(loads):
        s.cap(f"wire_dac_slice*{ff}e-15", 1700 + 90 * i, -620, net, "VSS")
    s.text("outputs run to both capacitor arrays", 1700, -540)
    s.write(f"{OUT}/dac_slice.sch")


def power_switch(width, fingers):
    s = Sheet()
    s.port("iopin", "VDD", -300, -200)
    s.port("iopin", "VDDG", -300, -170)
    s.port("ipin", "PWREN_B", -300, -140)
    s.fet("pfet_01v8_hvt", 0, -150, width, 0.15, fingers, "VDDG", "PWREN_B", "VDD", "VDD",
          "high vt for off leakage, wide to hold the clock edge dip near 0.1 v")
    s.write(f"{OUT}/power_switch.sch")


if __name__ == "__main__":
    detector()
    dac_slice()
    power_switch(float(sys.argv[1]) if len(sys.argv) > 1 else 80, int(sys.argv[2]) if len(sys.argv) > 2 else 16)
