"""Writes benches/mim.sp: array cells of the frontend as separate MIM instances, one sense source each."""

from pathlib import Path

UNITS = 64
WIDTH_UM = LENGTH_UM = 4


def deck():
    lines = ["wintone MIM unit capacitance and its mismatch, one array cell each",
             "* written by scripts/mim_deck.py",
             "",
             "* every unit is its own instance, so each carries its own mismatch draw",
             "vdrive TOP 0 dc 0 ac 1"]
    for k in range(UNITS):
        lines.append(f"xunit{k} TOP B{k} sky130_fd_pr__cap_mim_m3_1 W={WIDTH_UM} L={LENGTH_UM} MF=1")
        lines.append(f"vsense{k} B{k} 0 0")
    lines += ["", ".control", "set num_threads=1", "ac lin 1 100k 100k", f"let c = vector({UNITS})"]
    lines += [f"let c[{k}] = abs(imag(i(vsense{k}))) / (2 * pi * 100e3)" for k in range(UNITS)]
    lines += ["let mean = mean(c)",
              "let spread = sqrt(mean((c - mean)^2))",
              "let unit_ff = 1e15 * mean",
              "let sigma_pct = 100 * spread / mean",
              'echo "mim_unit_ff = $&unit_ff"',
              'echo "mim_unit_sigma_pct = $&sigma_pct"',
              ".endc", ".end", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    Path(__file__).resolve().parents[1].joinpath("benches", "mim.sp").write_text(deck())
