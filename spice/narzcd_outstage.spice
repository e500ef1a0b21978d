.subckt narzcd_outstage VDD VSS X PB3 XB
* junctions: ad = as = ceil(nf/2)*(w/nf)*0.29, pd = ps = 2*ceil(nf/2)*(w/nf + 0.29)

* pull-up from PB3 at k = 1/8 of the second-stage tail (14.5 uA fast, 1 uA low-power)
* short channel for a small drain on XB; w is set for k at tt, since l differs from the tail's
XMP XB PB3 VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58

* 2k times one mirror device, one finger at the mirror's width and length, so it
* sinks the pull-up current where X equals the mirror's diode voltage
XMN XB X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends narzcd_outstage
