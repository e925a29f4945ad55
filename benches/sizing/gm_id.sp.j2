* gm/ID sweep of {{ model }}, {{ kit.name }} at {{ process }} and {{ temp }} C

* models
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp }}
.param gate_length={{ lengths[0] }}

* source and body on their rail, gate and drain set from the source
VSOURCE s 0 {{ source }}
{% if polarity > 0 %}
VGATE g s 0 ac 1
{% else %}
VGATE s g 0 ac 1
{% endif %}
VDRAIN top 0 {{ drain[1] }}
VM top d 0
{{ instance }} d g s s {{ model }} w={{ width }}{{ kit.netlist.unit }} l={gate_length*{{ length_scale }}}

* drain current noise as a voltage, 1 V per A
HNOISE out 0 VM 1

* Each length is set by a reset, because the SKY130 subcircuit picks its bin and its threshold
* shift from l when the netlist is read. An alter of the inner device would keep both.
* gm and gds are central differences of one nested sweep, taken in double precision before
* echo rounds them to six digits.
.control
foreach gate_length {{ lengths | join(" ") }}
  alterparam gate_length=$gate_length
  reset
  destroy all

  * sweep the gate at the drain bias and 5 mV either side
  dc vgate {{ sweep[0] }} {{ sweep[1] }} {{ sweep[2] }} vdrain {{ drain[0] }} {{ drain[2] }} {{ drain_step }}
  let current = {{ polarity }} * i(vm)
  let gate = {{ polarity }} * (v(g) - v(s))
  let count = length(current)
  echo sweep $gate_length $&count

  * print current, gm and gds at the table points
  let n = {{ points_per_sweep }}
  let index = 1
  while index lt n - 1
    let middle = n + index
    let point_vgs = gate[middle]
    let point_id = current[middle]
    let point_gm = (current[middle + 1] - current[middle - 1]) / {{ 2 * sweep[2] }}
    let point_gds = {{ polarity }} * (current[middle + n] - current[middle - n]) / {{ 2 * drain_step }}
    echo dc $gate_length $&point_vgs $&point_id $&point_gm $&point_gds
    let index = index + {{ stride }}
  end
  destroy all

  * print gate capacitance, the model's own gm and the drain noise at each table point
  foreach point {{ points | join(" ") }}
    alter vgate dc=$point
    ac lin 1 {{ cgg_frequency }} {{ cgg_frequency }}
    let cgg = -imag(i(vgate)) / (2 * pi * {{ cgg_frequency }})
    let gm_op = {{ gm_vector }}
    echo ac $gate_length $point $&cgg $&gm_op

    * take the noise a decade and two below fT, where neither 1/f nor the rise near fT is large
    let noise_high = abs(gm_op) / (2 * pi * cgg) / {{ noise_below_ft }}
    if noise_high < {{ noise_least }}
      let noise_high = {{ noise_least }}
    end
    let noise_low = noise_high / 10
    noise v(out) vgate lin 2 $&noise_low $&noise_high
    setplot previous
    let density = onoise_spectrum
    let frequencies = frequency
    echo noise $gate_length $point $&frequencies $&density
    destroy all

    * and at two low frequencies, where the 1/f part shows its size and slope
    noise v(out) vgate lin 2 {{ flicker[0] }} {{ flicker[1] }}
    setplot previous
    let density = onoise_spectrum
    let frequencies = frequency
    echo flicker $gate_length $point $&frequencies $&density
    destroy all
  end
end
.endc

.end
