* toy cell schematic (hand-written): native nfet, lvt pfet, MIM cap; for the layout flow tests
.subckt toy IN OUT VDD VSS
XMN OUT IN VSS VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 nf=1 m=1
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 m=1
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
.ends
