* Lapsel convert, block delays: the ring unrolled three loops in each mode
* Every node carries what it carries in the core: a tap latch (transparent) with its pin load,
* the core's wire estimate, and at t6 the A1 input of the OR-NAND it does not drive here.

* node load as in the core
.subckt node_load n vdd vss wire=1.5f
xl n vss q vdd vss lapsel_tap_latch
xq q vss vss vdd vdd qb sky130_fd_sc_hd__inv_1
cw n vss {wire}
.ends node_load

* supplies
vdd vdd 0 {vdd}
vdd_drive vdd_drive 0 {vdd}
vss vss 0 0

* bias at codes 128, its own reference and DACs
vcode_hi code_hi_src 0 {vdd}
vcode_lo code_lo_src 0 0
xdhi code_hi_src vss vss vdd_drive vdd_drive code_hi sky130_fd_sc_hd__buf_2
xdlo code_lo_src vss vss vdd_drive vdd_drive code_lo sky130_fd_sc_hd__buf_2
xref vdd pbias nbias vdd vss lapsel_reference
xdacp code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_hi vdd nbias vbp vdd vss lapsel_dac_p
xdacn code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_hi vdd pbias vbn vdd vss lapsel_dac_n

* start path
vstart start_src 0 pwl(0 0 1n 0 1.05n {vdd})
xdstart start_src vss vss vdd_drive vdd_drive start sky130_fd_sc_hd__buf_2
xbstart start start_i vdd vss lapsel_in_buf

* measurement mode: e0 and e1 once, then e2 to e6 three times
xm0 vdd vdd start_i m0 vdd vss lapsel_ornand lg=0.15
xm1 m0 m1 vbp vbn vdd vss lapsel_dtc_inv
xm2a vdd vss m1 m2a vdd vss lapsel_ornand lg=0.16
xm3a m2a m3a vdd vss lapsel_ring_inv
xm4a m3a m4a vdd vss lapsel_ring_inv
xm5a m4a m5a vdd vss lapsel_ring_inv
xm6a m5a m6a vdd vss lapsel_ring_inv
xm2b m6a vss vdd m2b vdd vss lapsel_ornand lg=0.16
xm3b m2b m3b vdd vss lapsel_ring_inv
xm4b m3b m4b vdd vss lapsel_ring_inv
xm5b m4b m5b vdd vss lapsel_ring_inv
xm6b m5b m6b vdd vss lapsel_ring_inv
xm2c m6b vss vdd m2c vdd vss lapsel_ornand lg=0.16
xm3c m2c m3c vdd vss lapsel_ring_inv
xm4c m3c m4c vdd vss lapsel_ring_inv
xm5c m4c m5c vdd vss lapsel_ring_inv
xm6c m5c m6c vdd vss lapsel_ring_inv
xm2d m6c vss vdd m2d vdd vss lapsel_ornand lg=0.16
* e0's A1 on every t6, output held by ctrl
xmd6a m6a vdd vdd md6a vdd vss lapsel_ornand lg=0.15
xmd6b m6b vdd vdd md6b vdd vss lapsel_ornand lg=0.15
xmd6c m6c vdd vdd md6c vdd vss lapsel_ornand lg=0.15
xlm0 m0 vdd vss node_load
xlm1 m1 vdd vss node_load
xlm2a m2a vdd vss node_load
xlm3a m3a vdd vss node_load
xlm4a m4a vdd vss node_load
xlm5a m5a vdd vss node_load
xlm6a m6a vdd vss node_load wire=3f
xlm2b m2b vdd vss node_load
xlm3b m3b vdd vss node_load
xlm4b m4b vdd vss node_load
xlm5b m5b vdd vss node_load
xlm6b m6b vdd vss node_load wire=3f
xlm2c m2c vdd vss node_load
xlm3c m3c vdd vss node_load
xlm4c m4c vdd vss node_load
xlm5c m5c vdd vss node_load
xlm6c m6c vdd vss node_load wire=3f
xlm2d m2d vdd vss node_load

* full-loop mode: e0 to e6 three times
xf0a vdd vss start_i f0a vdd vss lapsel_ornand lg=0.15
xf1a f0a f1a vbp vbn vdd vss lapsel_dtc_inv
xf2a vdd vdd f1a f2a vdd vss lapsel_ornand lg=0.16
xf3a f2a f3a vdd vss lapsel_ring_inv
xf4a f3a f4a vdd vss lapsel_ring_inv
xf5a f4a f5a vdd vss lapsel_ring_inv
xf6a f5a f6a vdd vss lapsel_ring_inv
xf0b f6a vss vdd f0b vdd vss lapsel_ornand lg=0.15
xf1b f0b f1b vbp vbn vdd vss lapsel_dtc_inv
xf2b vss vdd f1b f2b vdd vss lapsel_ornand lg=0.16
xf3b f2b f3b vdd vss lapsel_ring_inv
xf4b f3b f4b vdd vss lapsel_ring_inv
xf5b f4b f5b vdd vss lapsel_ring_inv
xf6b f5b f6b vdd vss lapsel_ring_inv
xf0c f6b vss vdd f0c vdd vss lapsel_ornand lg=0.15
xf1c f0c f1c vbp vbn vdd vss lapsel_dtc_inv
xf2c vdd vdd f1c f2c vdd vss lapsel_ornand lg=0.16
xf3c f2c f3c vdd vss lapsel_ring_inv
xf4c f3c f4c vdd vss lapsel_ring_inv
xf5c f4c f5c vdd vss lapsel_ring_inv
xf6c f5c f6c vdd vss lapsel_ring_inv
xf0d f6c vss vdd f0d vdd vss lapsel_ornand lg=0.15
* e2's A1 on every t6, output held by ctrl_b
xfd6a f6a vdd vss fd6a vdd vss lapsel_ornand lg=0.16
xfd6b f6b vdd vss fd6b vdd vss lapsel_ornand lg=0.16
xfd6c f6c vdd vss fd6c vdd vss lapsel_ornand lg=0.16
xlf0a f0a vdd vss node_load
xlf1a f1a vdd vss node_load
xlf2a f2a vdd vss node_load
xlf3a f3a vdd vss node_load
xlf4a f4a vdd vss node_load
xlf5a f5a vdd vss node_load
xlf6a f6a vdd vss node_load wire=3f
xlf0b f0b vdd vss node_load
xlf1b f1b vdd vss node_load
xlf2b f2b vdd vss node_load
xlf3b f3b vdd vss node_load
xlf4b f4b vdd vss node_load
xlf5b f5b vdd vss node_load
xlf6b f6b vdd vss node_load wire=3f
xlf0c f0c vdd vss node_load
xlf1c f1c vdd vss node_load
xlf2c f2c vdd vss node_load
xlf3c f3c vdd vss node_load
xlf4c f4c vdd vss node_load
xlf5c f5c vdd vss node_load
xlf6c f6c vdd vss node_load wire=3f
xlf0d f0d vdd vss node_load
.tran 1p 8n 0 5p
.end
