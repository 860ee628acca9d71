* wake-up sequencer for the long benches: the synthesized netlist run by Icarus through d_cosim
* $ROOT must be replaced by the project's root before the deck runs, and
* build/rtl/sequencer_cosim.vvp comes from `make cosim`

.subckt sequencer_cosim VDD VSS CLK PD EN BOOST VGRST RINGRST PWREN VALID

* input pins, so CLK and PD see a kit cell's load
xclock_in CLK VSS VSS VDD VDD CLK_IN sky130_fd_sc_hd__buf_1
xpd_in PD VSS VSS VDD VDD PD_IN sky130_fd_sc_hd__buf_1

* the bridges work against ground, so VSS must be node 0; one threshold at half the
* supply keeps a slow edge from reading as an unknown level
ainputs [CLK_IN PD_IN] [clk_d pd_d] sequencer_adc
.model sequencer_adc adc_bridge(in_low={vdd/2} in_high={vdd/2})

acore [clk_d pd_d] [en_d boost_d vgrst_d ringrst_d pwren_d valid_d] sequencer_core
.model sequencer_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]

* ngspice folds node names to lower case, so the analog side takes names of its own
aoutputs [en_d boost_d vgrst_d ringrst_d pwren_d valid_d] [EN_A BOOST_A VGRST_A RINGRST_A PWREN_A VALID_A] sequencer_dac
.model sequencer_dac dac_bridge(out_low=0 out_high={vdd})

* output drivers of about the strength of the netlist's own output cells
xen EN_A VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_1
xboost BOOST_A VSS VSS VDD VDD BOOST sky130_fd_sc_hd__buf_1
xvgrst VGRST_A VSS VSS VDD VDD VGRST sky130_fd_sc_hd__buf_1
xringrst RINGRST_A VSS VSS VDD VDD RINGRST sky130_fd_sc_hd__buf_1
xpwren PWREN_A VSS VSS VDD VDD PWREN sky130_fd_sc_hd__buf_2
xvalid VALID_A VSS VSS VDD VDD VALID sky130_fd_sc_hd__buf_2
.ends sequencer_cosim
