* a slice of an extracted mixer: numbered fingers, one switch finger with
* drain and source exchanged, and the gate resistor split into three pieces
.subckt mixer LNAOUT LOP LON IFMP IFMN IREF VDD VSS
X0 OUTP GATEP COM VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.6 as=0.8 ps=5.6 w=5 l=0.15
X1 COM GATEP OUTP VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.6 as=0.8 ps=5.6 w=5 l=0.15
X2 OUTN GATEN COM VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.6 as=0.8 ps=5.6 w=5 l=0.15
X3 GMD GATE SRC VSS sky130_fd_pr__nfet_01v8 ad=2 pd=15 as=2 ps=15 w=14.5 l=0.15
X4 GATEP net_10_20_1_1 VSS sky130_fd_pr__res_high_po_0p35 l=6.5
X5 net_10_20_1_1 net_12_20_1_1 VSS sky130_fd_pr__res_high_po_0p35 l=6.5
X6 net_12_20_1_1 SWBIAS VSS sky130_fd_pr__res_high_po_0p35 l=6.63
X7 OUTP VDD VSS sky130_fd_pr__res_high_po_2p85 l=6.35
X8 PGATE net_30_5_2_2 VSS sky130_fd_pr__res_high_po_0p35 l=24.5
X9 net_30_5_2_2 GMD VSS sky130_fd_pr__res_high_po_0p35 l=24.5
C0 COM VSS 12.5f
.ends
