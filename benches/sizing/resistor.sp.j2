* {{ model }} on {{ kit.name }} at resistor corner {{ corner }}: resistance of each length over temperature

* models
{% for line in models %}
{{ line }}
{% endfor %}

* one resistor a length, each across its own source, far end and body at ground
{% for card in cards %}
V{{ loop.index }} plus{{ loop.index }} 0 {{ volts }}
XR{{ loop.index }} plus{{ loop.index }} 0 0 {{ card }}
{% endfor %}

.control
{% for temp in temperatures %}
{% set step = loop.index %}
* operating point at {{ temp }} C
option temp={{ temp }}
op
{% for card in cards %}
let ohm_{{ step }}_{{ loop.index }} = -{{ volts }} / i(v{{ loop.index }})
print ohm_{{ step }}_{{ loop.index }}
{% endfor %}
{% endfor %}
.endc

.end
