* omn_branch: the band-0 bank with its switches' p-well junctions
* Magic extracts neither junction of a deep n-well, so the p-well to deep n-well junction of each
* switch sits here, at the drawn wells' area and perimeter. The deep n-well to substrate
* capacitance comes from the extraction, and from flow/wire_loads.tcl in the schematic that runs
* with SCHEMATIC=1; sign-off's schematic bank runs without it.
.subckt omn_branch BK CTL SB VDD VSSPA
Xbank BK CTL SB VDD VSSPA pw1 dnw1 pw2 dnw2 omn_bank
* p-well inside each deep n-well's tap ring, as drawn by layout/core.tcl: 28.94 x 26.24 um
* flow/fold.tcl leaves Magic's fixed p-well to deep n-well capacitor (about 95 fF a switch) out of
* the folded bank, so these cards alone carry the junction, with its bias and the kit's corners.
XJ1 pw1 dnw1 sw_pw2dn area=759 perim=110
XJ2 pw2 dnw2 sw_pw2dn area=759 perim=110
.ends omn_branch
