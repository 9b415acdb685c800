* Lapsel supply ramp with en low: the ring must come up at rest in both modes
.param ctrl=0 code_p=128 code_n=128
.include $ROOT/benches/top.inc
vstart start_src 0 0
vstop stop_src 0 0
ven en_src 0 0
vclear clear_src 0 0
vctrl ctrl_src 0 pwl(0 0 {t_ramp} {ctrl*vdd})
.tran 10p 160n 0 50p

.control
set num_threads=1
save v(vdd) v(xdut.xcore.t0) v(xdut.xcore.t1) v(xdut.xcore.t2) v(xdut.xcore.t3) v(xdut.xcore.t4) v(xdut.xcore.t5) v(xdut.xcore.t6)
alterparam ramp=1
set wrong = 0

* full-loop mode, then measurement mode
foreach mode 0 1
  alterparam ctrl=$mode
  reset
  run
  let supply = v(vdd)[length(v(vdd)) - 1]
  let rest = 1
  let found = $wrong
  foreach node t0 t1 t2 t3 t4 t5 t6
    meas tran top max v(xdut.xcore.$node) from=120n to=160n
    meas tran bottom min v(xdut.xcore.$node) from=120n to=160n
    * a node is wrong if it moves, or rests away from its rail (t0 high, then alternating)
    if top - bottom gt 0.1*supply
      let found = found + 1
    else
      if rest = 1
        if bottom lt 0.9*supply
          let found = found + 1
        end
      else
        if top gt 0.1*supply
          let found = found + 1
        end
      end
    end
    let rest = 1 - rest
  end
  * each run is its own plot, so the count travels as a variable
  set wrong = "$&found"
  destroy all
end
echo "wrong_nodes = $wrong"
.endc
.end
