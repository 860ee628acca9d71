* wake-up sequencer's outputs as a fixed timeline, for the full-transistor run that starts from the
* woken channel's state at the cycle before the VG reset opens. That run keeps no co-simulated
* logic, because d_cosim starts its outputs at zero and a co-simulated sequencer would have to be
* stepped to that cycle. The sequencer's own current comes from a short run of its
* transistor netlist. The bench gives the edge times from the RTL's release cycles and the clock:
* t_vgrst and t_ringrst (rising clock edges) and t_valid (a falling edge); each edge passes the kit
* output cell of the synthesized netlist, so it has a real shape and load.

.subckt sequencer_cosim VDD VSS CLK PD EN BOOST VGRST RINGRST PWREN VALID

* input pins, so CLK and PD see a kit cell's load, as in sequencer_cosim.spice
xclock_in CLK VSS VSS VDD VDD CLK_IN sky130_fd_sc_hd__buf_1
xpd_in PD VSS VSS VDD VDD PD_IN sky130_fd_sc_hd__buf_1

* the flops' clock-to-output delay after each edge
ven EN_A 0 {vdd}
vboost BOOST_A 0 0
vvgrst VGRST_A 0 PWL(0 {vdd} {t_vgrst+0.3n} {vdd} {t_vgrst+0.4n} 0)
vringrst RINGRST_A 0 PWL(0 {vdd} {t_ringrst+0.3n} {vdd} {t_ringrst+0.4n} 0)
vpwren PWREN_A 0 {vdd}
vvalid VALID_A 0 PWL(0 0 {t_valid+0.3n} 0 {t_valid+0.4n} {vdd})

* output drivers of the strength of the netlist's own output cells
xen EN_A VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_1
xboost BOOST_A VSS VSS VDD VDD BOOST sky130_fd_sc_hd__buf_1
xvgrst VGRST_A VSS VSS VDD VDD VGRST sky130_fd_sc_hd__buf_1
xringrst RINGRST_A VSS VSS VDD VDD RINGRST sky130_fd_sc_hd__buf_1
xpwren PWREN_A VSS VSS VDD VDD PWREN sky130_fd_sc_hd__buf_2
xvalid VALID_A VSS VSS VDD VDD VALID sky130_fd_sc_hd__buf_2
.ends sequencer_cosim
