.subckt narzcd_bias VDD VSS IBIAS FAST DCM PB1 PB2 PB3
* junctions: nf = 1, 0.29 um diffusion at each end, ad = as = 0.29 w, pd = ps = 2 (w + 0.29)

* reference diode, 30 units of 1/3 uA
* every mirror device is the same w = 2 l = 4 unit repeated with m, so all legs share one model bin.
* mult follows m to scale the mismatch draw.
XMREF IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 m=30 mult=30 ad=0.58 as=0.58 pd=4.58 ps=4.58

* range switches on the drain side, w = 1 l = 0.5 for under 20 mV of drop at ss_cold and low leakage hot.
* A fast or low-power leg has a second switch on DCMB in series, so that DCM wins whatever FAST is.

* pb1 leg, 5 uA fast, 2 uA low, 2/3 uA discontinuous
XM1F PB1F IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 m=15 mult=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1F PB1 FAST N1F VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE1F N1F DCMB PB1F VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1L PB1L IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1L PB1 FASTB N1L VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE1L N1L DCMB PB1L VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1D PB1D IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1D PB1 DCM PB1D VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pb2 leg, 5 uA fast, 4/3 uA low for gm R under 0.7 in the low-power range, none discontinuous
XM2F PB2F IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 m=15 mult=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2F PB2 FAST N2F VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE2F N2F DCMB PB2F VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2L PB2L IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2L PB2 FASTB N2L VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE2L N2L DCMB PB2L VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cell off in the discontinuous range: PB2 pulled to VDD, so its sources carry nothing
XP2 PB2 DCMB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pb3 leg, 5 uA fast, 1/3 uA low, 1/6 uA discontinuous from two units in series
XM3F PB3F IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 m=15 mult=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3F PB3 FAST N3F VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE3F N3F DCMB PB3F VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3L PB3L IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3L PB3 FASTB N3L VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE3L N3L DCMB PB3L VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3D PB3S IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3E PB3D IBIAS PB3S VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3D PB3 DCM PB3D VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos diodes, 10 um fingers like every source they feed
* pb1 and pb2 are trimmed to 9.7 um because their sources sit at 0.3 to 0.35 V of vsd, well below the diode vsg
XD1 PB1 PB1 VDD VDD sky130_fd_pr__pfet_01v8 w=9.7 l=1 nf=1 ad=2.813 as=2.813 pd=19.98 ps=19.98
XD2 PB2 PB2 VDD VDD sky130_fd_pr__pfet_01v8 w=9.7 l=1 nf=1 ad=2.813 as=2.813 pd=19.98 ps=19.98
XD3 PB3 PB3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* range inverters, long channels for low leakage
XINVP FASTB FAST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINVN FASTB FAST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDINVP DCMB DCM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDINVN DCMB DCM VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends narzcd_bias
