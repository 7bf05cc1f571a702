* ---------------------------------------------------------------------------
* illum_slice.spice        Drawn column slice, four cells and periphery
* ---------------------------------------------------------------------------
* Rows 0 to 3 of one column with its precharge, keeper, sense stage and
* write driver. RBL and WBL continue to the column's other twelve cells.

.subckt illum_slice RBL WBL RWL0 RWL1 RWL2 RWL3 WWL0 WWL1 WWL2 WWL3
+ DIN WEN PRE_N KEEP_N SEN LAT LAT_N DOUT VDD VSS

* ---------------------------------------------------------------------------
* Cells, mirrored along the bitlines
* ---------------------------------------------------------------------------
xcell0     WBL RBL WWL0 RWL0 VDD VSS illum_cell13t
xcell1     WBL RBL WWL1 RWL1 VDD VSS illum_cell13t
xcell2     WBL RBL WWL2 RWL2 VDD VSS illum_cell13t
xcell3     WBL RBL WWL3 RWL3 VDD VSS illum_cell13t

* ---------------------------------------------------------------------------
* Column periphery
* ---------------------------------------------------------------------------
xprecharge RBL PRE_N KEEP_N SO VDD VSS illum_precharge
xsense     RBL SEN LAT LAT_N SO DOUT VDD VSS illum_sense
xdriver    DIN WEN WBL VDD VSS illum_wbl_driver

.ends illum_slice
