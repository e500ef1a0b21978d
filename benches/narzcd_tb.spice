* range and code default to the fast or low-power range without hysteresis; a row's own values come later
.param dcm=0 hys=0

* inputs through 1 kOhm, INM held at the common mode
rinp sp inp 1k
rinm sm inm 1k
vinm sm 0 {vcm}

* static pins driven from the supply they share with the controller
bfast fast 0 v={fast}*v(vdd)
bdcm dcm 0 v={dcm}*v(vdd)
bhys1 hys1 0 v={floor(hys/2)}*v(vdd)
bhys0 hys0 0 v={(hys - 2*floor(hys/2))}*v(vdd)

xdut vdd 0 inp inm fast dcm hys1 hys0 ibias out narzcd
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_4
