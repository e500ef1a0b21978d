* inputs through 1 kOhm, INM held at the common mode
rinp sp inp 1k
rinm sm inm 1k
vinm sm 0 {vcm}

* static range pin driven from the supply it shares with the controller
bfast fast 0 v={fast}*v(vdd)

xdut vdd 0 inp inm fast ibias out narzcd
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_4
