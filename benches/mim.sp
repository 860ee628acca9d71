wintone MIM unit capacitance and its mismatch, one array cell each
* written by scripts/mim_deck.py

* every unit is its own instance, so each carries its own mismatch draw
vdrive TOP 0 dc 0 ac 1
xunit0 TOP B0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense0 B0 0 0
xunit1 TOP B1 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense1 B1 0 0
xunit2 TOP B2 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense2 B2 0 0
xunit3 TOP B3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense3 B3 0 0
xunit4 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense4 B4 0 0
xunit5 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense5 B5 0 0
xunit6 TOP B6 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense6 B6 0 0
xunit7 TOP B7 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense7 B7 0 0
xunit8 TOP B8 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense8 B8 0 0
xunit9 TOP B9 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense9 B9 0 0
xunit10 TOP B10 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense10 B10 0 0
xunit11 TOP B11 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense11 B11 0 0
xunit12 TOP B12 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense12 B12 0 0
xunit13 TOP B13 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense13 B13 0 0
xunit14 TOP B14 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense14 B14 0 0
xunit15 TOP B15 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense15 B15 0 0
xunit16 TOP B16 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense16 B16 0 0
xunit17 TOP B17 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense17 B17 0 0
xunit18 TOP B18 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense18 B18 0 0
xunit19 TOP B19 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense19 B19 0 0
xunit20 TOP B20 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense20 B20 0 0
xunit21 TOP B21 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense21 B21 0 0
xunit22 TOP B22 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense22 B22 0 0
xunit23 TOP B23 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense23 B23 0 0
xunit24 TOP B24 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense24 B24 0 0
xunit25 TOP B25 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense25 B25 0 0
xunit26 TOP B26 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense26 B26 0 0
xunit27 TOP B27 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense27 B27 0 0
xunit28 TOP B28 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense28 B28 0 0
xunit29 TOP B29 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense29 B29 0 0
xunit30 TOP B30 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense30 B30 0 0
xunit31 TOP B31 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense31 B31 0 0
xunit32 TOP B32 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense32 B32 0 0
xunit33 TOP B33 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense33 B33 0 0
xunit34 TOP B34 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense34 B34 0 0
xunit35 TOP B35 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense35 B35 0 0
xunit36 TOP B36 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense36 B36 0 0
xunit37 TOP B37 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense37 B37 0 0
xunit38 TOP B38 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense38 B38 0 0
xunit39 TOP B39 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense39 B39 0 0
xunit40 TOP B40 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense40 B40 0 0
xunit41 TOP B41 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense41 B41 0 0
xunit42 TOP B42 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense42 B42 0 0
xunit43 TOP B43 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense43 B43 0 0
xunit44 TOP B44 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense44 B44 0 0
xunit45 TOP B45 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense45 B45 0 0
xunit46 TOP B46 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense46 B46 0 0
xunit47 TOP B47 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense47 B47 0 0
xunit48 TOP B48 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense48 B48 0 0
xunit49 TOP B49 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense49 B49 0 0
xunit50 TOP B50 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense50 B50 0 0
xunit51 TOP B51 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense51 B51 0 0
xunit52 TOP B52 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense52 B52 0 0
xunit53 TOP B53 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense53 B53 0 0
xunit54 TOP B54 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense54 B54 0 0
xunit55 TOP B55 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense55 B55 0 0
xunit56 TOP B56 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense56 B56 0 0
xunit57 TOP B57 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense57 B57 0 0
xunit58 TOP B58 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense58 B58 0 0
xunit59 TOP B59 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense59 B59 0 0
xunit60 TOP B60 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense60 B60 0 0
xunit61 TOP B61 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense61 B61 0 0
xunit62 TOP B62 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense62 B62 0 0
xunit63 TOP B63 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
vsense63 B63 0 0

