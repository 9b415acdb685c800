* Lapsel convert, top on transistors: conversions back to back in one transient
* The driver adds the start, stop, clear and ctrl sources and the readout.
.param en=1 code_p=128 code_n=128
.include $ROOT/benches/top.inc
ven en_src 0 {en*vdd}
