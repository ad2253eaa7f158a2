* ----------------------------------------------------------------------------
* yucca_level_shifter.spice.j2  Enable level shifter with VCCD detector
* ----------------------------------------------------------------------------

.subckt yucca_level_shifter VDDA VSS VCCD EN EN_HV ENB_HV

* complement of EN on VCCD
{{ cell.device("MIP", "ENB_LV", "EN", "VCCD", "VCCD") }}
{{ cell.device("MIN", "ENB_LV", "EN", "VSS", "VSS") }}

* cross-coupled shifter, long loads
{{ cell.row("pulldown", [("MDA", "LA", "EN",     "VSS"),
                         ("MDB", "LB", "ENB_LV", "VSS")], body="VSS") }}
{{ cell.row("load", [("MLA", "LA", "LB", "VDDA"),
                     ("MLB", "LB", "LA", "VDDA")], body="VDDA") }}

* VCCD-present detector with its own pull-up, resets LB while VCCD is low
{{ cell.device("MDET", "DET", "VCCD", "VSS", "VSS") }}
{{ cell.device("MPU", "DET", "VSS", "VDDA", "VDDA") }}
{{ cell.device("MRST", "LB", "DET", "VSS", "VSS") }}

* output inverters on VDDA
{{ cell.device("MOPA", "EN_HV", "LA", "VDDA", "VDDA") }}
{{ cell.device("MONA", "EN_HV", "LA", "VSS", "VSS") }}
{{ cell.device("MOPB", "ENB_HV", "LB", "VDDA", "VDDA") }}
{{ cell.device("MONB", "ENB_HV", "LB", "VSS", "VSS") }}

.ends yucca_level_shifter
