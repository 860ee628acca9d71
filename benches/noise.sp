wintone frontend input-referred noise from 100 Hz to 10 kHz
.include spice/wire_loads.spice

* supplies, separate so the reference and the frontend currents read apart
vddr VDDR 0 {vdd}
vddf VDDF 0 {vdd}
vrefp VREFP 0 {vrefp}
vrefm VREFM 0 {vrefm}
ven EN 0 {vdd}
vboost BOOST 0 0
vgrst VGRST 0 0
vgrst_b VGRST_B 0 {vdd}

xreference VDDR 0 EN BOOST VBN VBP VBT ITRIM reference
vsense_trim ITRIM ITRIM_LOAD 0
xtrim_load ITRIM_LOAD ITRIM_LOAD 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* differential input around 0.9 V through 1 kOhm each side
vcm CM 0 0.9
vdiff DIFF 0 dc 0 ac 1
einp INP_SOURCE CM DIFF 0 0.5
einm INM_SOURCE CM DIFF 0 -0.5
rinp INP_SOURCE INP 1k
rinm INM_SOURCE INM 1k

xfrontend VDDF 0 INP INM VBN VBP VBT VGRST VGRST_B IOP IOM
+ A_P0 A_P1 A_P2 A_P3 A_P4 A_P5 A_P6 B_P0 B_P1 B_P2 B_P3 B_P4 B_P5 B_P6
+ A_M0 A_M1 A_M2 A_M3 A_M4 A_M5 A_M6 B_M0 B_M1 B_M2 B_M3 B_M4 B_M5 B_M6
+ VREFP VREFP VREFM VREFM VREFP VREFP VREFM VREFM frontend

* test currents for the gate-node resistance, zero except in the 1 mHz runs
itest_np 0 xfrontend.GNP dc 0 ac 0
itest_pp 0 xfrontend.GPP dc 0 ac 0
itest_nm 0 xfrontend.GNM dc 0 ac 0
itest_pm 0 xfrontend.GPM dc 0 ac 0

* Junction noise is silent in ngspice, so each gate node gets an estimate: a resistor of the
* node's simulated resistance to its bias, set before the noise run, carries 4kT/R in a loop of
* its own, and a unity current-controlled source injects that current into the node. The loop
* carries no current outside the noise run. The estimate takes the whole conductance, so the
* pseudoresistor channel, which .noise also holds, is counted twice.
vjunction_np JNP 0 0
rjunction_np JNP 0 1e15
fjunction_np 0 xfrontend.GNP vjunction_np 1
vjunction_pp JPP 0 0
rjunction_pp JPP 0 1e15
fjunction_pp 0 xfrontend.GPP vjunction_pp 1
vjunction_nm JNM 0 0
rjunction_nm JNM 0 1e15
fjunction_nm 0 xfrontend.GNM vjunction_nm 1
vjunction_pm JPM 0 0
rjunction_pm JPM 0 1e15
fjunction_pm 0 xfrontend.GPM vjunction_pm 1

* both rings fed from the Gm outputs, each behind a sense source, held in reset for the
* front-end figure so that the Gm sees the dummy load at the running voltage. Each reset is a
* level plus a release step, so a transient can release a ring while operating points see the level.
vreset_p RSTP RSTP_STEP {vdd}
vrelease_p RSTP_STEP 0 PWL(0 0 1u 0 1.01u {-vdd})
vreset_m RSTM RSTM_STEP {vdd}
vrelease_m RSTM_STEP 0 PWL(0 0 1u 0 1.01u {-vdd})
vsense_p IOP CTLP 0
vsense_m IOM CTLM 0
xring_p VDDF 0 CTLP RSTP PHP0 PHP1 PHP2 PHP3 PHP4 PHP5 PHP6 SLEEP ring
xring_m VDDF 0 CTLM RSTM PHM0 PHM1 PHM2 PHM3 PHM4 PHM5 PHM6 SLEEP ring
* The operating point failed at ss_cold and fell back to a transient one with a gate node 182 mV
* off its bias. The level shifters' set devices, on for every operating point and for the first
* microsecond of the ring run, and a first guess of the
* gate nodes near their bias let it converge at every corner; the bias check below still judges it.
vsleep SLEEP 0 PWL(0 {vdd} 1u {vdd} 1.01u 0)
* The fixed guess failed at fs_cold, where VBP sits 0.22 V above it, so the control section
* solves once, moves each guess onto the bias line that the reference gave, and solves again.
.param gate_n_guess=0.62 gate_p_guess=0.54
.nodeset v(xfrontend.GNP)={gate_n_guess} v(xfrontend.GNM)={gate_n_guess}
.nodeset v(xfrontend.GPP)={gate_p_guess} v(xfrontend.GPM)={gate_p_guess}
* The ss_cold operating point failed again after the thick-oxide gate-node devices and the
* estimate loops below were added, and the held rings were the nodes that did not converge. A first
* guess of their stage nodes, alternating from the reset stage, lets it converge at every corner.
.nodeset v(xring_p.R0)=0.7 v(xring_p.R1)=0 v(xring_p.R2)=0.7 v(xring_p.R3)=0 v(xring_p.R4)=0.7 v(xring_p.R5)=0 v(xring_p.R6)=0.7
.nodeset v(xring_m.R0)=0.7 v(xring_m.R1)=0 v(xring_m.R2)=0.7 v(xring_m.R3)=0 v(xring_m.R4)=0.7 v(xring_m.R5)=0 v(xring_m.R6)=0.7

