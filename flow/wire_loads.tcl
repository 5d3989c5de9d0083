# Estimated wire loads of the drawn cells' schematics
# One row a capacitor: cell, name, node, node, value, what it stands for. The values are the
# folded extraction's (build/folded/pwr.spice and omn_bank.spice of commit c563ffd, capacitors
# Cw4, Cw36 to Cw41, Cw11 and Cw16), to 0.1 fF. A node xs1_gi is node gi inside instance xs1,
# which flow/annotate.tcl flattens into the cell, as the extraction names it. The deep n-wells'
# capacitance to the substrate is no wire's, but the schematic lacks it and it sets how the off
# stack shares its voltage, so it is estimated here too.
set wire_loads {
    pwr      Cw_d_mid   D      MID 188.9f "cascode drain to mid node, most of it in the 5 V devices' fingers and metal 2 straps"
    omn_bank Cw_xs1_ds  n1     n2  246.7f "across switch xs1, drain to source"
    omn_bank Cw_xs2_ds  n2     n3  246.8f "across switch xs2, drain to source"
    omn_bank Cw_xs1_gd  xs1_gi n1  33.3f  "switch xs1, gate to drain"
    omn_bank Cw_xs1_gs  xs1_gi n2  32.4f  "switch xs1, gate to source"
    omn_bank Cw_xs2_gd  xs2_gi n2  32.4f  "switch xs2, gate to drain"
    omn_bank Cw_xs2_gs  xs2_gi n3  33.3f  "switch xs2, gate to source"
    omn_bank Cw_dnw1    DNW1   VSSPA 115.3f "deep n-well of switch xs1 to the substrate"
    omn_bank Cw_dnw2    DNW2   VSSPA 115.4f "deep n-well of switch xs2 to the substrate"
}
