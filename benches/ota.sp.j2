* Folded-cascode OTA in the charge amplifier's network, {{ kit.name }}
{% set vref = {"sky130": 1.2, "sg13g2": 1.0}[kit.name] %}
{% import "measure/settling.j2" as measure %}

* supply with its ripple source, set by alter
VDD vdd vrip {vdd}
VRIP vrip 0 dc 0 sin(0 0 1meg)

* references, and the OTA's reference current from the bias generator on a supply of its own with
* the same ripple, so that i(vdd) stays the OTA's. VCMI and VCMO come from ideal sources, or through
* the other pair of resistors from the bias generator's own outputs.
VCMI vcmis 0 0.3
VCMO vcmos 0 {vdd/2}
RCMIS vcmi vcmis 1
RCMOS vcmo vcmos 1
RCMIG vcmi vcmib 1e12
RCMOG vcmo vcmob 1e12
VREF vref 0 {{ vref }}
VDDB vddb vrip {vdd}
XBIAS vref iref icmp vcmib vcmob vddb 0 bias_generator
VIBIAS iref ibias 0
VICMP icmp half 0
EHALF half 0 vdd 0 0.5

* mode and refresh inputs: full bias, the CMFB's refresh until 4.5 us, the front end's reset until
* 5 us and the clamps until 10 us
VON on 0 pwl(0 {vdd} 1 {vdd})
VFULL full 0 pwl(0 {vdd} 1 {vdd})
VRST rst 0 pwl(0 {vdd} 4.49u {vdd} 4.5u 0)
VRESET reset 0 pwl(0 {vdd} 4.99u {vdd} 5u 0)
VCLAMP clamp 0 pwl(0 {vdd} 9.99u {vdd} 10u 0)

* excitation step and the inverse reference drive, 0.1 us after the clamps open
VEXC exc 0 pwl(0 0 10.1u 0 10.11u {{ vref }})
VDRIVE drive 0 pwl(0 {{ vref }} 10.1u {{ vref }} 10.11u 0)

* OTA; each output leaves through a loop-gain probe, whose current into the network is read apart
XDUT inp inn oap oan cmfb vcmo ibias on full rst vdd 0 folded_cascode_ota
VTP bp oap dc 0 ac 0
ITP 0 bp dc 0 ac 0
VLP bp outp 0
VTN bn oan dc 0 ac 0 180
ITN 0 bn dc 0 ac 0 180
VLN bn outn 0

* sense side: Cf from OUTP, the sensor, the bank at its code and the pin's parasitic
CFP outp inn 2p
CX inn exc 12p
CREF inn drive 11.75p
CBANK inn 0 4p
CSENSE inn 0 2p

* dummy side: Cf from OUTN and the fixed dummy of bank, 7 pF and pad
CFN outn inp 2p
CDUMMY inp 0 24.75p

* clamp capacitors into the CDS nodes, with the ADC's and the hold capacitors
CCP outp cdsp 4p
CCN outn cdsn 4p
CADCP cdsp 0 1p
CADCN cdsn 0 1p
CHP cdsp 0 0.5p
CHN cdsn 0 0.5p

* reset and clamp switches of the front end: the summing nodes to VCMI and the outputs to each other,
* whose common mode the OTA sets
.model sw sw(vt={vdd/2} vh=0 ron=1k roff=1e15)
SRP inp vcmi reset 0 sw
SRN inn vcmi reset 0 sw
SRO outp outn reset 0 sw
SCP cdsp vcmo clamp 0 sw
SCN cdsn vcmo clamp 0 sw

* AC only: the state at the end of reset held at DC through inductors, open at every frequency swept,
* and the common-mode node held at its refreshed level through 10 Mohm, which carries the sinks' gate
* leakage with a drop under 1 mV. The inductors hang on the ideal references: on the bias
* generator's outputs they stopped the step's run at fast_cold in its first picoseconds, or moved its
* settling by 0.3 us.
VAC acmode 0 0
VACO acout 0 0
SAIP inp ainp acmode 0 sw
SAIN inn ainn acmode 0 sw
SAOP outp aoutp acout 0 sw
SAON outn aoutn acout 0 sw
SACP cdsp acdsp acmode 0 sw
SACN cdsn acdsn acmode 0 sw
LAIP ainp vcmis 1e15
LAIN ainn vcmis 1e15
LAOP aoutp vcmos 1e15
LAON aoutn vcmos 1e15
LACP acdsp vcmos 1e15
LACN acdsn vcmos 1e15
VCMS vcms 0 0
RCMS cmfb vcms 1e15
CFREEZE cmfb 0 1e-18

