"""Facts of the whole-channel testbenches that the measurements share."""

import re
from pathlib import Path

import numpy as np

from . import records

ROOT = Path(__file__).resolve().parents[2]
PERIOD = 0.5e-6
FIRST_EDGE = 0.25e-6
SLICES = 7
# full scale in codes is taken at the nominal slope, 40 codes/V over 200 mVpp
SLOPE_FOR_FULL_SCALE = 40.0
PLUS = [f"v(qdp{k})" for k in range(SLICES)]
MINUS = [f"v(qdm{k})" for k in range(SLICES)]


def sequencer_parameters(path=ROOT / "rtl" / "sequencer.sv"):
    """The release cycles of the sequencer, read from its RTL."""
    text = Path(path).read_text()
    found = {name: int(value) for name, value in re.findall(r"\b(?:localparam|parameter)\s+(?:int\s+(?:unsigned\s+)?)?(\w+)\s*=\s*(\d+)", text)}
    wanted = ["SYNC_STAGES", "BOOST_END", "VGRST_RELEASE", "RINGRST_RELEASE", "VALID_AT"]
    if missing := [name for name in wanted if name not in found]:
        raise records.RecordError(f"{path}: no parameter {', '.join(missing)}")
    return {name: found[name] for name in wanted}


def edge_after(time):
    """The first rising clock edge after the given time."""
    return FIRST_EDGE + PERIOD * np.ceil((time - FIRST_EDGE) / PERIOD + 1e-9)


def capture_times(start, stop):
    """The rising edges at which the capture flops take a code, from start to stop."""
    first = edge_after(start)
    return np.arange(first, stop - PERIOD * 0.95, PERIOD)


def codes(record, edges, vdd):
    """The code that each capture edge took, read from the flops' outputs near the end of that cycle."""
    return records.codes_at(record, PLUS, MINUS, np.asarray(edges) + 0.9 * PERIOD, vdd)


def nominal_slope(netlist, vrefp, vrefm):
    """s_nom = N Cin / (Cdac (VREFP - VREFM)), from the capacitors drawn on one gate node of the frontend.

    The units are counted on the node that takes the input of side P, so a missing unit moves it.
    """
    text = Path(netlist).read_text()
    body = re.search(r"(?ims)^\.subckt\s+frontend\s+(.*?)^\.ends", text)
    if not body:
        raise records.RecordError(f"{netlist}: no frontend")
    body = body[1].replace("\n+", " ")
    units = []
    for line in body.split("\n")[1:]:
        words = line.split()
        if len(words) > 3 and "cap_mim_m3_1" in line:
            size = dict(re.findall(r"(?i)\b([wl])\s*=\s*([\d.e+-]+)", line))
            area = (float(size["W"] if "W" in size else size["w"]) + 0.15) * (float(size["L"] if "L" in size else size["l"]) + 0.15)
            units.append((words[1], words[2], area))
    if not units:
        raise records.RecordError(f"{netlist}: the frontend has no MIM capacitor")
    # the gate node is the other plate of the capacitors on INP
    gates = {top if bottom == "INP" else bottom for top, bottom, _ in units if "INP" in (top, bottom)}
    gate = sorted(gates)[0]
    inputs = sum(area for top, bottom, area in units if {top, bottom} == {gate, "INP"})
    dac = sum(area for top, bottom, area in units if gate in (top, bottom) and re.fullmatch(r"[AB]_[PM]\d", top if bottom == gate else bottom))
    if not dac:
        raise records.RecordError(f"{netlist}: no DAC capacitor on {gate}")
    return SLICES * inputs / (dac * (vrefp - vrefm))
