* cascoded_mirror_1to4, {{ kit.name }}
.subckt cascoded_mirror_1to4 IREFN IOUTN VCN IREFP IOUTP VCP VDD VSS
* NMOS sink, diode-connected through its cascode
{{ mos("MNREF", "nmos", "xrn", "IREFN", "VSS", "VSS", size.nmos_reference) }}
{{ mos("MNOUT", "nmos", "xon", "IREFN", "VSS", "VSS", size.nmos_output) }}
{{ mos("MNCASREF", "nmos", "IREFN", "VCN", "xrn", "VSS", size.nmos_cascode_reference) }}
{{ mos("MNCASOUT", "nmos", "IOUTN", "VCN", "xon", "VSS", size.nmos_cascode_output) }}

* PMOS source, diode-connected through its cascode
{{ mos("MPREF", "pmos", "xrp", "IREFP", "VDD", "VDD", size.pmos_reference) }}
{{ mos("MPOUT", "pmos", "xop", "IREFP", "VDD", "VDD", size.pmos_output) }}
{{ mos("MPCASREF", "pmos", "IREFP", "VCP", "xrp", "VDD", size.pmos_cascode_reference) }}
{{ mos("MPCASOUT", "pmos", "IOUTP", "VCP", "xop", "VDD", size.pmos_cascode_output) }}
.ends cascoded_mirror_1to4