.control
set num_threads=1
ac lin 1 100k 100k
let c = vector(64)
let c[0] = abs(imag(i(vsense0))) / (2 * pi * 100e3)
let c[1] = abs(imag(i(vsense1))) / (2 * pi * 100e3)
let c[2] = abs(imag(i(vsense2))) / (2 * pi * 100e3)
let c[3] = abs(imag(i(vsense3))) / (2 * pi * 100e3)
let c[4] = abs(imag(i(vsense4))) / (2 * pi * 100e3)
let c[5] = abs(imag(i(vsense5))) / (2 * pi * 100e3)
let c[6] = abs(imag(i(vsense6))) / (2 * pi * 100e3)
let c[7] = abs(imag(i(vsense7))) / (2 * pi * 100e3)
let c[8] = abs(imag(i(vsense8))) / (2 * pi * 100e3)
let c[9] = abs(imag(i(vsense9))) / (2 * pi * 100e3)
let c[10] = abs(imag(i(vsense10))) / (2 * pi * 100e3)
let c[11] = abs(imag(i(vsense11))) / (2 * pi * 100e3)
let c[12] = abs(imag(i(vsense12))) / (2 * pi * 100e3)
let c[13] = abs(imag(i(vsense13))) / (2 * pi * 100e3)
let c[14] = abs(imag(i(vsense14))) / (2 * pi * 100e3)
let c[15] = abs(imag(i(vsense15))) / (2 * pi * 100e3)
let c[16] = abs(imag(i(vsense16))) / (2 * pi * 100e3)
let c[17] = abs(imag(i(vsense17))) / (2 * pi * 100e3)
let c[18] = abs(imag(i(vsense18))) / (2 * pi * 100e3)
let c[19] = abs(imag(i(vsense19))) / (2 * pi * 100e3)
let c[20] = abs(imag(i(vsense20))) / (2 * pi * 100e3)
let c[21] = abs(imag(i(vsense21))) / (2 * pi * 100e3)
let c[22] = abs(imag(i(vsense22))) / (2 * pi * 100e3)
let c[23] = abs(imag(i(vsense23))) / (2 * pi * 100e3)
let c[24] = abs(imag(i(vsense24))) / (2 * pi * 100e3)
let c[25] = abs(imag(i(vsense25))) / (2 * pi * 100e3)
let c[26] = abs(imag(i(vsense26))) / (2 * pi * 100e3)
let c[27] = abs(imag(i(vsense27))) / (2 * pi * 100e3)
let c[28] = abs(imag(i(vsense28))) / (2 * pi * 100e3)
let c[29] = abs(imag(i(vsense29))) / (2 * pi * 100e3)
let c[30] = abs(imag(i(vsense30))) / (2 * pi * 100e3)
let c[31] = abs(imag(i(vsense31))) / (2 * pi * 100e3)
let c[32] = abs(imag(i(vsense32))) / (2 * pi * 100e3)
let c[33] = abs(imag(i(vsense33))) / (2 * pi * 100e3)
let c[34] = abs(imag(i(vsense34))) / (2 * pi * 100e3)
let c[35] = abs(imag(i(vsense35))) / (2 * pi * 100e3)
let c[36] = abs(imag(i(vsense36))) / (2 * pi * 100e3)
let c[37] = abs(imag(i(vsense37))) / (2 * pi * 100e3)
let c[38] = abs(imag(i(vsense38))) / (2 * pi * 100e3)
let c[39] = abs(imag(i(vsense39))) / (2 * pi * 100e3)
let c[40] = abs(imag(i(vsense40))) / (2 * pi * 100e3)
let c[41] = abs(imag(i(vsense41))) / (2 * pi * 100e3)
let c[42] = abs(imag(i(vsense42))) / (2 * pi * 100e3)
let c[43] = abs(imag(i(vsense43))) / (2 * pi * 100e3)
let c[44] = abs(imag(i(vsense44))) / (2 * pi * 100e3)
let c[45] = abs(imag(i(vsense45))) / (2 * pi * 100e3)
let c[46] = abs(imag(i(vsense46))) / (2 * pi * 100e3)
let c[47] = abs(imag(i(vsense47))) / (2 * pi * 100e3)
let c[48] = abs(imag(i(vsense48))) / (2 * pi * 100e3)
let c[49] = abs(imag(i(vsense49))) / (2 * pi * 100e3)
let c[50] = abs(imag(i(vsense50))) / (2 * pi * 100e3)
let c[51] = abs(imag(i(vsense51))) / (2 * pi * 100e3)
let c[52] = abs(imag(i(vsense52))) / (2 * pi * 100e3)
let c[53] = abs(imag(i(vsense53))) / (2 * pi * 100e3)
let c[54] = abs(imag(i(vsense54))) / (2 * pi * 100e3)
let c[55] = abs(imag(i(vsense55))) / (2 * pi * 100e3)
let c[56] = abs(imag(i(vsense56))) / (2 * pi * 100e3)
let c[57] = abs(imag(i(vsense57))) / (2 * pi * 100e3)
let c[58] = abs(imag(i(vsense58))) / (2 * pi * 100e3)
let c[59] = abs(imag(i(vsense59))) / (2 * pi * 100e3)
let c[60] = abs(imag(i(vsense60))) / (2 * pi * 100e3)
let c[61] = abs(imag(i(vsense61))) / (2 * pi * 100e3)
let c[62] = abs(imag(i(vsense62))) / (2 * pi * 100e3)
let c[63] = abs(imag(i(vsense63))) / (2 * pi * 100e3)
let mean = mean(c)
let spread = sqrt(mean((c - mean)^2))
let unit_ff = 1e15 * mean
let sigma_pct = 100 * spread / mean
echo "mim_unit_ff = $&unit_ff"
echo "mim_unit_sigma_pct = $&sigma_pct"
.endc
.end
