* wintone top level

.subckt wintone VDD VSS VREFP VREFM INP INM CLK PD DP0 DP1 DP2 DP3 DP4 DP5 DP6 DM0 DM1 DM2 DM3 DM4 DM5 DM6 VALID

* wake-up sequencer, always on
xsequencer VDD VSS CLK PD EN BOOST VGRST RINGRST PWREN VALID_CORE sequencer
xvgrst_b VGRST VSS VSS VDD VDD VGRST_B sky130_fd_sc_hd__inv_1
xpwren_b PWREN VSS VSS VDD VDD PWREN_B sky130_fd_sc_hd__inv_1
* the DAC driver clamp follows the header, so the drivers never see a floating gate
xiso PWREN VSS VSS VDD VDD ISO sky130_fd_sc_hd__inv_1

* gated supply
xheader VDD VDDG PWREN_B power_switch

* bias
xreference VDD VSS EN BOOST VBN VBP VBT ITRIM reference

* front end; the Gm inverts, so INP is taken on the side whose ring it must slow (ring M).
* The recentring lines sit at mid-code (two on each rail) until the servo drives them.
xfrontend VDD VSS INM INP VBN VBP VBT VGRST VGRST_B IOP IOM A_P0 A_P1 A_P2 A_P3 A_P4 A_P5 A_P6 B_P0 B_P1 B_P2 B_P3 B_P4 B_P5 B_P6 A_M0 A_M1 A_M2 A_M3 A_M4 A_M5 A_M6 B_M0 B_M1 B_M2 B_M3 B_M4 B_M5 B_M6
+ VREFP VREFP VREFM VREFM VREFP VREFP VREFM VREFM frontend

* rings and offset trim, trim code held at zero current until the servo exists
xring_p VDD VSS IOP RINGRST PHP0 PHP1 PHP2 PHP3 PHP4 PHP5 PHP6 PWREN_B ring
xring_m VDD VSS IOM RINGRST PHM0 PHM1 PHM2 PHM3 PHM4 PHM5 PHM6 PWREN_B ring
xtrim VDD VSS ITRIM VSS VSS VSS VSS VSS VSS VSS IOP IOM trim

* datapath clocks on the gated supply, so they stop in power-down
xclock_buffer CLK VSS VSS VDDG VDDG CLKD sky130_fd_sc_hd__clkbuf_4
xclock_inverter CLK VSS VSS VDDG VDDG CLK_B sky130_fd_sc_hd__clkinv_4

* quantizer and DAC
xdetector0 VDDG VSS PHP0 PHM0 CLKD CLK_B RINGRST UP0 DN0 detector
xdetector1 VDDG VSS PHP1 PHM1 CLKD CLK_B RINGRST UP1 DN1 detector
xdetector2 VDDG VSS PHP2 PHM2 CLKD CLK_B RINGRST UP2 DN2 detector
xdetector3 VDDG VSS PHP3 PHM3 CLKD CLK_B RINGRST UP3 DN3 detector
xdetector4 VDDG VSS PHP4 PHM4 CLKD CLK_B RINGRST UP4 DN4 detector
xdetector5 VDDG VSS PHP5 PHM5 CLKD CLK_B RINGRST UP5 DN5 detector
xdetector6 VDDG VSS PHP6 PHM6 CLKD CLK_B RINGRST UP6 DN6 detector
xslice0 VDDG VDD VSS VREFP VREFM UP0 DN0 CLK_B RINGRST ISO A_P0 B_P0 A_M0 B_M0 dac_slice
xslice1 VDDG VDD VSS VREFP VREFM UP1 DN1 CLK_B RINGRST ISO A_P1 B_P1 A_M1 B_M1 dac_slice
xslice2 VDDG VDD VSS VREFP VREFM UP2 DN2 CLK_B RINGRST ISO A_P2 B_P2 A_M2 B_M2 dac_slice
xslice3 VDDG VDD VSS VREFP VREFM UP3 DN3 CLK_B RINGRST ISO A_P3 B_P3 A_M3 B_M3 dac_slice
xslice4 VDDG VDD VSS VREFP VREFM UP4 DN4 CLK_B RINGRST ISO A_P4 B_P4 A_M4 B_M4 dac_slice
xslice5 VDDG VDD VSS VREFP VREFM UP5 DN5 CLK_B RINGRST ISO A_P5 B_P5 A_M5 B_M5 dac_slice
xslice6 VDDG VDD VSS VREFP VREFM UP6 DN6 CLK_B RINGRST ISO A_P6 B_P6 A_M6 B_M6 dac_slice

* output isolation on VDD, low until VALID
xisolate_p0 UP0 VALID_CORE VSS VSS VDD VDD DP0 sky130_fd_sc_hd__and2_1
xisolate_p1 UP1 VALID_CORE VSS VSS VDD VDD DP1 sky130_fd_sc_hd__and2_1
xisolate_p2 UP2 VALID_CORE VSS VSS VDD VDD DP2 sky130_fd_sc_hd__and2_1
xisolate_p3 UP3 VALID_CORE VSS VSS VDD VDD DP3 sky130_fd_sc_hd__and2_1
xisolate_p4 UP4 VALID_CORE VSS VSS VDD VDD DP4 sky130_fd_sc_hd__and2_1
xisolate_p5 UP5 VALID_CORE VSS VSS VDD VDD DP5 sky130_fd_sc_hd__and2_1
xisolate_p6 UP6 VALID_CORE VSS VSS VDD VDD DP6 sky130_fd_sc_hd__and2_1
xisolate_m0 DN0 VALID_CORE VSS VSS VDD VDD DM0 sky130_fd_sc_hd__and2_1
xisolate_m1 DN1 VALID_CORE VSS VSS VDD VDD DM1 sky130_fd_sc_hd__and2_1
xisolate_m2 DN2 VALID_CORE VSS VSS VDD VDD DM2 sky130_fd_sc_hd__and2_1
xisolate_m3 DN3 VALID_CORE VSS VSS VDD VDD DM3 sky130_fd_sc_hd__and2_1
xisolate_m4 DN4 VALID_CORE VSS VSS VDD VDD DM4 sky130_fd_sc_hd__and2_1
xisolate_m5 DN5 VALID_CORE VSS VSS VDD VDD DM5 sky130_fd_sc_hd__and2_1
xisolate_m6 DN6 VALID_CORE VSS VSS VDD VDD DM6 sky130_fd_sc_hd__and2_1
xvalid VALID_CORE VSS VSS VDD VDD VALID sky130_fd_sc_hd__buf_1

* estimated top-level wiring
cwire_clkd CLKD VSS {wire_top*20f}
cwire_clk_b CLK_B VSS {wire_top*30f}
cwire_vrefp VREFP VSS {wire_top*10f}
cwire_vrefm VREFM VSS {wire_top*10f}
cwire_ringrst RINGRST VSS {wire_top*20f}
cwire_iso ISO VSS {wire_top*10f}
cwire_iop IOP VSS {wire_top*5f}
cwire_iom IOM VSS {wire_top*5f}
cwire_vbn VBN VSS {wire_top*5f}
cwire_vbp VBP VSS {wire_top*5f}
cwire_vbt VBT VSS {wire_top*5f}
.ends wintone
