* Lapsel power: ring running in measurement mode, codes 128, 20 ns average
.param ctrl=1 en=1 code_p=128 code_n=128
.include $ROOT/benches/top.inc
vstart start_src 0 pwl(0 0 3n 0 3.05n {vdd})
vstop stop_src 0 0
vctrl ctrl_src 0 {ctrl*vdd}
ven en_src 0 {en*vdd}
* counter counting, as in a conversion; it wraps harmlessly
vclear clear_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
.tran 1p 25n 0 5p

.control
set num_threads=1
save v(vdd) i(vdd) i(vdd_tap) i(vdd_count) i(vdd_bias)
run
meas tran i_ring avg i(vdd) from=5n to=25n
meas tran i_tap avg i(vdd_tap) from=5n to=25n
meas tran i_count avg i(vdd_count) from=5n to=25n
meas tran i_bias avg i(vdd_bias) from=5n to=25n
let supply = v(vdd)[0]
* source currents flow out of the positive node, so they read negative
let ring_uw = -i_ring*supply*1e6
let tap_uw = -i_tap*supply*1e6
let count_uw = -i_count*supply*1e6
let bias_uw = -i_bias*supply*1e6
let average_mw = (ring_uw + tap_uw + count_uw + bias_uw)/1000
echo "average_mw = $&average_mw"
echo "ring_uw = $&ring_uw"
echo "tap_uw = $&tap_uw"
echo "count_uw = $&count_uw"
echo "bias_uw = $&bias_uw"
.endc
.end
