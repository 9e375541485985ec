* estimated wire loads, kept apart from the blocks so a drawn block's schematic matches its layout
* bitline pair: about 40 um of Metal2 each
.subckt column_wires BL BLB VSS
Xbl BL VSS cparasitic c=8f
Xblb BLB VSS cparasitic c=8f
.ends column_wires

* one word line across 16 data columns and the replica column
.subckt row_wire WL VSS
Xwl WL VSS cparasitic c=10f
.ends row_wire

* control lines along the array and the latch row; FS lies wholly in the drawn far column
.subckt control_wires WLF SET PREB WEN RD CYC CYCB CYCW CYCWB RELB RELDB WLEN VSS
Xwlf WLF VSS cparasitic c=8f
Xset SET VSS cparasitic c=10f
Xpreb PREB VSS cparasitic c=10f
Xwen WEN VSS cparasitic c=10f
Xrd RD VSS cparasitic c=10f
Xcyc CYC VSS cparasitic c=8f
Xcycb CYCB VSS cparasitic c=5f
Xcycw CYCW VSS cparasitic c=12f
Xcycwb CYCWB VSS cparasitic c=12f
Xrelb RELB VSS cparasitic c=5f
Xreldb RELDB VSS cparasitic c=12f
Xwlen WLEN VSS cparasitic c=4f
.ends control_wires

* the repeated detector output from the far column to the control, beside WLF
.subckt detector_wire FSLOWR VSS
Xfslowr FSLOWR VSS cparasitic c=8f
.ends detector_wire

* a rail pair from the latch row into the array or the decoder
.subckt rail_wires T F VSS
Xt T VSS cparasitic c=4f
Xf F VSS cparasitic c=4f
.ends rail_wires
