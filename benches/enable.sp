* Lapsel enable: en falls with the ring running, then start falls; the ring must rest
* With en low the DTC starve gates sit at their on rails, so t1 still falls after start does.
.param ctrl=1 code_p=128 code_n=128
.include $ROOT/benches/top.inc
vstart start_src 0 pwl(0 0 2n 0 2.05n {vdd} 10n {vdd} 10.05n 0)
ven en_src 0 pwl(0 {vdd} 9n {vdd} 9.05n 0)
vstop stop_src 0 0
vctrl ctrl_src 0 {ctrl*vdd}
vclear clear_src 0 {vdd}
.tran 1p 20n 0 5p

.control
set num_threads=1
save v(vdd) v(xdut.xcore.t1) v(xdut.xcore.t2) v(xdut.xcore.t3) v(xdut.xcore.t4) v(xdut.xcore.t5) v(xdut.xcore.t6) v(xdut.vbn) v(xdut.vbp)
run
let half = v(vdd)[0]/2

* nodes still swinging 3 ns after start fell
let moving = 0
foreach node t2 t3 t4 t5 t6
  meas tran top max v(xdut.xcore.$node) from=13n to=20n
  meas tran bottom min v(xdut.xcore.$node) from=13n to=20n
  if top - bottom gt half
    let moving = moving + 1
  end
end
meas tran t1_end find v(xdut.xcore.t1) at=20n
meas tran vbn_off find v(xdut.vbn) at=20n
meas tran vbp_off find v(xdut.vbp) at=20n
let t1_low = t1_end lt half
echo "moving_nodes = $&moving"
echo "t1_low = $&t1_low"
echo "vbn_off_v = $&vbn_off"
echo "vbp_off_v = $&vbp_off"
.endc
.end
