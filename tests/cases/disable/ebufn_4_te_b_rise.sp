* egwave ebufn_4 three-state disable current, TE_B rising
* ---------------------------------------------------------------------------
* ebufn_4_te_b_rise.sp  TE_B ramp with Z held at mid-supply
* ---------------------------------------------------------------------------

.lib "{{ pdk_root }}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "{{ netlist }}"
.temp 25

.param vdd=1.8 t0=50p slew=100p
.param full={slew/0.6}

* Supplies
vpwr VPWR 0 {vdd}
vpb  VPB  0 {vdd}
vgnd VGND 0 0
vnb  VNB  0 0

* Data inputs, one cell each
va_high A_HIGH 0 {vdd}
va_low  A_LOW  0 0

* TE_B ramp, 20% to 80% in slew
vte_b TE_B 0 pwl(0 0 {t0} 0 {t0+full} {vdd})

* Cells, each output held by its own source
xhigh   A_HIGH TE_B VGND VNB VPB VPWR Z_HIGH sky130_fd_sc_hd__ebufn_4
xlow    A_LOW  TE_B VGND VNB VPB VPWR Z_LOW  sky130_fd_sc_hd__ebufn_4
vz_high Z_HIGH 0 {0.5*vdd}
vz_low  Z_LOW  0 {0.5*vdd}

.control
set wr_singlescale
set wr_vecnames
tran 0.5p 400p 0 2p
wrdata ebufn_4_te_b_rise.txt v(te_b) i(vz_high) i(vz_low)
.endc

.end
