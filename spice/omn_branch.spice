* omn_branch: the band-0 bank with its switches' p-well junctions
* Magic extracts neither junction of a deep n-well, so the p-well to deep n-well junction of each
* switch sits here, at the drawn wells' area and perimeter. The deep n-well to substrate
* capacitance comes from the extraction only: the schematic bank runs without it.
.subckt omn_branch BK CTL SB VDD VSSPA
Xbank BK CTL SB VDD VSSPA pw1 dnw1 pw2 dnw2 omn_bank
* p-well around 4 rows of 55 fingers with taps, 26.2 x 26.5 um
XJ1 pw1 dnw1 sw_pw2dn area=694 perim=105
XJ2 pw2 dnw2 sw_pw2dn area=694 perim=105
.ends omn_branch
