* Behavioural stand-in for the StrongARM comparator
* Needs .param planted_offset (volts, V(INP)-V(INN) at the flip), planted_hold (1 holds CMP in reset, 0 drops it)
* planted_kick (farads from CLK to INP) and planted_sense (1, or -1 for an inverted CMP)
.subckt strongarm_comparator CLK INP INN CMP VDD VSS

* decide with a planted offset
Bdecide raw VSS V = V(VDD,VSS) * 0.5 * (1 + tanh({planted_sense} * (V(INP,INN) - {planted_offset}) / 1e-6))

* track while CLK is high, hold while it is low
Bsample held VSS I = 10e-3 * V(held,raw) * 0.5 * (1 + tanh((V(CLK,VSS) - 0.5 * V(VDD,VSS)) / 20e-3))
Chold held VSS 1p
Rkeep held VSS 1e12

* drive CMP, dropped in reset unless the stand-in holds
Bout CMP VSS V = V(held,VSS) * ({planted_hold} + (1 - {planted_hold}) * 0.5 * (1 + tanh((V(CLK,VSS) - 0.5 * V(VDD,VSS)) / 20e-3)))

* couple CLK onto INP alone
Ckick CLK INP {planted_kick}
.ends strongarm_comparator
