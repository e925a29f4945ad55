{# Readings of the ota bench's step and gate lines, shared with their tests on synthetic waveforms #}
{% macro step(case="") %}
{#
  The step of v(outp) - v(outn) comes at 10.1 us, after the clamps open at 10 us. It is read against
  its value after a transfer state of 40 us, and its error is read at the hold edge 5 us after the
  clamp edge. A step too small to time fails its measures.
#}
tran 5n 50.1u 0 50n
let window = (time ge 9.8u) * (time le 9.95u)
let vod = v(outp) - v(outn)
let start = mean(vod * window) / mean(window)
let last = time ge 50u
let final = mean(vod * last) / mean(last)
let error = abs(vod - final) / abs(final - start)
meas tran t_third when error=0.3 fall=last
meas tran t_thirtieth when error=0.03 fall=last
meas tran t_settled when error=1e-3 fall=last
meas tran held find vod at=15u
let step{{ case }}_mv = 1000 * (final - start)
let step_tau{{ case }}_ns = 1e9 * (t_thirtieth - t_third) / log(10)
let settle{{ case }}_ns = 1e9 * (t_settled - 10.1u)
let settle_clamp{{ case }}_ns = 1e9 * (t_settled - 10u)
let hold_edge_error{{ case }}_pct = 100 * (held - final) / (final - start)
print step{{ case }}_mv step_tau{{ case }}_ns settle{{ case }}_ns settle_clamp{{ case }}_ns hold_edge_error{{ case }}_pct
{% endmacro %}

{% macro full_levels() %}
{#
  The levels are made in the constant plot so that they outlast destroy, so call it when no other
  plot is open.
#}
let full_vbt = 0
let full_vbp = 0
let full_vbn = 0
let full_vbnc = 0
let full_vbpc = 0
op
foreach line vbt vbp vbn vbnc vbpc
  let full_$line = v(xdut.$line)
end
{% endmacro %}

{% macro lines(mode) %}
{#
  Full bias starts at 1.01 us. Each gate line is read against its level at full bias, and lines that
  move by less than 10 mV are left out. A short run with fine steps gives the largest share of its
  move that a line has left 0.5 us after the change, and a long run the time after which each line
  stays within 1 % of its move. Its steps are too coarse to time the first microsecond well, and a
  line still outside 1 % at its end makes its figure and the worst nan.
#}
tran 1n 1.6u 0 5n
let worst = 0
foreach line vbt vbp vbn vbnc vbpc
  let level = v(xdut.$line)
  let before = level[0]
  let after = full_$line
  if abs(after - before) gt 10m
    meas tran late find level at=1.51u
    let share = abs(late - after) / abs(after - before)
    if share gt worst
      let worst = share
    end
  end
end
let bias_left_{{ mode }}_pct = 100 * worst
print bias_left_{{ mode }}_pct
destroy all

tran 10n 600u 0 1u
let worst = 0
let unsettled = 0
foreach line vbt vbp vbn vbnc vbpc
  let level = v(xdut.$line)
  let before = level[0]
  let after = full_$line
  if abs(after - before) gt 10m
    let moved = abs(level - after) / abs(after - before)
    let ending = vecmax(time)
    let still = vecmax(moved * (time ge ending))
    if still gt 0.01
      let unsettled = 1
      echo "bias_settle_{{ mode }}_{$line}_ns = nan"
    else
      meas tran t_line when moved=0.01 fall=last
      let bias_settle_{{ mode }}_{$line}_ns = 1e9 * (t_line - 1.01u)
      print bias_settle_{{ mode }}_{$line}_ns
      if t_line gt worst
        let worst = t_line
      end
    end
  end
end
if unsettled
  echo "bias_settle_{{ mode }}_ns = nan"
else
  let bias_settle_{{ mode }}_ns = 1e9 * (worst - 1.01u)
  print bias_settle_{{ mode }}_ns
end
{% endmacro %}
