import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

SLICES = 7
RECENTRING_MID = ("vrefp", "vrefp", "vrefm", "vrefm")
TS = 0.5e-6
CIN_GATE = ("GNP", "INP")
DAC_PREFIXES = ("A_P", "B_P")

HEADER = os.environ.get("SIGNOFF_HEADER", "")
NETLIST = os.environ.get("SIGNOFF_NETLIST", "")
WORK = Path(os.environ.get("SIGNOFF_DIR", "build/model_bench"))
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

RING_DECK = """ring control gain at {ictl_ua:.4f} uA
.include {header}
.include {netlist}
.include {stdcells}
VDD vdd 0 {{vdd}}
VLOAD vload 0 {{vdd}}
VSRC vsrc 0 {{vdd}}
ICTL vsrc ictl {ictl}
VRST rstd 0 pwl(0 {{vdd}} 0.5u {{vdd}} 0.505u 0)
RRST rstd rst 1k
XRING vdd 0 ictl rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 0 ring
{loads}{pair}
.control
set num_threads=1
save v(ph0) v(ictl){pair_save}
tran 1n {stop}u 0 2n
meas tran first when v(ph0)={half} rise=3
meas tran last when v(ph0)={half} rise=8
meas tran swing avg v(ictl) from=5u to={stop}u{pair_meas}
.endc
.end
"""

FRONTEND_DECK = """frontend gm and dac step
.include {header}
.include {netlist}
.include {stdcells}
VDD vdd 0 {{vdd}}
VEN en 0 {{vdd}}
VBOOST boost 0 0
VITRIM itrim 0 0.5
XREF vdd 0 en boost vbn vbp vbt itrim reference
VGR vgrst 0 pwl(0 {{vdd}} 1u {{vdd}} 1.005u 0)
VGRB vgrst_b 0 pwl(0 0 1u 0 1.005u {{vdd}})
VINP inp_s 0 pwl(0 {{vdd/2}} {t_in}u {{vdd/2}} {t_in_end}u {{vdd/2+{half_step}}})
VINM inm_s 0 pwl(0 {{vdd/2}} {t_in}u {{vdd/2}} {t_in_end}u {{vdd/2-{half_step}}})
RINP inp_s inp 1k
RINM inm_s inm 1k
{dac_sources}
XFE vdd 0 inp inm vbn vbp vbt vgrst vgrst_b iop iom {dac_nets} frontend
VSENSEP iop ictlp 0
VSENSEM iom ictlm 0
XRINGP vdd 0 ictlp vdd pp0 pp1 pp2 pp3 pp4 pp5 pp6 0 ring
XRINGM vdd 0 ictlm vdd pm0 pm1 pm2 pm3 pm4 pm5 pm6 0 ring
.control
set num_threads=1
op
let vds_n = v(iop)
let vdsat_n = @m.xfe.{nmos}.msky130_fd_pr__nfet_01v8[vdsat]
echo "vds_reset = $&vds_n"
echo "vdsat_n = $&vdsat_n"
save i(VSENSEP) i(VSENSEM)
tran 2n {stop}u 0 5n
let idiff = i(VSENSEP) - i(VSENSEM)
let icm = (i(VSENSEP) + i(VSENSEM)) / 2
meas tran i0 avg icm from={t_ref0}u to={t_dac}u
meas tran d_before avg idiff from={t_ref0}u to={t_dac}u
meas tran d_dac avg idiff from={t_dac_settle}u to={t_in}u
meas tran d_in avg idiff from={t_in_settle}u to={stop}u
.endc
.end
"""


def read_params(path):
    params = {}
    text = Path(path).read_text()
    for match in re.finditer(r"(\w+)\s*=\s*([-+0-9.eE]+)", text):
        params.setdefault(match.group(1).lower(), float(match.group(2)))
    return params


def run(deck_name, text):
    deck = WORK / deck_name
    deck.write_text(text)
    log = deck.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"{deck_name}: ngspice exited with {result.returncode}")
    return result.stdout


def measure(output, name, deck_name):
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", output, re.M)
    if not match:
        sys.exit(f"{deck_name}: measure {name} did not run")
    return float(match.group(1))


