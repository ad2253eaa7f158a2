* ----------------------------------------------------------------------------
* yucca_bgr_core.spice.j2  Current-mode bandgap core
* ----------------------------------------------------------------------------

.subckt yucca_bgr_core VDDA VSS EN_HV ENB_HV GATE VX VY VREF IBIAS

* mirror on GATE: M1 to VX, M2 to VY, M4 to VREF, IBIAS copy, totem-pole feed
{{ cell.row("mirror", [("M1", "S5", "GATE", "VDDA"),
                       ("M2", "S6", "GATE", "VDDA"),
                       ("M4", "S7", "GATE", "VDDA"),
                       ("MB", "SC", "GATE", "VDDA"),
                       ("MT", "ST", "GATE", "VDDA")], body="VDDA", rows=3) }}

* cascodes on VCASC, M3 diode-connected above the totem pole
{{ cell.row("cascode", [("M5", "VX",    "VCASC", "S5"),
                        ("M6", "VY",    "VCASC", "S6"),
                        ("M7", "VREF",  "VCASC", "S7"),
                        ("MC", "IBIAS", "VCASC", "SC"),
                        ("M3", "VCASC", "VCASC", "ST")], body="VDDA", rows=3) }}
{{ cell.device("M8", "VCASC", "VCASC", "VSS", "VSS") }}

* PNP branches and resistors of one common unit
{{ cell.pnp("pnp", "VX", "VQ2", "VSS", "VSS") }}
{{ cell.resistors("res", [("R1", "VX", "VSS"),
                          ("R2", "VY", "VSS"),
                          ("R3", "VY", "VQ2"),
                          ("R4", "VREF", "VSS")]) }}
{{ cell.mim("cref", "VREF", "VSS") }}

* Start-up: pulls GATE down until VX - VQ2, the drop on R3 in the loop,
* passes the offset of a 2:1 pair. VX is taken rather than VY because Q1
* holds it under 1 V however hard the mirror is driven, so the pair never
* leaves its input range with the start-up still on.
{{ cell.row("sense", [("MSA", "SA", "VX", "SS"),
                      ("MSB", "SB", "VQ2", "SS")], body="VDDA") }}
{{ cell.row("sense_load", [("MSL", "SA", "SB", "VSS"),
                           ("MSK", "SB", "SB", "VSS")], body="VSS") }}
{{ cell.device("MST", "SS", "ENB_HV", "VDDA", "VDDA") }}
{{ cell.device("MSD", "SA", "ENB_HV", "VSS", "VSS") }}
{{ cell.device("MSU", "GATE", "SA", "VSS", "VSS") }}

* power-down: GATE to VDDA, VREF to VSS
{{ cell.device("MPD", "GATE", "EN_HV", "VDDA", "VDDA") }}
{{ cell.device("MRD", "VREF", "ENB_HV", "VSS", "VSS") }}

.ends yucca_bgr_core
