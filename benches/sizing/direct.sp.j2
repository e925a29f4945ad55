* direct run of {{ units }} x {{ model }} in parallel, {{ kit.name }} at {{ process }} and {{ temp }} C

* models
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp }}

* source and body on their rail, gate set from the source, drain at half the supply
VSOURCE s 0 {{ source }}
{% if polarity > 0 %}
VGATE g s 0
{% else %}
VGATE s g 0
{% endif %}
VDRAIN top 0 {{ drain }}
VM top d 0

* one card a unit
{{ mos("M1", kind, "d", "g", "s", "s", size) }}

* gm is a central difference taken in double precision, because echo rounds the current to six digits
.control
dc vgate {{ sweep[0] }} {{ sweep[1] }} {{ sweep[2] }}
let current = {{ polarity }} * i(vm)
let gate = {{ polarity }} * (v(g) - v(s))
let count = length(current)
echo points $&count

* print every point of the sweep
let index = 0
while index < count
  let below = index - 1
  let above = index + 1
  if index = 0
    let below = 0
  end
  if index = count - 1
    let above = index
  end
  let point_vgs = gate[index]
  let point_id = current[index]
  let point_gm = (current[above] - current[below]) / (gate[above] - gate[below])
  echo point $&index $&point_vgs $&point_id $&point_gm
  let index = index + 1
end
.endc

.end