* ring P hold elements for the ring estimate, open until the estimate engages them: rthJ ties
* the input of stage J to its output, rloJ and rhiJ hold the node after stage J low or at the
* ring supply, and iforce takes the difference between the Gm current and the frozen ring's draw
ehigh HIGH 0 CTLP 0 1
vforce FORCE 0 0
rforce CTLP FORCE 1e15 noisy=0
iforce CTLP 0 0
eth0 TH0 0 xring_p.R0 0 1
rth0 TH0 xring_p.R6 1e15 noisy=0
rlo0 xring_p.R1 0 1e15 noisy=0
rhi0 xring_p.R1 HIGH 1e15 noisy=0
eth1 TH1 0 xring_p.R1 0 1
rth1 TH1 xring_p.R0 1e15 noisy=0
rlo1 xring_p.R2 0 1e15 noisy=0
rhi1 xring_p.R2 HIGH 1e15 noisy=0
eth2 TH2 0 xring_p.R2 0 1
rth2 TH2 xring_p.R1 1e15 noisy=0
rlo2 xring_p.R3 0 1e15 noisy=0
rhi2 xring_p.R3 HIGH 1e15 noisy=0
eth3 TH3 0 xring_p.R3 0 1
rth3 TH3 xring_p.R2 1e15 noisy=0
rlo3 xring_p.R4 0 1e15 noisy=0
rhi3 xring_p.R4 HIGH 1e15 noisy=0
eth4 TH4 0 xring_p.R4 0 1
rth4 TH4 xring_p.R3 1e15 noisy=0
rlo4 xring_p.R5 0 1e15 noisy=0
rhi4 xring_p.R5 HIGH 1e15 noisy=0
eth5 TH5 0 xring_p.R5 0 1
rth5 TH5 xring_p.R4 1e15 noisy=0
rlo5 xring_p.R6 0 1e15 noisy=0
rhi5 xring_p.R6 HIGH 1e15 noisy=0
eth6 TH6 0 xring_p.R6 0 1
rth6 TH6 xring_p.R5 1e15 noisy=0
rlo6 xring_p.R0 0 1e15 noisy=0
rhi6 xring_p.R0 HIGH 1e15 noisy=0

