wintone wake-up from power-down at zero input
.include benches/harness.spice
.param t_pd=2u t_step=1 vin=0

.control
save i(vdd) i(vrefp) v(QDP0) v(QDP1) v(QDP2) v(QDP3) v(QDP4) v(QDP5) v(QDP6) v(QDM0) v(QDM1) v(QDM2) v(QDM3) v(QDM4) v(QDM5) v(QDM6) v(QVALID) v(VALID) v(PD) v(CLK) v(xdut.PHP0) v(xdut.PHM0) v(xdut.VGRST) v(xdut.IOP) v(xdut.IOM)
tran 5n 64u uic
meas tran valid_at when v(VALID)={vdd/2} rise=1
let window_end = valid_at + 16u
meas tran vdd_avg avg i(vdd) from=$&valid_at to=$&window_end
meas tran vrefp_avg avg i(vrefp) from=$&valid_at to=$&window_end
let active = -(vdd_avg + vrefp_avg) * 1e6
echo "active_current_ua = $&active"
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(QDP0) v(QDP1) v(QDP2) v(QDP3) v(QDP4) v(QDP5) v(QDP6) v(QDM0) v(QDM1) v(QDM2) v(QDM3) v(QDM4) v(QDM5) v(QDM6) v(QVALID) v(VALID) v(PD) v(CLK) v(xdut.PHP0) v(xdut.PHM0) v(xdut.VGRST) v(xdut.IOP) v(xdut.IOM)
.endc
