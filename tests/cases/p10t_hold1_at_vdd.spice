* p10t on sky130A, written by scavolt.netlist from cells/p10t.sch and the sizes given to it: a point of the search space whose state holding 1 sits against VDD at ss in the equations
.subckt p10t BL RBL WL WLB WLPU WLPD RWL VDD VSS
XPM3 NPU WLPU VDD VDD sky130_fd_pr__pfet_01v8 W=0.49 L=0.15 nf=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56
XPM1 Q QB NPU VDD sky130_fd_pr__pfet_01v8 W=1.21 L=0.15 nf=1 ad=0.3509 as=0.3509 pd=3 ps=3
XMN3 Q QB NPD VSS sky130_fd_pr__nfet_01v8 W=0.43 L=0.15 nf=1 ad=0.1247 as=0.1247 pd=1.44 ps=1.44
XMN2 NPD WLPD VSS VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.15 nf=1 ad=0.16675 as=0.16675 pd=1.73 ps=1.73
XPM2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 W=1.175 L=0.15 nf=1 ad=0.34075 as=0.34075 pd=2.93 ps=2.93
XMN5 QB Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.925 L=0.15 nf=1 ad=0.26825 as=0.26825 pd=2.43 ps=2.43
XMN4 BL WL Q VSS sky130_fd_pr__nfet_01v8 W=1.12 L=0.15 nf=1 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
XPM4 BL WLB Q VDD sky130_fd_pr__pfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XMN6 RBL RWL NRD VSS sky130_fd_pr__nfet_01v8 W=0.79 L=0.15 nf=1 ad=0.2291 as=0.2291 pd=2.16 ps=2.16
XMN1 NRD QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends p10t