* dac nets at code 0, A on VREFP and B on VREFM, each through a kit poly resistor
xra_p0 A_P0 VREFP 0 sky130_fd_pr__res_high_po_0p35 L=2
xra_p1 A_P1 VREFP 0 sky130_fd_pr__res_high_po_0p35 L=2
xra_p2 A_P2 VREFP 0 sky130_fd_pr__res_high_po_0p35 L=2
xra_p3 A_P3 VREFP 0 sky130_fd_pr__res_high_po_0p35 L=2
xra_p4 A_P4 VREFP 0 sky130_fd_pr__res_high_po_0p35 L=2
xra_p5 A_P5 VREFP 0 sky130_fd_pr__res_high_po_0p35 L=2
xra_p6 A_P6 VREFP 0 sky130_fd_pr__res_high_po_0p35 L=2
xrb_p0 B_P0 VREFM 0 sky130_fd_pr__res_high_po_0p35 L=2
xrb_p1 B_P1 VREFM 0 sky130_fd_pr__res_high_po_0p35 L=2
xrb_p2 B_P2 VREFM 0 sky130_fd_pr__res_high_po_0p35 L=2
xrb_p3 B_P3 VREFM 0 sky130_fd_pr__res_high_po_0p35 L=2
xrb_p4 B_P4 VREFM 0 sky130_fd_pr__res_high_po_0p35 L=2
xrb_p5 B_P5 VREFM 0 sky130_fd_pr__res_high_po_0p35 L=2
xrb_p6 B_P6 VREFM 0 sky130_fd_pr__res_high_po_0p35 L=2
xra_m0 A_M0 VREFP 0 sky130_fd_pr__res_high_po_0p35 L=2
xra_m1 A_M1 VREFP 0 sky130_fd_pr__res_high_po_0p35 L=2
xra_m2 A_M2 VREFP 0 sky130_fd_pr__res_high_po_0p35 L=2
xra_m3 A_M3 VREFP 0 sky130_fd_pr__res_high_po_0p35 L=2
xra_m4 A_M4 VREFP 0 sky130_fd_pr__res_high_po_0p35 L=2
xra_m5 A_M5 VREFP 0 sky130_fd_pr__res_high_po_0p35 L=2
xra_m6 A_M6 VREFP 0 sky130_fd_pr__res_high_po_0p35 L=2
xrb_m0 B_M0 VREFM 0 sky130_fd_pr__res_high_po_0p35 L=2
xrb_m1 B_M1 VREFM 0 sky130_fd_pr__res_high_po_0p35 L=2
xrb_m2 B_M2 VREFM 0 sky130_fd_pr__res_high_po_0p35 L=2
xrb_m3 B_M3 VREFM 0 sky130_fd_pr__res_high_po_0p35 L=2
xrb_m4 B_M4 VREFM 0 sky130_fd_pr__res_high_po_0p35 L=2
xrb_m5 B_M5 VREFM 0 sky130_fd_pr__res_high_po_0p35 L=2
xrb_m6 B_M6 VREFM 0 sky130_fd_pr__res_high_po_0p35 L=2

.control
set num_threads=1
op
let vbn_first = v(VBN)
let vbp_first = v(VBP)
alterparam gate_n_guess = $&vbn_first
alterparam gate_p_guess = $&vbp_first
reset
op
let offset = vector(4)
let offset[0] = abs(v(xfrontend.GNP) - v(VBN))
let offset[1] = abs(v(xfrontend.GNM) - v(VBN))
let offset[2] = abs(v(xfrontend.GPP) - v(VBP))
let offset[3] = abs(v(xfrontend.GPM) - v(VBP))
let gate_offset = 1e3 * vecmax(offset)
let ictl_p = 1e6 * i(vsense_p)
let ictl_m = 1e6 * i(vsense_m)
let ring_p_v = v(IOP)
let ring_m_v = v(IOM)
let itail = -1e6 * i(vddf)
let iref = -1e6 * i(vddr)
let in_p = itail / 2 - ictl_p
let vbn_v = v(VBN)
let vbp_v = v(VBP)
let vbt_v = v(VBT)
let tail_v = v(xfrontend.TAIL)
let itrim = 1e9 * i(vsense_trim)
echo "gate_offset_mv = $&gate_offset"
echo "control_current_p_ua = $&ictl_p"
echo "control_current_m_ua = $&ictl_m"
echo "ring_p_supply_v = $&ring_p_v"
echo "ring_m_supply_v = $&ring_m_v"
echo "frontend_current_ua = $&itail"
echo "reference_current_ua = $&iref"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vbt_v = $&vbt_v"
echo "tail_v = $&tail_v"
echo "trim_bias_na = $&itrim"
echo "input_n_current_ua = $&in_p"
if gate_offset > 1
  echo "Error: a gate node sits $&gate_offset mV from its bias in the operating point"
end

* gm per side from the short-circuit output current over the p-gate swing at 1 kHz
ac lin 1 1k 1k
let gm_p = 1e6 * abs(i(vsense_p)) / abs(v(xfrontend.GPP))
let gm_m = 1e6 * abs(i(vsense_m)) / abs(v(xfrontend.GPM))
echo "gm_p_us = $&gm_p"
echo "gm_m_us = $&gm_m"

