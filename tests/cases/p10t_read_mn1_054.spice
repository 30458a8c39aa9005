* p10t on sky130A, written by scavolt.netlist from cells/p10t.sch and the sizes given to it: MN1 at 0.54 um, MN6 at 0.47 um and every other device at 0.42 um
.subckt p10t BL RBL WL WLB WLPU WLPD RWL VDD VSS
XPM3 NPU WLPU VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPM1 Q QB NPU VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3 Q QB NPD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 NPD WLPD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPM2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN5 QB Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN4 BL WL Q VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPM4 BL WLB Q VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN6 RBL RWL NRD VSS sky130_fd_pr__nfet_01v8 W=0.47 L=0.15 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
XMN1 NRD QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.54 L=0.15 nf=1 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
.ends p10t
