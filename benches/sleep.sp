wintone power-down current with the clock running
.include benches/harness.spice
.param t_pd=1 t_step=1 vin=0

.control
save i(vdd) i(vrefp) i(vrefm) v(xdut.VDDG)
tran 50n 10u uic
meas tran vdd_avg avg i(vdd) from=5u to=10u
meas tran vrefp_avg avg i(vrefp) from=5u to=10u
meas tran vrefm_avg avg i(vrefm) from=5u to=10u
meas tran vddg_level avg v(xdut.VDDG) from=5u to=10u
let total = -(vdd_avg + vrefp_avg) * 1e6
let vdd_ua = -vdd_avg * 1e6
let vrefp_ua = -vrefp_avg * 1e6
let vrefm_ua = -vrefm_avg * 1e6
echo "powerdown_current_ua = $&total"
echo "vdd_current_ua = $&vdd_ua"
echo "vrefp_current_ua = $&vrefp_ua"
echo "vrefm_current_ua = $&vrefm_ua"
echo "vddg_v = $&vddg_level"
.endc
