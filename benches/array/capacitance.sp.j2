* {{ cell }} on {{ kit.name }}: capacitance of each group between its plates by AC at {{ hertz }} Hz

* models
{% for line in models %}
{{ line }}
{% endfor %}

* cell
{{ cell_netlist }}

* one copy a group: top plate driven, bottom plate held at 0 V through its source, other ports grounded
{% for group in groups %}
VT{{ loop.index }} top{{ loop.index }} 0 dc 0 ac 1
VB{{ loop.index }} bottom{{ loop.index }} 0 dc 0
X{{ loop.index }} {{ group.ports | join(" ") }} {{ cell }}
{% endfor %}

.control
ac lin 1 {{ hertz }} {{ hertz }}
{% for group in groups %}
let {{ group.figure }} = imag(i(vb{{ loop.index }})) / (2 * pi * {{ hertz }})
print {{ group.figure }}
{% endfor %}
.endc

.end
