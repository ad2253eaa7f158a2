* ----------------------------------------------------------------------------
* yucca_error_amp.spice.j2  PMOS-input folded-cascode error amplifier
* ----------------------------------------------------------------------------

.subckt yucca_error_amp VDDA VSS INP INN OUT ENB_HV

* tail and reference branch, copies of the core current on OUT
{{ cell.row("mirror", [("MTAIL", "TAIL", "OUT", "VDDA"),
                       ("MR",    "VCN",  "OUT", "VDDA")], body="VDDA") }}

* input pair, cross-quad
{{ cell.row("pair", [("MA", "FA", "INP", "TAIL"),
                     ("MB", "FB", "INN", "TAIL")], body="VDDA", rows=2) }}

* folding sinks and the reference diodes
{{ cell.row("sink", [("MNA", "FA",  "VBN", "VSS"),
                     ("MNB", "FB",  "VBN", "VSS"),
                     ("MRN", "VBN", "VBN", "VSS"),
                     ("MNP", "VCP", "VBN", "VSS")], body="VSS") }}
{{ cell.device("MRC", "VCN", "VCN", "VBN", "VSS") }}
{{ cell.row("ncasc", [("MCA", "OA",  "VCN", "FA"),
                      ("MCB", "OUT", "VCN", "FB")], body="VSS") }}

* wide-swing PMOS loads, OA the diode side
{{ cell.row("load", [("MPA", "PA", "OA", "VDDA"),
                     ("MPB", "PB", "OA", "VDDA")], body="VDDA") }}
{{ cell.row("pcasc", [("MPCA", "OA",  "VCP", "PA"),
                      ("MPCB", "OUT", "VCP", "PB")], body="VDDA") }}
{{ cell.device("MPV", "VCP", "VCP", "VDDA", "VDDA") }}

* compensation to VDDA and power-down of the sink bias
{{ cell.mim("comp", "OUT", "VDDA") }}
{{ cell.device("MPDN", "VBN", "ENB_HV", "VSS", "VSS") }}

.ends yucca_error_amp
