#!/usr/bin/env bash
# build/rtl/sequencer.v and build/rtl/sequencer.spice from rtl/sequencer.sv
set -euo pipefail
cd "$(dirname "$0")/.."

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
CELLS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd

mkdir -p build/rtl
ln -sf "$CELLS/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" build/rtl/cells.lib

yosys -q -l build/rtl/synth_sequencer.log -s scripts/synth_sequencer.ys
python3 scripts/verilog_to_spice.py build/rtl/sequencer.v "$CELLS/spice/sky130_fd_sc_hd.spice" \
    --ports "CLK PD EN BOOST VGRST RINGRST PWREN VALID" -o build/rtl/sequencer.spice
