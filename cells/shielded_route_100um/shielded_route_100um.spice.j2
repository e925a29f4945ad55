* shielded_route_100um, {{ kit.name }}
.subckt shielded_route_100um SIG VSS
* antenna diode at the far end, where the route meets the summing node's gates
{% set diode = kit.shield.diode %}
{{ kit.netlist.prefix }}DANT VSS SIG {{ diode.card.format(model=diode.model, width=size.diode.w, length=size.diode.l, area="%.6g"|format(size.diode.w * size.diode.l), perimeter="%.6g"|format(2 * (size.diode.w + size.diode.l))) }}
.ends shielded_route_100um
