* Stand-in of an extracted netlist with res_xhigh_po units
* A comment that names sky130_fd_pr__res_xhigh_po_5p73 stays as it is
.subckt stand_in VDD VSS A B
X0 A B VSS sky130_fd_pr__res_xhigh_po_5p73 l=7.65
X1 B VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.2 mult=1
X2 VDD A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=1
X3 VSS VSS VSS sky130_fd_pr__res_xhigh_po_5p73 L=7.65
C0 A VSS 1.5f
.ends stand_in
