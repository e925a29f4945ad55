* {{ model }} on {{ kit.name }} at capacitor corner {{ corner }}: capacitance of each size by AC at {{ hertz }} Hz

* models
{% for line in models %}
{{ line }}
{% endfor %}

* each size three times: top plate driven, bottom plate driven, both plates driven together
{% for card in cards %}
VT{{ loop.index }} top{{ loop.index }} 0 dc 0 ac 1
XT{{ loop.index }} top{{ loop.index }} 0 {{ card }}
VB{{ loop.index }} bottom{{ loop.index }} 0 dc 0 ac 1
XB{{ loop.index }} 0 bottom{{ loop.index }} {{ card }}
VP{{ loop.index }} plates{{ loop.index }} 0 dc 0 ac 1
XP{{ loop.index }} plates{{ loop.index }} plates{{ loop.index }} {{ card }}
{% endfor %}

.control
{% for temp in temperatures %}
{% set step = loop.index %}
* one frequency at {{ temp }} C, C from the source current of 1 V
option temp={{ temp }}
ac lin 1 {{ hertz }} {{ hertz }}
{% for card in cards %}
{% set index = loop.index %}
{% for plate, source in (("top", "vt"), ("bottom", "vb"), ("plates", "vp")) %}
let {{ plate }}_{{ step }}_{{ index }} = -imag(i({{ source }}{{ index }})) / (2 * pi * {{ hertz }})
print {{ plate }}_{{ step }}_{{ index }}
{% endfor %}
{% endfor %}
{% endfor %}
.endc

.end
