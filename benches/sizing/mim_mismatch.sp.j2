* {{ count }} units of {{ model }} on {{ kit.name }} with the kit's mismatch: capacitance of each by AC at {{ hertz }} Hz

* models and the mismatch seed
{% for line in models %}
{{ line }}
{% endfor %}
.option seed={{ seed }}

* each unit on a source of its own, bottom plate at ground
{% for index in range(1, count + 1) %}
V{{ index }} top{{ index }} 0 dc 0 ac 1
XC{{ index }} top{{ index }} 0 {{ card }}
{% endfor %}

.control
ac lin 1 {{ hertz }} {{ hertz }}
{% for index in range(1, count + 1) %}
let unit_{{ index }} = -imag(i(v{{ index }})) / (2 * pi * {{ hertz }})
print unit_{{ index }}
{% endfor %}
.endc

.end