def ring_frequency(ictl, vdd, pair=False):
    """Frequency and swing of a ring at ictl; with pair, also the frequency of a second ring at the
    same current, which under mismatch carries its own draw as ring M does in the channel."""
    name = f"ring_{ictl * 1e9:.0f}na{'_pair' if pair else ''}.sp"
    loads = "\n".join(f"XLOAD{k} ph{k} 0 vload 0 0 vload vload q{k} sky130_fd_sc_hd__dfrtp_1"
                       for k in range(SLICES))
    pair_text = pair_save = pair_meas = ""
    if pair:
        pair_text = "\n".join(
            [f"VSRCM vsrcm 0 {{vdd}}", f"ICTLM vsrcm ictlm {ictl:.6e}",
             "XRINGM vdd 0 ictlm rst pm0 pm1 pm2 pm3 pm4 pm5 pm6 0 ring"]
            + [f"XLOADM{k} pm{k} 0 vload 0 0 vload vload qm{k} sky130_fd_sc_hd__dfrtp_1" for k in range(SLICES)])
        pair_text = "\n" + pair_text
        pair_save = " v(pm0)"
        pair_meas = (f"\nmeas tran first_m when v(pm0)={vdd / 2} rise=3"
                     f"\nmeas tran last_m when v(pm0)={vdd / 2} rise=8")
    text = RING_DECK.format(ictl_ua=ictl * 1e6, header=HEADER, netlist=NETLIST,
                            stdcells=STDCELLS, ictl=f"{ictl:.6e}", stop=20,
                            half=vdd / 2, loads=loads, pair=pair_text, pair_save=pair_save,
                            pair_meas=pair_meas)
    output = run(name, text)
    first = measure(output, "first", name)
    last = measure(output, "last", name)
    frequency = 5 / (last - first)
    if not pair:
        return frequency, measure(output, "swing", name)
    other = 5 / (measure(output, "last_m", name) - measure(output, "first_m", name))
    return frequency, measure(output, "swing", name), other


def input_nmos(netlist):
    """Name of one Gm input nMOS of side P (gate GNP, between IOP and VSS) in the frontend netlist.

    The extraction renames devices, so the unit is found by its nets and not by its schematic name.
    """
    text = Path(netlist).read_text()
    body = re.search(r"(?ims)^\.subckt\s+frontend\s+(.*?)^\.ends", text)
    if not body:
        sys.exit(f"{netlist}: no frontend")
    for line in body[1].replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) > 5 and words[5].lower() == "sky130_fd_pr__nfet_01v8":
            drain, gate, source, bulk = (word.upper() for word in words[1:5])
            if gate == "GNP" and {drain, source} == {"IOP", "VSS"} and bulk == "VSS":
                return words[0].lower()
    sys.exit(f"{netlist}: no Gm input nMOS on GNP")


def frontend_run():
    name = "frontend.sp"
    sources, nets = [], []
    # zero-code pattern, with slice 0 stepped to +1 at t_dac
    t_dac, t_in = 4.0, 7.0
    pattern = {"A_P": "vrefp", "B_P": "vrefm", "A_M": "vrefp", "B_M": "vrefm"}
    stepped = {"B_P0": "vrefp", "A_M0": "vrefm"}
    for prefix in ("A_P", "B_P", "A_M", "B_M"):
        for k in range(SLICES):
            net = f"{prefix}{k}"
            nets.append(net.lower())
            start = pattern[prefix]
            end = stepped.get(net, start)
            sources.append(
                f"V{net} {net.lower()} 0 pwl(0 {{{start}}} {t_dac}u {{{start}}} "
                f"{t_dac + 0.005}u {{{end}}})")
    # recentring lines at mid-code, as the top level holds them
    for side in "PM":
        for k, rail in enumerate(RECENTRING_MID):
            net = f"r_{side.lower()}{k}"
            nets.append(net)
            sources.append(f"VR_{side}{k} {net} 0 {{{rail}}}")
    step = 0.01
    text = FRONTEND_DECK.format(
        header=HEADER, netlist=NETLIST, stdcells=STDCELLS, nmos=input_nmos(NETLIST),
        dac_sources="\n".join(sources), dac_nets=" ".join(nets),
        t_ref0=t_dac - 1.0, t_dac=t_dac, t_dac_settle=t_dac + 1.0,
        t_in=t_in, t_in_end=t_in + 0.005, t_in_settle=t_in + 0.5,
        stop=t_in + 1.0, half_step=step / 2)
    output = run(name, text)
    values = {key: measure(output, key, name)
              for key in ("i0", "d_before", "d_dac", "d_in", "vds_reset", "vdsat_n")}
    gdac = values["d_dac"] - values["d_before"]
    gm = (values["d_in"] - values["d_dac"]) / step
    return values["i0"], gm, gdac, values["vdsat_n"], values["d_before"]


