* extracted_fingers, written in the form that Magic extracts, for tests/test_netlist.py
* Four fingers of one pair device, one of them with drain and source swapped, a shorted
* dummy, a finger of another length, two resistor units in series and two in parallel,
* two MiM units in parallel, and wiring capacitors written in both orders.
.subckt extracted_fingers vdd vss inp out tail
X0 out inp tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=1.16 ps=9.16
+ w=2 l=1
X1 tail inp out vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.58 w=2 l=1
X2 out inp tail vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=9.16 as=0.58 ps=4.58 w=2 l=1
X3 out inp tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=4.58 w=2 l=1
X4 out vss out vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=1
X5 out inp tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X6 vdd mid vss sky130_fd_pr__res_high_po_1p41 l=24.85
X7 mid out vss sky130_fd_pr__res_high_po_1p41 l=24.85
X8 tail vss vss sky130_fd_pr__res_high_po_1p41 l=24.85
X9 tail vss vss sky130_fd_pr__res_high_po_1p41 l=24.85
X10 out vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X11 out vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
Cw0 out inp 1.5f
Cw1 inp out 2.5e-15
Cw2 tail vss 0.3f
.ends
