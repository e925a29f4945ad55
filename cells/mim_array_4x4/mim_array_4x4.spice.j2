* mim_array_4x4, {{ kit.name }}
.subckt mim_array_4x4 A_TOP A_BOTTOM B_TOP B_BOTTOM VSS
* group A
{{ mim("CA", "A_TOP", "A_BOTTOM", size.group_a) }}

* group B
{{ mim("CB", "B_TOP", "B_BOTTOM", size.group_b) }}

* dummy ring, both plates on VSS
{{ mim("CDUMMY", "VSS", "VSS", size.dummy) }}
.ends mim_array_4x4