def slope_from_netlist(vref_span):
    cin = cdac = 0.0
    for line in Path(NETLIST).read_text().splitlines():
        fields = line.split()
        if len(fields) < 4 or "cap_mim_m3_1" not in line:
            continue
        size = dict(re.findall(r"\b([wl])=([0-9.]+)", line.lower()))
        area = (float(size["w"]) + 0.15) * (float(size["l"]) + 0.15)
        nodes = {fields[1].upper(), fields[2].upper()}
        if nodes == set(CIN_GATE):
            cin += area
        elif CIN_GATE[0] in nodes and any(n.startswith(DAC_PREFIXES) for n in nodes):
            cdac += area
    if not cin or not cdac:
        return None
    return SLICES * cin / (cdac * vref_span)


def main():
    if not (HEADER and NETLIST):
        sys.exit("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    WORK.mkdir(parents=True, exist_ok=True)
    params = read_params(HEADER)
    vdd = float(os.environ.get("SIGNOFF_VDD", params.get("vdd", 1.8)))

    i0, gm, gdac, vdsat, d_before = frontend_run()
    if not 0.2e-6 < abs(i0) < 3e-6:
        sys.exit(f"frontend control current {i0:.3e} A is out of range")
    i0 = abs(i0)
    delta = 0.1 * i0
    with ThreadPoolExecutor(max_workers=2) as pool:
        (low, _), (mid, swing, mid_m), (high, _) = pool.map(
            lambda case: ring_frequency(case[0], vdd, pair=case[1]),
            ((i0 - delta, False), (i0, True), (i0 + delta, False)))
    kf = (high - low) / (2 * delta)
    loop_gain = SLICES * kf * abs(gdac) * TS

    # differential offset at zero input that the trim must null: the Gm's control-current
    # difference at zero code plus the rings' frequency difference at equal current, over Kf
    offset = d_before + (mid - mid_m) / kf

    print(f"i0_ua = {i0 * 1e6:.4f}")
    print(f"ring_mhz = {mid * 1e-6:.4f}")
    print(f"kf_mhz_per_ua = {kf * 1e-12:.4f}")
    print(f"gm_us = {gm * 1e6:.4f}")
    print(f"gdac_na = {gdac * 1e9:.4f}")
    print(f"loop_gain = {loop_gain:.4f}")
    print(f"ring_m_mhz = {mid_m * 1e-6:.4f}")
    print(f"offset_gm_na = {d_before * 1e9:.4f}")
    print(f"offset_na = {abs(offset) * 1e9:.4f}")
    print(f"offset_input_uv = {abs(offset / gm) * 1e6:.2f}")
    # the ring's supply is the Gm output, so the swing is also the Gm nMOS drain voltage
    print(f"ring_swing_v = {swing:.4f}")
    print(f"gm_nmos_vds_v = {swing:.4f}")
    print(f"gm_nmos_vdsat_v = {vdsat:.4f}")
    span = params.get("vrefp", 1.0) - params.get("vrefm", 0.55)
    s_nom = slope_from_netlist(span)
    if s_nom is None:
        sys.exit("no Cin or DAC capacitor found on the frontend's gate node")
    print(f"s_nom = {s_nom:.4f}")
    # codes per volt of the block run: the input step's current over one slice's DAC step
    block_slope = abs(gm / gdac)
    print(f"block_slope = {block_slope:.4f}")
    print(f"block_slope_error_pct = {100 * (block_slope / s_nom - 1):.4f}")


if __name__ == "__main__":
    main()
