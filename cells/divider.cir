* Feedback divider, 1:3, four equal units of two series halves each, common centroid with a dummy at each end
.subckt divider VOUT FB_TAP VSS
XRT1 VOUT TOP_MID VSS sky130_fd_pr__res_high_po_5p73 L=33.36 mult=1 $ top unit, first half (place 3 of the row D B B T B B T B B D); 5.73 um, the widest res_high_po, for the least mismatch; 33.36 um rather than 34 because a split unit has two more heads, so 1.96 kOhm a half at tt, 15.7 kOhm and 76 uA in all
XRT2 TOP_MID FB_TAP VSS sky130_fd_pr__res_high_po_5p73 L=33.36 mult=1 $ top unit, second half (place 6), so its centroid sits on the lower units' at 4.5
XRB1 FB_TAP LOW1 VSS sky130_fd_pr__res_high_po_5p73 L=33.36 mult=1 $ lower units' halves from the tap down, same half (place 7)
XRB2 LOW1 LOW2 VSS sky130_fd_pr__res_high_po_5p73 L=33.36 mult=1 $ same half (place 8)
XRB3 LOW2 LOW3 VSS sky130_fd_pr__res_high_po_5p73 L=33.36 mult=1 $ same half (place 5)
XRB4 LOW3 LOW4 VSS sky130_fd_pr__res_high_po_5p73 L=33.36 mult=1 $ same half (place 4)
XRB5 LOW4 LOW5 VSS sky130_fd_pr__res_high_po_5p73 L=33.36 mult=1 $ same half (place 2)
XRB6 LOW5 VSS VSS sky130_fd_pr__res_high_po_5p73 L=33.36 mult=1 $ same half (place 1)
XRD1 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 L=33.36 mult=1 $ dummy at place 0, so the outer halves see poly on both sides like the inner ones
XRD2 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 L=33.36 mult=1 $ dummy at place 9
.ends