.control
* Figures made before the first analysis live in the constant plot and outlast destroy. A unity
* crossing that a measure doesn't find keeps its value of -1 here.
let supply = 0
let vcmo_dc = 0
let op_ok = 0
let cmfb_refresh = 0
let release_cm_mv = 0
let summing_cm_mv = 0
let ibias_ua = 0
let idd_full_ua = 0
let idd_quarter_ua = 0
let idd_standby_ua = 0
let cm_ripple_12p_mv = 0
let cm_ripple_2p_mv = 0
let release_cm_quarter_mv = 0
let loop_gain_db = 0
let phase_margin_deg = 0
let unity_loop_gain_khz = 0
let open_loop_gain_db = 0
let cm_loop_gain_db = 0
let cm_phase_margin_deg = 0
let cm_unity_khz = 0
let level = 0
let ripple = 0
let unity_hz = -1
let unity_deg = 0
let cm_unity_hz = -1
let cm_unity_deg = 0
let band = 0

* read the supply and the reference current
op
let supply = v(vdd)
let vcmo_dc = v(vcmo)
let ibias_ua = 1e6 * i(vibias)
print ibias_ua
destroy all

* step one unit at Cx = 12 pF, and check the operating point after reset opens
{{ measure.step() }}

* the step's reading leaves its window before the clamps open, 9.8 us to 9.95 us
let summing_cm_mv = 1000 * (mean((v(inp) + v(inn)) / 2 * window) / mean(window) - 0.3)
let release_cm_mv = 1000 * (mean((v(outp) + v(outn)) / 2 * window) / mean(window) - vcmo_dc)
let op_ok = (abs(summing_cm_mv) le 10) * (abs(release_cm_mv) le 10)
print release_cm_mv summing_cm_mv op_ok
destroy all

* the same step with VCMI and VCMO from the bias generator on the switches, the clamps and the OTA's
* VCMO pin, as the front end will have them, with the bank one unit below and one unit above balance
alter rcmis = 1e12
alter rcmos = 1e12
alter rcmig = 1
alter rcmog = 1
{{ measure.step("_generator_below") }}
destroy all
alter cref = 12.25p
alter cbank = 3.5p
{{ measure.step("_generator_above") }}
destroy all
alter rcmis = 1
alter rcmos = 1
alter rcmig = 1e12
alter rcmog = 1e12
alter cref = 11.75p
alter cbank = 4p

* output common-mode ripple with 20 mV of 1 MHz on VDD, at Cx = 12 pF and 2 pF, as the amplitude of
* a 1 MHz sine fitted over two periods after the drift's straight line is taken out
alter @vrip[sin] = [ 0 20m 1meg ]
tran 5n 10u
linearize v(outp) v(outn)
let common = (v(outp) + v(outn)) / 2
let part = common[1400,1799]
let moment = time[1400,1799]
let offset = moment - mean(moment)
let level = part - mean(part) - offset * mean(offset * (part - mean(part))) / mean(offset * offset)
let phase = 2 * pi * 1e6 * moment
let ripple = 2 * sqrt(mean(level * sin(phase)) ^ 2 + mean(level * cos(phase)) ^ 2)
let cm_ripple_12p_mv = 1000 * ripple
destroy all
alter cx = 2p
alter cref = 2p
alter cbank = 13.75p
tran 5n 10u
linearize v(outp) v(outn)
let common = (v(outp) + v(outn)) / 2
let part = common[1400,1799]
let moment = time[1400,1799]
let offset = moment - mean(moment)
let level = part - mean(part) - offset * mean(offset * (part - mean(part))) / mean(offset * offset)
let phase = 2 * pi * 1e6 * moment
let ripple = 2 * sqrt(mean(level * sin(phase)) ^ 2 + mean(level * cos(phase)) ^ 2)
let cm_ripple_2p_mv = 1000 * ripple
print cm_ripple_12p_mv cm_ripple_2p_mv
destroy all
alter @vrip[sin] = [ 0 0 1meg ]
alter cx = 12p
alter cref = 11.75p
alter cbank = 4p

* common mode after reset opens when quarter bias lasts until the reset-open edge, after the refresh
alter @vfull[pwl] = [ 0 0 4.99u 0 5u $&supply ]
tran 5n 10u
let window = (time ge 9.8u) * (time le 9.95u)
let release_cm_quarter_mv = 1000 * (mean((v(outp) + v(outn)) / 2 * window) / mean(window) - vcmo_dc)
print release_cm_quarter_mv
destroy all

* bias lines after quarter to full and standby to full, in the reset state, against their levels
* at full bias
alter @vrst[pwl] = [ 0 $&supply 1 $&supply ]
alter @vreset[pwl] = [ 0 $&supply 1 $&supply ]
alter @vclamp[pwl] = [ 0 $&supply 1 $&supply ]
alter @vfull[pwl] = [ 0 $&supply 1 $&supply ]
{{ measure.full_levels() }}
destroy all
alter @vfull[pwl] = [ 0 0 1u 0 1.01u $&supply ]
{{ measure.lines("quarter") }}
destroy all
alter @von[pwl] = [ 0 0 1u 0 1.01u $&supply ]
{{ measure.lines("standby") }}
destroy all

