narzcd settling and READY after a range change, narzcd_ctrl in Icarus driving the static pins
.include ../spice/narzcd.spice
vdd vdd 0 {vdd}
iref vdd ibias 10u

* inputs through 1 kOhm, INM held at the common mode
vinp sp 0 dc {vcm}
rinp sp inp 1k
vinm sm 0 {vcm}
rinm sm inm 1k

* static pins: a series source set by the trip search, 0 V under the controller's bridges
* the drive side rests on 1 MOhm until the bridges join the circuit for the transient
vfast fast fast_drive 0
vdcm dcm dcm_drive 0
vhys1 hys1 hys1_drive 0
vhys0 hys0 hys0_drive 0
rfast fast_drive 0 1meg
rdcm dcm_drive 0 1meg
rhys1 hys1_drive 0 1meg
rhys0 hys0_drive 0 1meg

xdut vdd 0 inp inm fast dcm hys1 hys0 ibias out narzcd
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_4
.csparam vddv={vdd}
.csparam vcmv={vcm}
.csparam overdrivev={overdrive}

.control
set num_threads=1
.include range_change.ctl
.endc
.end
