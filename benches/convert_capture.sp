* Lapsel convert, capture paths: stop pin to each latch's sampling instant
* Two copies of the stop path, each with the core's seven latches and stop wire estimate.
* In copy r every latch input rises at its own time, in copy f it falls; the driver
* searches those times (.param rise0..rise6, fall0..fall6) for the instant each latch flips.
.param t_stop=2n

* supplies
vdd vdd 0 {vdd}
vdd_drive vdd_drive 0 {vdd}
vss vss 0 0

* data edge into a latch, from a ring inverter
.subckt data_edge d vdd vss vdd_drive t=1n rising=1
vsrc src 0 pwl(0 {vdd*rising} {t} {vdd*rising} {t+50p} {vdd*(1-rising)})
xb src vss vss vdd_drive vdd_drive s sky130_fd_sc_hd__buf_2
xi s d vdd vss lapsel_ring_inv
cw d vss 1.5f
.ends data_edge

* stop path, one a copy
vstop stop_src 0 pwl(0 0 {t_stop} 0 {t_stop+50p} {vdd})
xdstop_r stop_src vss vss vdd_drive vdd_drive stop_r sky130_fd_sc_hd__buf_2
xdstop_f stop_src vss vss vdd_drive vdd_drive stop_f sky130_fd_sc_hd__buf_2
xbstop_r stop_r stop_ri vdd vss lapsel_in_buf
xbstop_f stop_f stop_fi vdd vss lapsel_in_buf
cws_r stop_ri vss 26f
cws_f stop_fi vss 26f

* rising data
xdr0 dr0 vdd vss vdd_drive data_edge t={rise0} rising=1
xdr1 dr1 vdd vss vdd_drive data_edge t={rise1} rising=1
xdr2 dr2 vdd vss vdd_drive data_edge t={rise2} rising=1
xdr3 dr3 vdd vss vdd_drive data_edge t={rise3} rising=1
xdr4 dr4 vdd vss vdd_drive data_edge t={rise4} rising=1
xdr5 dr5 vdd vss vdd_drive data_edge t={rise5} rising=1
xdr6 dr6 vdd vss vdd_drive data_edge t={rise6} rising=1
xlr0 dr0 stop_ri qr0 vdd vss lapsel_tap_latch
xlr1 dr1 stop_ri qr1 vdd vss lapsel_tap_latch
xlr2 dr2 stop_ri qr2 vdd vss lapsel_tap_latch
xlr3 dr3 stop_ri qr3 vdd vss lapsel_tap_latch
xlr4 dr4 stop_ri qr4 vdd vss lapsel_tap_latch
xlr5 dr5 stop_ri qr5 vdd vss lapsel_tap_latch
xlr6 dr6 stop_ri qr6 vdd vss lapsel_tap_latch

* falling data
xdf0 df0 vdd vss vdd_drive data_edge t={fall0} rising=0
xdf1 df1 vdd vss vdd_drive data_edge t={fall1} rising=0
xdf2 df2 vdd vss vdd_drive data_edge t={fall2} rising=0
xdf3 df3 vdd vss vdd_drive data_edge t={fall3} rising=0
xdf4 df4 vdd vss vdd_drive data_edge t={fall4} rising=0
xdf5 df5 vdd vss vdd_drive data_edge t={fall5} rising=0
xdf6 df6 vdd vss vdd_drive data_edge t={fall6} rising=0
xlf0 df0 stop_fi qf0 vdd vss lapsel_tap_latch
xlf1 df1 stop_fi qf1 vdd vss lapsel_tap_latch
xlf2 df2 stop_fi qf2 vdd vss lapsel_tap_latch
xlf3 df3 stop_fi qf3 vdd vss lapsel_tap_latch
xlf4 df4 stop_fi qf4 vdd vss lapsel_tap_latch
xlf5 df5 stop_fi qf5 vdd vss lapsel_tap_latch
xlf6 df6 stop_fi qf6 vdd vss lapsel_tap_latch

* pin loads
xqr0 qr0 vss vss vdd_drive vdd_drive qr0_b sky130_fd_sc_hd__inv_1
xqr1 qr1 vss vss vdd_drive vdd_drive qr1_b sky130_fd_sc_hd__inv_1
xqr2 qr2 vss vss vdd_drive vdd_drive qr2_b sky130_fd_sc_hd__inv_1
xqr3 qr3 vss vss vdd_drive vdd_drive qr3_b sky130_fd_sc_hd__inv_1
xqr4 qr4 vss vss vdd_drive vdd_drive qr4_b sky130_fd_sc_hd__inv_1
xqr5 qr5 vss vss vdd_drive vdd_drive qr5_b sky130_fd_sc_hd__inv_1
xqr6 qr6 vss vss vdd_drive vdd_drive qr6_b sky130_fd_sc_hd__inv_1
xqf0 qf0 vss vss vdd_drive vdd_drive qf0_b sky130_fd_sc_hd__inv_1
xqf1 qf1 vss vss vdd_drive vdd_drive qf1_b sky130_fd_sc_hd__inv_1
xqf2 qf2 vss vss vdd_drive vdd_drive qf2_b sky130_fd_sc_hd__inv_1
xqf3 qf3 vss vss vdd_drive vdd_drive qf3_b sky130_fd_sc_hd__inv_1
xqf4 qf4 vss vss vdd_drive vdd_drive qf4_b sky130_fd_sc_hd__inv_1
xqf5 qf5 vss vss vdd_drive vdd_drive qf5_b sky130_fd_sc_hd__inv_1
xqf6 qf6 vss vss vdd_drive vdd_drive qf6_b sky130_fd_sc_hd__inv_1
.tran 1p 5n 0 5p
.end
