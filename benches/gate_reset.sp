wintone gate-node reset on wake-up from a long power-down, reference, frontend and rings
.include spice/wire_loads.spice

* sequencer edges from PD release at 1 us: cycle 0 at 1.75 us, BOOST falls on edge 16,
* VGRST on edge 24 and RINGRST on edge 25 (0.5 us clock)
.param t_wake=1.75u t_boost=9.75u t_vg=13.75u t_ring=14.25u

vdd VDD 0 {vdd}
vrefp VREFP 0 {vrefp}
vrefm VREFM 0 {vrefm}
ven EN_SOURCE 0 PWL(0 0 {t_wake} 0 {t_wake+2n} {vdd})
vboost BOOST_SOURCE 0 PWL(0 0 {t_wake} 0 {t_wake+2n} {vdd} {t_boost} {vdd} {t_boost+2n} 0)
vgrst VGRST_SOURCE 0 PWL(0 {vdd} {t_vg} {vdd} {t_vg+2n} 0)
vringrst RINGRST_SOURCE 0 PWL(0 {vdd} {t_ring} {vdd} {t_ring+2n} 0)
xen EN_SOURCE 0 0 VDD VDD EN sky130_fd_sc_hd__buf_2
xsleep EN 0 0 VDD VDD SLEEP sky130_fd_sc_hd__inv_1
xboost BOOST_SOURCE 0 0 VDD VDD BOOST sky130_fd_sc_hd__buf_2
xgrst VGRST_SOURCE 0 0 VDD VDD VGRST sky130_fd_sc_hd__buf_2
xgrst_b VGRST 0 0 VDD VDD VGRST_B sky130_fd_sc_hd__inv_1
xringrst RINGRST_SOURCE 0 0 VDD VDD RINGRST sky130_fd_sc_hd__buf_2

xreference VDD 0 EN BOOST VBN VBP VBT ITRIM reference
xtrim ITRIM ITRIM 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcm CM 0 0.9
rinp CM INP 1k
rinm CM INM 1k
xfrontend VDD 0 INP INM VBN VBP VBT VGRST VGRST_B IOP IOM
+ A A A A A A A B B B B B B B A A A A A A A B B B B B B B
+ VREFP VREFP VREFM VREFM VREFP VREFP VREFM VREFM frontend
xra A VREFP 0 sky130_fd_pr__res_high_po_0p35 L=0.5
xrb B VREFM 0 sky130_fd_pr__res_high_po_0p35 L=0.5
xring_p VDD 0 IOP RINGRST P0 P1 P2 P3 P4 P5 P6 SLEEP ring
xring_m VDD 0 IOM RINGRST M0 M1 M2 M3 M4 M5 M6 SLEEP ring

* After a long power-down the p gates and VBP sit at the supply, which the channel testbench,
* with its short power-down, never reaches.
.ic v(xfrontend.GPP)={vdd} v(xfrontend.GPM)={vdd} v(VBP)={vdd} v(VGRST)={vdd}
.ic v(INP)=0.9 v(INM)=0.9 v(A)={vrefp} v(B)={vrefm}

.control
set num_threads=1
save VDD VBN VBP P0 M0 xfrontend.GPP xfrontend.GPM xfrontend.GNP xfrontend.GNM
tran 5n 22u uic

* each gate node against its bias line 10 ns before the VG-reset release
let off_pp = abs(xfrontend.GPP - VBP)
let off_pm = abs(xfrontend.GPM - VBP)
let off_np = abs(xfrontend.GNP - VBN)
let off_nm = abs(xfrontend.GNM - VBN)
meas tran pp_release find off_pp at=13.74u
meas tran pm_release find off_pm at=13.74u
meas tran np_release find off_np at=13.74u
meas tran nm_release find off_nm at=13.74u
meas tran vbp_release find VBP at=13.74u
let offset = vector(4)
let offset[0] = pp_release
let offset[1] = pm_release
let offset[2] = np_release
let offset[3] = nm_release
let gate_offset = 1e3 * vecmax(offset)
echo "gate_offset_mv = $&gate_offset"
echo "vbp_release_v = $&vbp_release"

* both rings must run after their release
meas tran supply find v(VDD) at=15u
let half = supply / 2
meas tran ring_p_first when v(P0)=$&half rise=1 from=15u
meas tran ring_p_last when v(P0)=$&half rise=3 from=15u
meas tran ring_m_first when v(M0)=$&half rise=1 from=15u
meas tran ring_m_last when v(M0)=$&half rise=3 from=15u
let ring_p_mhz = 2e-6 / (ring_p_last - ring_p_first)
let ring_m_mhz = 2e-6 / (ring_m_last - ring_m_first)
echo "ring_p_mhz = $&ring_p_mhz"
echo "ring_m_mhz = $&ring_m_mhz"
rusage all
.endc
.end
