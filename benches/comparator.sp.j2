* StrongARM comparator offset, kickback and hold, {{ kit.name }}

* supply and clock, low for reset and rising to strobe
VDD vdd 0 {vdd}
VCLK clk 0 pulse(0 {vdd} 1n 50p 50p 34n 40n)

* differential input about the common mode, set by alter
VCM cm 0 {vdd/2}
VDP srcp cm 0
VDN cm srcn 0

* sampling switch and hold capacitor at each input
RSP srcp inp 10k
CSP inp 0 1p
RSN srcn inn 10k
CSN inn 0 1p

* comparator and the logic input it drives
XDUT clk inp inn cmp vdd 0 strongarm_comparator
CCMP cmp 0 5f

* A run is one mismatch sample. Each strobe is a transient of its own, started from the reset
* state, and the offset is found by bisection over strobes between -60 and +60 mV. Two more
* strobes, 2 mV either side of the flip, check the sense and that CMP holds through reset.
* The hold is judged there alone, because a strobe within microvolts of the flip may leave the
* latch undecided when CLK falls.
.control
* Vectors made before the first tran live in the constant plot and outlast destroy;
* any first made inside the loop would vanish with its transient's plot.
let searches = 14
let strobes = 16
let margin = 2m
let strobe = 0
let offset = 0
let expected = 0
let low = -60m
let high = 60m
let trial = 0
let low_decision = 0
let high_decision = 0
let decision = 0
let held = 0
let threshold = 0
let kick = 0
let kickback = 0
let hold_errors = 0
let window = 0
let valid = 0

while strobe lt strobes
  * pick the ends first, then the middle of the interval, then either side of the flip
  if strobe eq 0
    let trial = low
  else
    if strobe eq 1
      let trial = high
    else
      if strobe lt searches
        let trial = (low + high) / 2
      else
        if strobe eq searches
          let offset = (low + high) / 2
          let trial = offset + margin
        else
          let trial = offset - margin
        end
      end
    end
  end

  * strobe once at the trial input
  alter vdp dc = trial / 2
  alter vdn dc = trial / 2
  tran 50p 41n 0 20p
  let threshold = 0.5 * mean(v(vdd))

  * read CMP late in the strobe, CLK still high
  let window = (time ge 32.5n) * (time le 35n)
  let decision = (mean(v(cmp) * window) / mean(window)) gt threshold

  * read CMP again just before the next rising edge
  let window = (time ge 39n) * (time le 40.9n)
  let held = (mean(v(cmp) * window) / mean(window)) gt threshold

  * count a wrong sense or a lost hold on the two checks
  if strobe ge searches
    let expected = strobe eq searches
    let hold_errors = hold_errors + (decision ne expected) + (held ne decision)
  end

  * largest input disturbance over the strobe
  let kick = vecmax(abs(v(inp) - v(srcp)))
  if kick gt kickback
    let kickback = kick
  end
  let kick = vecmax(abs(v(inn) - v(srcn)))
  if kick gt kickback
    let kickback = kick
  end
  destroy all

  * narrow the interval, once both ends decided each their own way
  if strobe eq 0
    let low_decision = decision
  end
  if strobe eq 1
    let high_decision = decision
    let valid = (low_decision eq 0) * (high_decision eq 1)
    if valid eq 0
      break
    end
  end
  if (strobe gt 1) * (strobe lt searches)
    if decision
      let high = trial
    else
      let low = trial
    end
  end
  let strobe = strobe + 1
end

* figures
let offset_mv = 1000 * offset
let kickback_mv = 1000 * kickback
if valid
  print offset_mv
  print hold_errors
else
  echo "offset_mv = nan"
  echo "hold_errors = nan"
end
print kickback_mv
.endc

.end
