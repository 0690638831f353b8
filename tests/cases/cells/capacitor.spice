* Made-up cell whose input is 1.5 fF to ground and 0.5 fF to the supply, for the pin capacitance bench
.subckt test_cap A VGND VNB VPB VPWR Y
C1 A VGND 1.5f
C2 A VPWR 0.5f
R1 Y VGND 1k
.ends
