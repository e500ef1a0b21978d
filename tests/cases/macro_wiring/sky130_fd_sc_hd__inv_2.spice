* hand-written kit inverter: 0.5 fF on Y and 0.2 fF on A
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
Cw0 Y VGND 0.5f
Cw1 A VNB 0.2f
.ends sky130_fd_sc_hd__inv_2
