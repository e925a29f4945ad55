* {{ model }} body card on {{ kit.name }} at resistor corner {{ corner }}: a constant resistor with the card's temperature coefficients

* models
{% for line in models %}
{{ line }}
{% endfor %}

.model body_card r {{ card }}
V1 plus 0 {{ volts }}
R1 plus 0 body_card r=1000

.control
{% for temp in temperatures %}
* operating point at {{ temp }} C
option temp={{ temp }}
op
let ohm_{{ loop.index }} = -{{ volts }} / i(v1)
print ohm_{{ loop.index }}
{% endfor %}
.endc

.end
