* logic of the mixed-level channel: the synthesized sequencer and the gate-level Verilog of
* xschem/detector.sch and xschem/dac_logic.sch, run by one Icarus instance through d_cosim
* $ROOT must be replaced by the project's root before the deck runs, and
* build/rtl/logic_cosim.vvp comes from `make cosim`

.subckt logic_cosim VDD VSS CLK PD CLKD CLK_B PHP0 PHP1 PHP2 PHP3 PHP4 PHP5 PHP6 PHM0 PHM1 PHM2 PHM3
+ PHM4 PHM5 PHM6 EN BOOST VGRST RINGRST PWREN VALID UP0 UP1 UP2 UP3 UP4 UP5 UP6 DN0 DN1 DN2 DN3 DN4
+ DN5 DN6 HIGH_A_P0 HIGH_A_P1 HIGH_A_P2 HIGH_A_P3 HIGH_A_P4 HIGH_A_P5 HIGH_A_P6 HIGH_B_M0 HIGH_B_M1
+ HIGH_B_M2 HIGH_B_M3 HIGH_B_M4 HIGH_B_M5 HIGH_B_M6

* The bridges take their levels from the vdd parameter and work against
* ground, so VSS must be node 0. One threshold at half the supply keeps a slow ring edge from
* reading as an unknown level.
ainputs [CLK PD CLKD CLK_B PHP0 PHP1 PHP2 PHP3 PHP4 PHP5 PHP6 PHM0 PHM1 PHM2 PHM3 PHM4 PHM5 PHM6]
+ [clk_d pd_d clkd_d clk_b_d php0_d php1_d php2_d php3_d php4_d php5_d php6_d phm0_d phm1_d phm2_d
+ phm3_d phm4_d phm5_d phm6_d] logic_adc
.model logic_adc adc_bridge(in_low={vdd/2} in_high={vdd/2})

* the node lists follow the port order of scripts/logic_cosim.v, each vector most significant bit first
acore [clk_d pd_d clkd_d clk_b_d php0_d php1_d php2_d php3_d php4_d php5_d php6_d phm0_d phm1_d
+ phm2_d phm3_d phm4_d phm5_d phm6_d] [en_d boost_d vgrst_d ringrst_d pwren_d valid_d up0_d up1_d
+ up2_d up3_d up4_d up5_d up6_d dn0_d dn1_d dn2_d dn3_d dn4_d dn5_d dn6_d high_a_p0_d high_a_p1_d
+ high_a_p2_d high_a_p3_d high_a_p4_d high_a_p5_d high_a_p6_d high_b_m0_d high_b_m1_d high_b_m2_d
+ high_b_m3_d high_b_m4_d high_b_m5_d high_b_m6_d] logic_core
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/logic_cosim.vvp"]

* outputs drive their nets directly, with the bridge's 1 ns edges, but for the sequencer's, which
* pass a kit buffer. ngspice folds node names to lower case, so no analog net may share a name with
* a digital one (EN_D beside en_d would be one node, whose 1s come out at half the supply).
aoutputs [en_d boost_d vgrst_d ringrst_d pwren_d valid_d up0_d up1_d up2_d up3_d up4_d up5_d up6_d
+ dn0_d dn1_d dn2_d dn3_d dn4_d dn5_d dn6_d high_a_p0_d high_a_p1_d high_a_p2_d high_a_p3_d
+ high_a_p4_d high_a_p5_d high_a_p6_d high_b_m0_d high_b_m1_d high_b_m2_d high_b_m3_d high_b_m4_d
+ high_b_m5_d high_b_m6_d] [EN_A BOOST_A VGRST_A RINGRST_A PWREN_A VALID_A UP0 UP1 UP2 UP3 UP4 UP5 UP6 DN0 DN1
+ DN2 DN3 DN4 DN5 DN6 HIGH_A_P0 HIGH_A_P1 HIGH_A_P2 HIGH_A_P3 HIGH_A_P4 HIGH_A_P5 HIGH_A_P6
+ HIGH_B_M0 HIGH_B_M1 HIGH_B_M2 HIGH_B_M3 HIGH_B_M4 HIGH_B_M5 HIGH_B_M6] logic_dac
.model logic_dac dac_bridge(out_low=0 out_high={vdd})

* The sequencer's outputs keep drivers of the strength of its own output cells, because the edge
* of VGRST and RINGRST sets the charge that their release puts on the floating gates. They switch
* a few times a run, so they cost the transient nothing.
xen EN_A VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_1
xboost BOOST_A VSS VSS VDD VDD BOOST sky130_fd_sc_hd__buf_1
xvgrst VGRST_A VSS VSS VDD VDD VGRST sky130_fd_sc_hd__buf_1
xringrst RINGRST_A VSS VSS VDD VDD RINGRST sky130_fd_sc_hd__buf_1
xpwren PWREN_A VSS VSS VDD VDD PWREN sky130_fd_sc_hd__buf_2
xvalid VALID_A VSS VSS VDD VDD VALID sky130_fd_sc_hd__buf_2

* loads of the replaced cells: input pins from the tt Liberty of sky130_fd_sc_hd, and the wire loads
* of detector.sch and dac_logic.sch, which the Verilog leaves out

* sequencer clock: two dfstp_1 CLK (1.776 fF each) and the dlclkp_1 clock gate (4.151 fF)
cclk CLK VSS 7.703f

* power-down: one clkinv_1 A (3.077 fF)
cpd PD VSS 3.077f

* fourteen dfrtp_1 CLK of the detectors' samplers (1.788 fF each), and each detector's 6 fF of wire
cclkd CLKD VSS {25.032f + 7*wire_detector*6f}

* fourteen dlxtp_1 GATE of the detectors' output latches (1.751 fF each), seven dfrtp_1 CLK of the
* slices' toggles (1.788 fF each), and the wire of each detector (6 fF) and slice (4 fF)
cclk_b CLK_B VSS {37.030f + 7*wire_detector*6f + 7*wire_dac_slice*4f}

* ring phases: one dfrtp_1 CLK each (1.788 fF), and 4 fF of detector wire
cphp0 PHP0 VSS {1.788f + wire_detector*4f}
cphp1 PHP1 VSS {1.788f + wire_detector*4f}
cphp2 PHP2 VSS {1.788f + wire_detector*4f}
cphp3 PHP3 VSS {1.788f + wire_detector*4f}
cphp4 PHP4 VSS {1.788f + wire_detector*4f}
cphp5 PHP5 VSS {1.788f + wire_detector*4f}
cphp6 PHP6 VSS {1.788f + wire_detector*4f}
cphm0 PHM0 VSS {1.788f + wire_detector*4f}
cphm1 PHM1 VSS {1.788f + wire_detector*4f}
cphm2 PHM2 VSS {1.788f + wire_detector*4f}
cphm3 PHM3 VSS {1.788f + wire_detector*4f}
cphm4 PHM4 VSS {1.788f + wire_detector*4f}
cphm5 PHM5 VSS {1.788f + wire_detector*4f}
cphm6 PHM6 VSS {1.788f + wire_detector*4f}
.ends logic_cosim
