* Synthetic waveforms for the ota bench's step and gate-line readings
{% import "measure/settling.j2" as measure %}

* step of planted_step volts at 10.1 us from planted_start, a fast part of planted_tau and a slow tail
* that holds the share planted_tail of the step at the edge and falls with planted_slow
BVOD vod 0 V = {planted_start} + {planted_step} * (time > 10.1u ? 1 - (1 - {planted_tail}) * exp(-(time - 10.1u) / {planted_tau}) - {planted_tail} * exp(-(time - 10.1u) / {planted_slow}) : 0)
BOUTP outp 0 V = 0.9 + v(vod) / 2
BOUTN outn 0 V = 0.9 - v(vod) / 2

* gate lines: each an RC of its planted time constant from its level at standby, quarter or full bias
VON on 0 pwl(0 1 1 1)
VFULL full 0 pwl(0 1 1 1)
.subckt lines on full
{% for line in lines %}
B{{ line.name }} target_{{ line.name }} 0 V = v(on) > 0.5 ? (v(full) > 0.5 ? {{ line.full }} : {{ line.quarter }}) : {{ line.standby }}
R{{ line.name }} target_{{ line.name }} {{ line.name }} {{ line.tau / 1e-9 }}
C{{ line.name }} {{ line.name }} 0 1n
{% endfor %}
.ends
XDUT on full lines

.control
let supply = 1

{{ measure.step() }}
destroy all

{{ measure.full_levels() }}
destroy all
alter @vfull[pwl] = [ 0 0 1u 0 1.01u $&supply ]
{{ measure.lines("quarter") }}
destroy all
alter @von[pwl] = [ 0 0 1u 0 1.01u $&supply ]
{{ measure.lines("standby") }}
.endc

.end
