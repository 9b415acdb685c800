* Lapsel bias reference and starve DACs
.option num_threads=1

* supplies
* Each block has its own source so that its current can be read.
vdd vdd 0 {vdd}
vss vss 0 0
vref vdd_ref 0 {vdd}
vdacn vdd_dacn 0 {vdd}
vdacp vdd_dacp 0 {vdd}

* stimulus
* en rises at 2 us. Codes run 128, 0 at 6 us, 255 at 9 us and 0 again at 12 us.
ven en_in 0 pwl(0 0 2u 0 2.00005u {vdd})
vmsb msb_in 0 pwl(0 {vdd} 6u {vdd} 6.00005u 0 9u 0 9.00005u {vdd} 12u {vdd} 12.00005u 0)
vlsb lsb_in 0 pwl(0 0 9u 0 9.00005u {vdd} 12u {vdd} 12.00005u 0)

xbufen en_in vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xbufn0 lsb_in vss vss vdd vdd cn0 sky130_fd_sc_hd__buf_2
xbufn1 lsb_in vss vss vdd vdd cn1 sky130_fd_sc_hd__buf_2
xbufn2 lsb_in vss vss vdd vdd cn2 sky130_fd_sc_hd__buf_2
xbufn3 lsb_in vss vss vdd vdd cn3 sky130_fd_sc_hd__buf_2
xbufn4 lsb_in vss vss vdd vdd cn4 sky130_fd_sc_hd__buf_2
xbufn5 lsb_in vss vss vdd vdd cn5 sky130_fd_sc_hd__buf_2
xbufn6 lsb_in vss vss vdd vdd cn6 sky130_fd_sc_hd__buf_2
xbufn7 msb_in vss vss vdd vdd cn7 sky130_fd_sc_hd__buf_2
xbufp0 lsb_in vss vss vdd vdd cp0 sky130_fd_sc_hd__buf_2
xbufp1 lsb_in vss vss vdd vdd cp1 sky130_fd_sc_hd__buf_2
xbufp2 lsb_in vss vss vdd vdd cp2 sky130_fd_sc_hd__buf_2
xbufp3 lsb_in vss vss vdd vdd cp3 sky130_fd_sc_hd__buf_2
xbufp4 lsb_in vss vss vdd vdd cp4 sky130_fd_sc_hd__buf_2
xbufp5 lsb_in vss vss vdd vdd cp5 sky130_fd_sc_hd__buf_2
xbufp6 lsb_in vss vss vdd vdd cp6 sky130_fd_sc_hd__buf_2
xbufp7 msb_in vss vss vdd vdd cp7 sky130_fd_sc_hd__buf_2

* blocks
xref en pbias nbias vdd_ref vss lapsel_reference
xdacn cn0 cn1 cn2 cn3 cn4 cn5 cn6 cn7 en pbias vbn vdd_dacn vss lapsel_dac_n
xdacp cp0 cp1 cp2 cp3 cp4 cp5 cp6 cp7 en nbias vbp vdd_dacp vss lapsel_dac_p

* DTC starve gates as loads
xstn vss vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 m=6 mult=6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.0 m=7 mult=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
* wire to the DTC, estimated
cwn vbn vss 5f
cwp vbp vss 5f

* 0.5 ns steps: the settling times are read to 0.5 ns against limits of 500 ns and more
.tran 0.5n 15u

.control
run

let iref = -i(vref)
let idacn = -i(vdacn)
let idacp = -i(vdacp)
let iblocks = iref + idacn + idacp

* en low
meas tran vdd_v avg v(vdd) from=1.5u to=2u
meas tran vbn_off avg v(vbn) from=1.5u to=2u
meas tran vbp_off avg v(vbp) from=1.5u to=2u
meas tran idd_off avg iblocks from=1.5u to=2u

* codes 128, 0 and 255
meas tran iref_128 avg iref from=5.8u to=6u
meas tran in_128 avg idacn from=5.8u to=6u
meas tran ip_128 avg idacp from=5.8u to=6u
meas tran in_0 avg idacn from=8.8u to=9u
meas tran ip_0 avg idacp from=8.8u to=9u
meas tran in_255 avg idacn from=11.8u to=12u
meas tran ip_255 avg idacp from=11.8u to=12u
meas tran vbn_255 avg v(vbn) from=11.8u to=12u
meas tran vbp_255 avg v(vbp) from=11.8u to=12u

