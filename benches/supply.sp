wintone bias, Gm and rings while VDD falls from 1.98 V to 1.62 V and rises back after wake-up
* the p gates are biased from VSS and the pMOS pair runs from one VDD-referenced tail,
* so the control currents, and the rings, must not collapse as VDD moves

vdd VDD 0 PWL(0 1.98 15u 1.98 35u 1.62 45u 1.62 65u 1.98)
vss VSS 0 0
vrefp VREFP 0 {vrefp}
vrefm VREFM 0 {vrefm}
ven EN 0 1.98
vboost BOOST 0 PWL(0 1.98 8u 1.98 8.01u 0)
vgrst VGRST 0 PWL(0 1.98 10u 1.98 10.01u 0)
vgrst_b VGRST_B 0 PWL(0 0 10u 0 10.01u 1.98)
vringrst RINGRST 0 PWL(0 1.98 11u 1.98 11.01u 0)

* input held at the common mode through 1 kOhm
vcm CM 0 0.9
rinp CM INP 1k
rinm CM INM 1k

* DAC nets held by the zero-code pattern through driver-like resistance
ra_p0 VREFP A_P0 2k
ra_p1 VREFP A_P1 2k
ra_p2 VREFP A_P2 2k
ra_p3 VREFP A_P3 2k
ra_p4 VREFP A_P4 2k
ra_p5 VREFP A_P5 2k
ra_p6 VREFP A_P6 2k
rb_p0 VREFM B_P0 2k
rb_p1 VREFM B_P1 2k
rb_p2 VREFM B_P2 2k
rb_p3 VREFM B_P3 2k
rb_p4 VREFM B_P4 2k
rb_p5 VREFM B_P5 2k
rb_p6 VREFM B_P6 2k
ra_m0 VREFP A_M0 2k
ra_m1 VREFP A_M1 2k
ra_m2 VREFP A_M2 2k
ra_m3 VREFP A_M3 2k
ra_m4 VREFP A_M4 2k
ra_m5 VREFP A_M5 2k
ra_m6 VREFP A_M6 2k
rb_m0 VREFM B_M0 2k
rb_m1 VREFM B_M1 2k
rb_m2 VREFM B_M2 2k
rb_m3 VREFM B_M3 2k
rb_m4 VREFM B_M4 2k
rb_m5 VREFM B_M5 2k
rb_m6 VREFM B_M6 2k

xreference VDD VSS EN BOOST VBN VBP VBT ITRIM reference
xfrontend VDD VSS INP INM VBN VBP VBT VGRST VGRST_B IOP IOM A_P0 A_P1 A_P2 A_P3 A_P4 A_P5 A_P6 B_P0 B_P1 B_P2 B_P3 B_P4 B_P5 B_P6 A_M0 A_M1 A_M2 A_M3 A_M4 A_M5 A_M6 B_M0 B_M1 B_M2 B_M3 B_M4 B_M5 B_M6
+ VREFP VREFP VREFM VREFM VREFP VREFP VREFM VREFM frontend
xring_p VDD VSS IOP RINGRST PHP0 PHP1 PHP2 PHP3 PHP4 PHP5 PHP6 VSS ring
xring_m VDD VSS IOM RINGRST PHM0 PHM1 PHM2 PHM3 PHM4 PHM5 PHM6 VSS ring
xtrim VDD VSS ITRIM VSS VSS VSS VSS VSS VSS VSS IOP IOM trim

* each phase loaded by one standard-cell input
xload_p0 PHP0 VSS VSS VDD VDD NCP0 sky130_fd_sc_hd__inv_1
xload_p1 PHP1 VSS VSS VDD VDD NCP1 sky130_fd_sc_hd__inv_1
xload_p2 PHP2 VSS VSS VDD VDD NCP2 sky130_fd_sc_hd__inv_1
xload_p3 PHP3 VSS VSS VDD VDD NCP3 sky130_fd_sc_hd__inv_1
xload_p4 PHP4 VSS VSS VDD VDD NCP4 sky130_fd_sc_hd__inv_1
xload_p5 PHP5 VSS VSS VDD VDD NCP5 sky130_fd_sc_hd__inv_1
xload_p6 PHP6 VSS VSS VDD VDD NCP6 sky130_fd_sc_hd__inv_1
xload_m0 PHM0 VSS VSS VDD VDD NCM0 sky130_fd_sc_hd__inv_1
xload_m1 PHM1 VSS VSS VDD VDD NCM1 sky130_fd_sc_hd__inv_1
xload_m2 PHM2 VSS VSS VDD VDD NCM2 sky130_fd_sc_hd__inv_1
xload_m3 PHM3 VSS VSS VDD VDD NCM3 sky130_fd_sc_hd__inv_1
xload_m4 PHM4 VSS VSS VDD VDD NCM4 sky130_fd_sc_hd__inv_1
xload_m5 PHM5 VSS VSS VDD VDD NCM5 sky130_fd_sc_hd__inv_1
xload_m6 PHM6 VSS VSS VDD VDD NCM6 sky130_fd_sc_hd__inv_1

.control
save v(PHP0) v(PHM0) i(vdd)
* the slowest corner needs about 6 us after 68 us for three rising edges
tran 5n 76u uic
meas tran period_p_high trig v(PHP0) val=0.99 td=12u rise=2 targ v(PHP0) val=0.99 td=12u rise=3
meas tran period_m_high trig v(PHM0) val=0.99 td=12u rise=2 targ v(PHM0) val=0.99 td=12u rise=3
meas tran period_p_low trig v(PHP0) val=0.81 td=38u rise=2 targ v(PHP0) val=0.81 td=38u rise=3
meas tran period_m_low trig v(PHM0) val=0.81 td=38u rise=2 targ v(PHM0) val=0.81 td=38u rise=3
meas tran period_p_back trig v(PHP0) val=0.99 td=68u rise=2 targ v(PHP0) val=0.99 td=68u rise=3
meas tran period_m_back trig v(PHM0) val=0.99 td=68u rise=2 targ v(PHM0) val=0.99 td=68u rise=3

* each ratio is the frequency after the move over the frequency before it
let fall_p = period_p_high / period_p_low
let fall_m = period_m_high / period_m_low
let rise_p = period_p_low / period_p_back
let rise_m = period_m_low / period_m_back
let fall_ratio = min(fall_p, fall_m)
let rise_ratio = min(rise_p, rise_m)
let worst = min(fall_ratio, rise_ratio)
let high_mhz = 1e-6 / period_p_high
let low_mhz = 1e-6 / period_p_low
let back_mhz = 1e-6 / period_p_back
echo "ring_before_mhz = $&high_mhz"
echo "ring_after_mhz = $&low_mhz"
echo "ring_back_mhz = $&back_mhz"
echo "supply_fall_ring_ratio = $&fall_ratio"
echo "supply_rise_ring_ratio = $&rise_ratio"
echo "supply_ring_ratio = $&worst"
.endc