* resistance from each gate node to its bias, read at 1 mHz where the node capacitance is negligible
alter @vdiff[acmag] = 0
alter @itest_np[acmag] = 1
ac lin 1 1m 1m
let r_node = abs(v(xfrontend.GNP) - v(VBN))
alter rjunction_np = $&r_node
let r_gohm = 1e-9 * r_node
set r_np = "$&r_gohm"
alter @itest_np[acmag] = 0
alter @itest_pp[acmag] = 1
ac lin 1 1m 1m
let r_node = abs(v(xfrontend.GPP) - v(VBP))
alter rjunction_pp = $&r_node
let r_gohm = 1e-9 * r_node
set r_pp = "$&r_gohm"
alter @itest_pp[acmag] = 0
alter @itest_nm[acmag] = 1
ac lin 1 1m 1m
let r_node = abs(v(xfrontend.GNM) - v(VBN))
alter rjunction_nm = $&r_node
let r_gohm = 1e-9 * r_node
set r_nm = "$&r_gohm"
alter @itest_nm[acmag] = 0
alter @itest_pm[acmag] = 1
ac lin 1 1m 1m
let r_node = abs(v(xfrontend.GPM) - v(VBP))
alter rjunction_pm = $&r_node
let r_gohm = 1e-9 * r_node
set r_pm = "$&r_gohm"
alter @itest_pm[acmag] = 0
echo "gate_resistance_n_gohm = $r_np"
echo "gate_resistance_p_gohm = $r_pp"
echo "gate_resistance_nm_gohm = $r_nm"
echo "gate_resistance_pm_gohm = $r_pm"
alter @vdiff[acmag] = 1

noise v(IOP, IOM) vdiff dec 40 100 10k 1

* every ring device is budgeted as ring noise, so its share comes out of the front-end figure
let ring_out = 0 * onoise_total
let ring_out = ring_out + onoise_total.m.xring_p.xmrp0.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmrp0.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmrp1.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmrp1.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmrp2.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmrp2.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmrp3.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmrp3.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmrp4.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmrp4.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmrp5.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmrp5.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmrp6.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmrp6.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmap0.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmap0.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmap1.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmap1.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmap2.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmap2.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmap3.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmap3.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmap4.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmap4.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmap5.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmap5.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmap6.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmap6.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmbp0.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmbp0.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmbp1.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmbp1.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmbp2.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmbp2.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmbp3.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmbp3.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmbp4.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmbp4.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmbp5.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmbp5.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmbp6.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmbp6.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmrn0.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmrn0.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmrn1.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmrn1.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmrn2.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmrn2.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmrn3.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmrn3.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmrn4.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmrn4.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmrn5.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmrn5.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmrn6.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmrn6.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xman0.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xman0.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xman1.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xman1.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xman2.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xman2.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xman3.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xman3.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xman4.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xman4.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xman5.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xman5.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xman6.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xman6.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmbn0.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmbn0.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmbn1.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmbn1.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmbn2.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmbn2.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmbn3.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmbn3.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmbn4.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmbn4.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmbn5.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmbn5.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmbn6.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmbn6.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmon0.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmon0.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmon1.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmon1.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmon2.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmon2.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmon3.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmon3.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmon4.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmon4.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmon5.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmon5.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmon6.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmon6.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmlx0.msky130_fd_pr__nfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmlx0.msky130_fd_pr__nfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmlx1.msky130_fd_pr__nfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmlx1.msky130_fd_pr__nfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmlx2.msky130_fd_pr__nfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmlx2.msky130_fd_pr__nfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmlx3.msky130_fd_pr__nfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmlx3.msky130_fd_pr__nfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmlx4.msky130_fd_pr__nfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmlx4.msky130_fd_pr__nfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmlx5.msky130_fd_pr__nfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmlx5.msky130_fd_pr__nfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmlx6.msky130_fd_pr__nfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmlx6.msky130_fd_pr__nfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmls0.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmls0.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmls1.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmls1.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmls2.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmls2.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmls3.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmls3.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmls4.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmls4.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmls5.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmls5.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmls6.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmls6.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmlp0.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmlp0.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmlp1.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmlp1.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmlp2.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmlp2.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmlp3.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmlp3.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmlp4.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmlp4.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmlp5.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmlp5.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmlp6.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_m.xmlp6.msky130_fd_pr__pfet_01v8_lvt^2
let ring_out = ring_out + onoise_total.m.xring_p.xmlr0.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmlr0.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmlr1.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmlr1.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmlr2.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmlr2.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmlr3.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmlr3.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmlr4.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmlr4.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmlr5.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmlr5.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmlr6.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmlr6.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmop0.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmop0.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmop1.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmop1.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmop2.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmop2.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmop3.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmop3.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmop4.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmop4.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmop5.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmop5.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmop6.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmop6.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmrst.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xring_m.xmrst.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmhx0.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmhx0.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmhx1.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmhx1.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmhx2.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmhx2.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmhx3.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmhx3.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmhx4.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmhx4.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmhx5.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmhx5.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmhx6.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmhx6.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmhg0.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmhg0.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmhg1.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmhg1.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmhg2.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmhg2.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmhg3.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmhg3.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmhg4.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmhg4.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmhg5.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmhg5.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmhg6.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmhg6.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmholdp0.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmholdp0.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmholdp1.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmholdp1.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmholdp2.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmholdp2.msky130_fd_pr__pfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmholdn0.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmholdn0.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmholdn1.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmholdn1.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_p.xmholdn2.msky130_fd_pr__nfet_01v8^2
let ring_out = ring_out + onoise_total.m.xring_m.xmholdn2.msky130_fd_pr__nfet_01v8^2
let ring_share = ring_out / onoise_total^2
let with_rings = 1e6 * inoise_total
let frontend = with_rings * sqrt(1 - ring_share)
echo "input_noise_uvrms = $&frontend"
echo "input_noise_with_held_rings_uvrms = $&with_rings"

