* omn_branch: the band-0 bank with its switches' well junctions
* Magic extracts neither junction of a deep n-well as a device, so both junctions of each switch
* sit here as the kit's cards at the drawn areas and perimeters. flow/fold.tcl leaves Magic's fixed
* well capacitors (about 95 fF p-well to deep n-well and 115 fF deep n-well to substrate a switch)
* out of the folded bank, so the schematic and the extracted bank carry the same junctions, with
* their bias and the kit's corners.
.subckt omn_branch BK CTL SB VDD VSSPA
Xbank BK CTL SB VDD VSSPA pw1 dnw1 pw2 dnw2 omn_bank
* p-well inside each deep n-well's tap ring, as drawn by layout/core.tcl: 28.94 x 26.24 um
XJ1 pw1 dnw1 sw_pw2dn area=759 perim=110
XJ2 pw2 dnw2 sw_pw2dn area=759 perim=110
* deep n-well with its n-well ring, outer edge 31.8 x 29.1 um
XJD1 VSSPA dnw1 sky130_fd_pr__model__parasitic__diode_ps2dn area=925 perim=122
XJD2 VSSPA dnw2 sky130_fd_pr__model__parasitic__diode_ps2dn area=925 perim=122
.ends omn_branch
