* the kit inverter's own 0.5 fF on A and 1 fF on Y
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
C0 A VGND 0.5f
C1 Y VGND 1f
.ends
