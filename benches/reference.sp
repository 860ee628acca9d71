wintone reference start-up on an enable step and on a supply ramp, loaded by the frontend
.include spice/wire_loads.spice
.param t_en=4u t_boost=8u

* the VG reset switches stay closed, so each line carries its gate nodes throughout

* case 1: supply up first, EN steps at t_en
vdd1 VDD1 0 PWL(0 0 1u {vdd})
vrefp1 VREFP1 0 {vrefp}
vrefm1 VREFM1 0 {vrefm}
ven1 EN1_SOURCE 0 PWL(0 0 {t_en} 0 {t_en+2n} {vdd})
vboost1 BOOST1_SOURCE 0 PWL(0 0 {t_en} 0 {t_en+2n} {vdd} {t_en+t_boost} {vdd} {t_en+t_boost+2n} 0)
vgrst1 VGRST1_SOURCE 0 {vdd}
xen1 EN1_SOURCE 0 0 VDD1 VDD1 EN1 sky130_fd_sc_hd__buf_2
xboost1 BOOST1_SOURCE 0 0 VDD1 VDD1 BOOST1 sky130_fd_sc_hd__buf_2
xgrst1 VGRST1_SOURCE 0 0 VDD1 VDD1 VGRST1 sky130_fd_sc_hd__buf_2
xgrst1_b VGRST1 0 0 VDD1 VDD1 VGRST1_B sky130_fd_sc_hd__inv_2
xreference1 VDD1 0 EN1 BOOST1 VBN1 VBP1 VBT1 ITRIM1 reference
xtrim1 ITRIM1 ITRIM1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcm1 CM1 0 0.9
rinp1 CM1 INP1 1k
rinm1 CM1 INM1 1k
xfrontend1 VDD1 0 INP1 INM1 VBN1 VBP1 VBT1 VGRST1 VGRST1_B IOP1 IOM1
+ A1 A1 A1 A1 A1 A1 A1 B1 B1 B1 B1 B1 B1 B1 A1 A1 A1 A1 A1 A1 A1 B1 B1 B1 B1 B1 B1 B1
+ VREFP1 VREFP1 VREFM1 VREFM1 VREFP1 VREFP1 VREFM1 VREFM1 frontend
xra1 A1 VREFP1 0 sky130_fd_pr__res_high_po_0p35 L=0.5
xrb1 B1 VREFM1 0 sky130_fd_pr__res_high_po_0p35 L=0.5
xring_p1 VDD1 0 IOP1 VDD1 P10 P11 P12 P13 P14 P15 P16 0 ring
xring_m1 VDD1 0 IOM1 VDD1 M10 M11 M12 M13 M14 M15 M16 0 ring

* case 2: EN follows the supply as it ramps from zero
vdd2 VDD2 0 PWL(0 0 2u {vdd})
vrefp2 VREFP2 0 {vrefp}
vrefm2 VREFM2 0 {vrefm}
vboost2 BOOST2_SOURCE 0 PWL(0 {vdd} {t_boost} {vdd} {t_boost+2n} 0)
vgrst2 VGRST2_SOURCE 0 {vdd}
xen2 VDD2 0 0 VDD2 VDD2 EN2 sky130_fd_sc_hd__buf_2
xboost2 BOOST2_SOURCE 0 0 VDD2 VDD2 BOOST2 sky130_fd_sc_hd__buf_2
xgrst2 VGRST2_SOURCE 0 0 VDD2 VDD2 VGRST2 sky130_fd_sc_hd__buf_2
xgrst2_b VGRST2 0 0 VDD2 VDD2 VGRST2_B sky130_fd_sc_hd__inv_2
xreference2 VDD2 0 EN2 BOOST2 VBN2 VBP2 VBT2 ITRIM2 reference
xtrim2 ITRIM2 ITRIM2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcm2 CM2 0 0.9
rinp2 CM2 INP2 1k
rinm2 CM2 INM2 1k
xfrontend2 VDD2 0 INP2 INM2 VBN2 VBP2 VBT2 VGRST2 VGRST2_B IOP2 IOM2
+ A2 A2 A2 A2 A2 A2 A2 B2 B2 B2 B2 B2 B2 B2 A2 A2 A2 A2 A2 A2 A2 B2 B2 B2 B2 B2 B2 B2
+ VREFP2 VREFP2 VREFM2 VREFM2 VREFP2 VREFP2 VREFM2 VREFM2 frontend
xra2 A2 VREFP2 0 sky130_fd_pr__res_high_po_0p35 L=0.5
xrb2 B2 VREFM2 0 sky130_fd_pr__res_high_po_0p35 L=0.5
xring_p2 VDD2 0 IOP2 VDD2 P20 P21 P22 P23 P24 P25 P26 0 ring
xring_m2 VDD2 0 IOM2 VDD2 M20 M21 M22 M23 M24 M25 M26 0 ring

.control
set num_threads=1
save VBN1 VBP1 VBN2 VBP2 VBT1 ITRIM1 i(vdd1) xfrontend1.GPP xfrontend1.GNP
tran 5n 34u uic
let last = length(time) - 1
let vbn1_end = VBN1[last]
let vbp1_end = VBP1[last]
let vbn2_end = VBN2[last]
let vbp2_end = VBP2[last]
let err_n1 = abs(VBN1 - vbn1_end)
let err_p1 = abs(VBP1 - vbp1_end)
let err_n2 = abs(VBN2 - vbn2_end)
let err_p2 = abs(VBP2 - vbp2_end)
meas tran settle_n1 when err_n1=2m cross=last
meas tran settle_p1 when err_p1=2m cross=last
meas tran settle_n2 when err_n2=2m cross=last
meas tran settle_p2 when err_p2=2m cross=last
meas tran idd1 avg i(vdd1) from=30u to=34u
if (settle_n1 < 0) | (settle_p1 < 0) | (settle_n2 < 0) | (settle_p2 < 0)
  echo "Error: a bias line never entered its 2 mV band"
end
let enable_case = 1e6 * (max(settle_n1, settle_p1) - 4u)
let ramp_case = 1e6 * max(settle_n2, settle_p2)
let startup = max(enable_case, ramp_case)
let total_ua = -1e6 * idd1
* a core stuck at zero current also settles, so a dead bias reads as never started in the record
if (vbn1_end < 0.2) | (vbn2_end < 0.2) | (total_ua < 0.5)
  echo "the reference did not start: VBN ends at $&vbn1_end and $&vbn2_end V, $&total_ua uA"
  let startup = 30
end
echo "startup_us = $&startup"
echo "startup_enable_us = $&enable_case"
echo "startup_ramp_us = $&ramp_case"
echo "vbn_v = $&vbn1_end"
echo "vbp_v = $&vbp1_end"
echo "enabled_current_ua = $&total_ua"
.endc
.end
