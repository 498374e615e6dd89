* ---------------------------------------------------------------------------
* linear_cap.spice  linear input capacitor with an ideal inverter
* ---------------------------------------------------------------------------

* Same name and port order as the kit cell, so the flow treats it as clkinv_8.
* A sees only C1, because the B-source draws no current from its controls.
.subckt sky130_fd_sc_hd__clkinv_8 A VGND VNB VPB VPWR Y
C1 A VGND 10f
B1 drive VGND V = V(VPWR) - V(A)
R1 drive Y 1k
C2 Y VGND 1f
.ends
