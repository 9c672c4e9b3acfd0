* Feedback divider, 1:3, four equal units with a dummy at each end
.subckt divider VOUT FB_TAP VSS
XRT VOUT FB_TAP VSS sky130_fd_pr__res_high_po_5p73 L=68 mult=1 $ top unit, 5.73 x 68 um for ratio matching (390 um2) and about 3.9 kOhm, so 15.6 kOhm and 77 uA in all
XRB1 FB_TAP MID1 VSS sky130_fd_pr__res_high_po_5p73 L=68 mult=1 $ same unit, one of three below the tap
XRB2 MID1 MID2 VSS sky130_fd_pr__res_high_po_5p73 L=68 mult=1 $ same unit
XRB3 MID2 VSS VSS sky130_fd_pr__res_high_po_5p73 L=68 mult=1 $ same unit
XRD1 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 L=68 mult=1 $ dummy, keeps the outer units' surroundings equal
XRD2 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 L=68 mult=1 $ dummy
.ends