* supply current in each mode in the reset state, where the OTA ties its outputs to the sinks' gate
alter @von[pwl] = [ 0 $&supply 1 $&supply ]
alter @vfull[pwl] = [ 0 $&supply 1 $&supply ]
alter @vreset[pwl] = [ 0 0 1 0 ]
alter @vclamp[pwl] = [ 0 0 1 0 ]
alter vac dc = $&supply
op
let idd_full_ua = -1e6 * i(vdd)
let cmfb_refresh = v(cmfb)
destroy all
alter @vfull[pwl] = [ 0 0 1 0 ]
op
let idd_quarter_ua = -1e6 * i(vdd)
destroy all
alter @von[pwl] = [ 0 0 1 0 ]
op
let idd_standby_ua = -1e6 * i(vdd)
destroy all
print idd_full_ua idd_quarter_ua idd_standby_ua
alter @von[pwl] = [ 0 $&supply 1 $&supply ]
alter @vfull[pwl] = [ 0 $&supply 1 $&supply ]

* released from reset for the AC runs: the outputs held at VCMO and the CMFB node at its refreshed level
alter @vrst[pwl] = [ 0 0 1 0 ]
alter vaco dc = $&supply
alter vcms dc = $&cmfb_refresh
alter rcms = 10meg

* loop gain by Tian's two injections, the two outputs driven in opposite senses and each figure taken
* from the difference of the two sides. The CMFB node is held for it, because the layout couples the
* CMFB node more to one output than to the other, and the common-mode loop that this joins on would
* otherwise enter the formula. The gains are the largest between 10 Hz and 300 Hz, below the loop's
* dominant pole and above the corner that the pair's gate leakage sets on SG13G2.
if op_ok
  alter cfreeze = 1
  alter @vtp[acmag] = 1
  alter @vtn[acmag] = 1
  ac dec 20 1 100meg
  alter @vtp[acmag] = 0
  alter @vtn[acmag] = 0
  alter @itp[acmag] = 1
  alter @itn[acmag] = 1
  ac dec 20 1 100meg
  let tv = -(ac1.v(oap) - ac1.v(oan)) / (ac1.v(bp) - ac1.v(bn))
  let ti = (ac2.i(vtp) - ac2.i(vtn)) / (ac2.i(vlp) - ac2.i(vln))
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * ph(loop)
  let open_db = db((ac1.v(oap) - ac1.v(oan)) / (ac1.v(inp) - ac1.v(inn)))
  let band = (frequency ge 10) * (frequency le 300)
  let loop_gain_db = vecmax(loop_db * band - 1000 * (1 - band))
  let open_loop_gain_db = vecmax(open_db * band - 1000 * (1 - band))
  meas ac unity_hz when loop_db=0 fall=1
  meas ac unity_deg find loop_deg when loop_db=0 fall=1
  let unity_loop_gain_khz = unity_hz / 1000

  * take the phase lag at the crossing between 0 and 360 degrees
  let phase_margin_deg = 180 + unity_deg - 360 * (unity_deg gt 0)

  * common-mode loop by Blackman's formula: the outputs' common-mode impedance with the CMFB node free,
  * then held
  alter @itn[acphase] = 0
  alter cfreeze = 1e-18
  ac dec 20 10 100meg
  alter cfreeze = 1
  ac dec 20 10 100meg
  let cm_loop = (ac4.v(bp) + ac4.v(bn)) / (ac3.v(bp) + ac3.v(bn)) - 1
  let cm_db = db(cm_loop)
  let cm_deg = 180 / pi * ph(cm_loop)
  let cm_loop_gain_db = vecmax(cm_db)
  meas ac cm_unity_hz when cm_db=0 fall=1
  meas ac cm_unity_deg find cm_deg when cm_db=0 fall=1
  let cm_unity_khz = cm_unity_hz / 1000
  let cm_phase_margin_deg = 180 + cm_unity_deg - 360 * (cm_unity_deg gt 0)
  print loop_gain_db phase_margin_deg unity_loop_gain_khz open_loop_gain_db
  print cm_loop_gain_db
  if cm_unity_hz gt 0
    print cm_phase_margin_deg cm_unity_khz
  else
    echo "cm_phase_margin_deg = nan"
    echo "cm_unity_khz = nan"
  end
else
  echo "loop_gain_db = nan"
  echo "phase_margin_deg = nan"
  echo "unity_loop_gain_khz = nan"
  echo "open_loop_gain_db = nan"
  echo "cm_loop_gain_db = nan"
  echo "cm_phase_margin_deg = nan"
  echo "cm_unity_khz = nan"
end
.endc

.end