* 4kTG estimate of the gate-node junctions and pseudoresistors from the simulated conductance,
* already inside the two figures above; it reaches the devices by node, so it holds on the extraction too
let junction_out = onoise_total_rjunction_np^2 + onoise_total_rjunction_pp^2
let junction_out = junction_out + onoise_total_rjunction_nm^2 + onoise_total_rjunction_pm^2
let junction = with_rings * sqrt(junction_out) / onoise_total
echo "gate_node_noise_uvrms = $&junction"

* A running ring has no small-signal operating point and ngspice has no periodic noise analysis,
* so the ring figure is an estimate from .noise at frozen states that the running ring passes
* through. Both rings first run for 26 us to give the running supply voltage of ring P. Ring M is
* then held in reset, and ring P is frozen in 14 states: each of its seven stages in turn sits at
* its own switching threshold (input tied to output through a noiseless unity-gain source) while
* the node after it is held low or high. The ring supply is held at the running voltage by a
* noiseless current source, so the Gm output still sees the ring. In each state the output noise
* of every ring P device is referred to the input through the gain from the input to the Gm
* output, the state powers are averaged, and the average is doubled for ring M.
* The stage ahead of the threshold stage drives against the unity-gain source. In the states with
* the next node low its pMOS charges from the ring supply with full gate drive, so the frozen ring
* draws more than the running current there and the estimate reads high.
tran 2n 26u 0 5n
meas tran running_p avg v(IOP) from=8u to=20u
meas tran ring_period trig v(PHP0) val=0.9 rise=4 targ v(PHP0) val=0.9 rise=9
let running_mhz = 5e-6 / ring_period
echo "ring_running_supply_v = $&running_p"
echo "ring_running_mhz = $&running_mhz"
alter vforce dc = $&running_p
set running_value = "$&running_p"
alter vreset_p dc = 0
set power_sum = 0
set supply_sum = 0
set invalid = 0
foreach stage 0 1 2 3 4 5 6
  alter rth$stage = 1m
  foreach hold rlo rhi
    alter $hold$stage = 1m
    alter rforce = 1m
    alter iforce dc = 0
    op
    let held = i(vforce)
    set held_value = "$&held"
    alter rforce = 1e15
    alter iforce dc = $&held
    op
    let frozen = v(IOP)
    set frozen_value = "$&frozen"
    let supply_error = 1e3 * abs(frozen - $running_value)
    let gate_error = 1e3 * abs(v(xfrontend.GPP) - v(VBP)) + 1e3 * abs(v(xfrontend.GNP) - v(VBN))
    if (supply_error > 10) | (gate_error > 1)
      echo "ring state $stage $hold left its operating point, supply $&supply_error mV and gates $&gate_error mV off"
      let invalid_new = $invalid + 1
      set invalid = "$&invalid_new"
    end
    noise v(IOP) vdiff dec 20 100 10k 1
    let ring_out = onoise_total.m.xring_p.xmrst.msky130_fd_pr__nfet_01v8^2
    foreach device xmhx0.msky130_fd_pr__nfet_01v8 xmhx1.msky130_fd_pr__nfet_01v8 xmhx2.msky130_fd_pr__nfet_01v8 xmhx3.msky130_fd_pr__nfet_01v8 xmhx4.msky130_fd_pr__nfet_01v8 xmhx5.msky130_fd_pr__nfet_01v8 xmhx6.msky130_fd_pr__nfet_01v8 xmhg0.msky130_fd_pr__pfet_01v8 xmhg1.msky130_fd_pr__pfet_01v8 xmhg2.msky130_fd_pr__pfet_01v8 xmhg3.msky130_fd_pr__pfet_01v8 xmhg4.msky130_fd_pr__pfet_01v8 xmhg5.msky130_fd_pr__pfet_01v8 xmhg6.msky130_fd_pr__pfet_01v8 xmholdp0.msky130_fd_pr__pfet_01v8 xmholdp1.msky130_fd_pr__pfet_01v8 xmholdp2.msky130_fd_pr__pfet_01v8 xmholdn0.msky130_fd_pr__nfet_01v8 xmholdn1.msky130_fd_pr__nfet_01v8 xmholdn2.msky130_fd_pr__nfet_01v8
      let term = onoise_total.m.xring_p.$device
      let ring_out = ring_out + term^2
    end
    foreach device xmrp0.msky130_fd_pr__pfet_01v8_lvt xmrp1.msky130_fd_pr__pfet_01v8_lvt xmrp2.msky130_fd_pr__pfet_01v8_lvt xmrp3.msky130_fd_pr__pfet_01v8_lvt xmrp4.msky130_fd_pr__pfet_01v8_lvt xmrp5.msky130_fd_pr__pfet_01v8_lvt xmrp6.msky130_fd_pr__pfet_01v8_lvt xmap0.msky130_fd_pr__pfet_01v8_lvt xmap1.msky130_fd_pr__pfet_01v8_lvt xmap2.msky130_fd_pr__pfet_01v8_lvt xmap3.msky130_fd_pr__pfet_01v8_lvt xmap4.msky130_fd_pr__pfet_01v8_lvt xmap5.msky130_fd_pr__pfet_01v8_lvt xmap6.msky130_fd_pr__pfet_01v8_lvt xmbp0.msky130_fd_pr__pfet_01v8_lvt xmbp1.msky130_fd_pr__pfet_01v8_lvt xmbp2.msky130_fd_pr__pfet_01v8_lvt xmbp3.msky130_fd_pr__pfet_01v8_lvt xmbp4.msky130_fd_pr__pfet_01v8_lvt xmbp5.msky130_fd_pr__pfet_01v8_lvt xmbp6.msky130_fd_pr__pfet_01v8_lvt
      let term = onoise_total.m.xring_p.$device
      let ring_out = ring_out + term^2
    end
    foreach device xmrn0.msky130_fd_pr__nfet_01v8 xmrn1.msky130_fd_pr__nfet_01v8 xmrn2.msky130_fd_pr__nfet_01v8 xmrn3.msky130_fd_pr__nfet_01v8 xmrn4.msky130_fd_pr__nfet_01v8 xmrn5.msky130_fd_pr__nfet_01v8 xmrn6.msky130_fd_pr__nfet_01v8 xman0.msky130_fd_pr__nfet_01v8 xman1.msky130_fd_pr__nfet_01v8 xman2.msky130_fd_pr__nfet_01v8 xman3.msky130_fd_pr__nfet_01v8 xman4.msky130_fd_pr__nfet_01v8 xman5.msky130_fd_pr__nfet_01v8 xman6.msky130_fd_pr__nfet_01v8 xmbn0.msky130_fd_pr__nfet_01v8 xmbn1.msky130_fd_pr__nfet_01v8 xmbn2.msky130_fd_pr__nfet_01v8 xmbn3.msky130_fd_pr__nfet_01v8 xmbn4.msky130_fd_pr__nfet_01v8 xmbn5.msky130_fd_pr__nfet_01v8 xmbn6.msky130_fd_pr__nfet_01v8 xmon0.msky130_fd_pr__nfet_01v8 xmon1.msky130_fd_pr__nfet_01v8 xmon2.msky130_fd_pr__nfet_01v8 xmon3.msky130_fd_pr__nfet_01v8 xmon4.msky130_fd_pr__nfet_01v8 xmon5.msky130_fd_pr__nfet_01v8 xmon6.msky130_fd_pr__nfet_01v8
      let term = onoise_total.m.xring_p.$device
      let ring_out = ring_out + term^2
    end
    foreach device xmlx0.msky130_fd_pr__nfet_01v8_lvt xmlx1.msky130_fd_pr__nfet_01v8_lvt xmlx2.msky130_fd_pr__nfet_01v8_lvt xmlx3.msky130_fd_pr__nfet_01v8_lvt xmlx4.msky130_fd_pr__nfet_01v8_lvt xmlx5.msky130_fd_pr__nfet_01v8_lvt xmlx6.msky130_fd_pr__nfet_01v8_lvt xmls0.msky130_fd_pr__pfet_01v8_lvt xmls1.msky130_fd_pr__pfet_01v8_lvt xmls2.msky130_fd_pr__pfet_01v8_lvt xmls3.msky130_fd_pr__pfet_01v8_lvt xmls4.msky130_fd_pr__pfet_01v8_lvt xmls5.msky130_fd_pr__pfet_01v8_lvt xmls6.msky130_fd_pr__pfet_01v8_lvt
      let term = onoise_total.m.xring_p.$device
      let ring_out = ring_out + term^2
    end
    foreach device xmlp0.msky130_fd_pr__pfet_01v8_lvt xmlp1.msky130_fd_pr__pfet_01v8_lvt xmlp2.msky130_fd_pr__pfet_01v8_lvt xmlp3.msky130_fd_pr__pfet_01v8_lvt xmlp4.msky130_fd_pr__pfet_01v8_lvt xmlp5.msky130_fd_pr__pfet_01v8_lvt xmlp6.msky130_fd_pr__pfet_01v8_lvt xmlr0.msky130_fd_pr__pfet_01v8 xmlr1.msky130_fd_pr__pfet_01v8 xmlr2.msky130_fd_pr__pfet_01v8 xmlr3.msky130_fd_pr__pfet_01v8 xmlr4.msky130_fd_pr__pfet_01v8 xmlr5.msky130_fd_pr__pfet_01v8 xmlr6.msky130_fd_pr__pfet_01v8 xmop0.msky130_fd_pr__pfet_01v8 xmop1.msky130_fd_pr__pfet_01v8 xmop2.msky130_fd_pr__pfet_01v8 xmop3.msky130_fd_pr__pfet_01v8 xmop4.msky130_fd_pr__pfet_01v8 xmop5.msky130_fd_pr__pfet_01v8 xmop6.msky130_fd_pr__pfet_01v8
      let term = onoise_total.m.xring_p.$device
      let ring_out = ring_out + term^2
    end
    let state_uv = 1e6 * sqrt(2 * (inoise_total^2) * ring_out / onoise_total^2)
    echo "ring state $stage $hold: $&state_uv uVrms at $frozen_value V, $held_value A into the sink"
    let power_new = $power_sum + (inoise_total^2) * ring_out / onoise_total^2
    let supply_new = $supply_sum + $frozen_value
    set power_sum = "$&power_new"
    set supply_sum = "$&supply_new"
    alter $hold$stage = 1e15
  end
  alter rth$stage = 1e15
end
let ring_power = 2 * $power_sum / 14
let rings = 1e6 * sqrt(ring_power)
let frozen_supply = $supply_sum / 14
echo "ring_frozen_supply_v = $&frozen_supply"
* a state off its operating point voids the ring figure, not the front-end one
let invalid_states = $invalid
if invalid_states eq 0
  echo "ring_noise_uvrms = $&rings"
else
  echo "ring_noise_invalid_states = $&invalid_states"
end
.endc
.end