* final values for settling
meas tran vbn_en avg v(vbn) from=5.9u to=6u
meas tran vbp_en avg v(vbp) from=5.9u to=6u
meas tran vbn_up avg v(vbn) from=11.9u to=12u
meas tran vbp_up avg v(vbp) from=11.9u to=12u
meas tran vbn_down avg v(vbn) from=14.9u to=15u
meas tran vbp_down avg v(vbp) from=14.9u to=15u

* Settling is the last time a node is more than 2 mV from its final value, counted from the edge.
let tol = 2m
let win = (time gt 2u) * (time lt 6u)
let settle_en_n = vecmax(win * (time - 2u) * (abs(v(vbn) - vbn_en) gt tol))
let settle_en_p = vecmax(win * (time - 2u) * (abs(v(vbp) - vbp_en) gt tol))
let win = (time gt 9u) * (time lt 12u)
let settle_up_n = vecmax(win * (time - 9u) * (abs(v(vbn) - vbn_up) gt tol))
let settle_up_p = vecmax(win * (time - 9u) * (abs(v(vbp) - vbp_up) gt tol))
let win = (time gt 12u) * (time lt 15u)
let settle_down_n = vecmax(win * (time - 12u) * (abs(v(vbn) - vbn_down) gt tol))
let settle_down_p = vecmax(win * (time - 12u) * (abs(v(vbp) - vbp_down) gt tol))

let settle_en = settle_en_n
if settle_en_p gt settle_en
  let settle_en = settle_en_p
end
let settle_code = settle_up_n
if settle_up_p gt settle_code
  let settle_code = settle_up_p
end
if settle_down_n gt settle_code
  let settle_code = settle_down_n
end
if settle_down_p gt settle_code
  let settle_code = settle_down_p
end

let ratio_n = in_255 / in_0
let ratio_p = ip_255 / ip_0
let ratio_err = abs(ratio_n / 3 - 1)
if abs(ratio_p / 3 - 1) gt ratio_err
  let ratio_err = abs(ratio_p / 3 - 1)
end

let iu_n = in_128 / 511
let iu_p = ip_128 / 511
let power = vdd_v * (iref_128 + in_128 + ip_128)

let out = iu_n * 1e9
echo "iu_n_na = $&out"
let out = iu_p * 1e9
echo "iu_p_na = $&out"
let out = (iu_n + iu_p) * 0.5e9
echo "iu_na = $&out"
let out = iref_128 * 1e6
echo "iref_ua = $&out"
let out = in_0 * 1e6
echo "idac_n_0_ua = $&out"
let out = in_128 * 1e6
echo "idac_n_128_ua = $&out"
let out = in_255 * 1e6
echo "idac_n_255_ua = $&out"
let out = ip_0 * 1e6
echo "idac_p_0_ua = $&out"
let out = ip_128 * 1e6
echo "idac_p_128_ua = $&out"
let out = ip_255 * 1e6
echo "idac_p_255_ua = $&out"
echo "ratio_n = $&ratio_n"
echo "ratio_p = $&ratio_p"
let out = ratio_err * 100
echo "ratio_err_pct = $&out"
let out = vbn_en * 1e3
echo "vbn_128_mv = $&out"
let out = (vdd_v - vbp_en) * 1e3
echo "vsg_p_128_mv = $&out"
let out = vbp_en * 1e3
echo "vbp_128_mv = $&out"
let out = (vdd_v - vbn_255) * 1e3
echo "headroom_n_mv = $&out"
let out = vbp_255 * 1e3
echo "headroom_p_mv = $&out"
let out = power * 1e6
echo "power_uw = $&out"
let out = settle_en_n * 1e9
echo "settle_en_n_ns = $&out"
let out = settle_en_p * 1e9
echo "settle_en_p_ns = $&out"
let out = settle_en * 1e9
echo "settle_en_ns = $&out"
let out = settle_up_n * 1e9
echo "settle_up_n_ns = $&out"
let out = settle_up_p * 1e9
echo "settle_up_p_ns = $&out"
let out = settle_down_n * 1e9
echo "settle_down_n_ns = $&out"
let out = settle_down_p * 1e9
echo "settle_down_p_ns = $&out"
let out = settle_code * 1e9
echo "settle_code_ns = $&out"
let out = abs(vdd_v - vbn_off) * 1e3
echo "vbn_off_mv = $&out"
let out = abs(vbp_off) * 1e3
echo "vbp_off_mv = $&out"
let out = idd_off * 1e9
echo "idd_off_na = $&out"
.endc
.end
