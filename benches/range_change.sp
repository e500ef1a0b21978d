narzcd settling after a range change, fixed overdrive, every change between the three ranges
.include ../spice/narzcd.spice
vdd vdd 0 {vdd}
iref vdd ibias 10u

* inputs through 1 kOhm, INM held at the common mode
vinp sp 0 dc {vcm}
rinp sp inp 1k
vinm sm 0 {vcm}
rinm sm inm 1k

* range pins with 1 ns edges, waveforms set in the control block; no hysteresis code
vfast fast 0 pwl(0 0 1 0)
vdcm dcm 0 pwl(0 0 1 0)

xdut vdd 0 inp inm fast dcm 0 0 ibias out narzcd
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_4
.csparam vddv={vdd}
.csparam vcmv={vcm}
.csparam overdrivev={overdrive}

.control
set num_threads=1
.include range_change.ctl
.endc
.end
