* Decision memory after a full-scale step
* Gear integration, a tight truncation error and no first Newton solve, as in the offset bench
.option method=gear noopiter trtol=1

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm VCM 0 {vdd/2}
Ibias IBIAS 0 2.5u
Vmode MODE 0 {mode}
Veq EQ 0 {mode == 1 ? vdd : 0}
Vrm RM 0 {mode == 2 ? vdd : 0}
Vclk CLK 0 PULSE(0 {vdd} 1n 0.1n 0.1n 27.9n 56n)
XDUT VDD VSS INP INN VCM IBIAS CLK EQ RM OUTP OUTN RDY comparator
Coutp OUTP 0 5f
Coutn OUTN 0 5f
Crdy RDY 0 5f

* The previous step's residue until the second rising CLK, then a residue of 1 mV, reached 1.2 ns later.
* The control section sets the previous residue
Vbefore BEFORE 0 0.001
Vramp RAMP 0 PWL(0 0 57.2n 0 58.2n 1)
Binp INP 0 V = {vcm} + (v(BEFORE) + (0.001 - v(BEFORE))*v(RAMP))/2
Binn INN 0 V = {vcm} - (v(BEFORE) + (0.001 - v(BEFORE))*v(RAMP))/2

.control
set noinit
op
let m = v(mode)
if m ne 0
  if m ne 1
    if m ne 2
      echo Error: mode is $&m, not 0, 1 or 2
      quit 1
    end
  end
end
let equalize = (m = 1)*v(vdd)
let remove = (m = 2)*v(vdd)
set equalize = $&equalize
set remove = $&remove

* The preamplifier's gain in idle mode, from its outputs at plus and minus 1 mV
alter veq dc = 0
alter vrm dc = 0
alter vbefore dc = 0.001
op
let output = v(xdut.dn) - v(xdut.dp)
set upper = $&output
alter vbefore dc = -0.001
op
let gain = ($upper - (v(xdut.dn) - v(xdut.dp)))/0.002
if gain lt 1
  echo Error: the preamplifier's gain is $&gain
  quit 1
end
set gain = $&gain
alter veq dc = $equalize
alter vrm dc = $remove
setplot const

* Two runs: one decision on the 1 mV residue from the mode's resting state, and the second of two
* decisions after a full-scale step of the opposite sign. Each keeps the preamplifier's output when
* COMP_CLK reaches 10% of VDD before that decision. Each half of the 56 ns clock outlasts t_p, so that the
* latch has reset before the second decision
let held = vector(2)
let outcome = vector(2)
let run = 0
while run < 2
  let history = 0.001
  let stop = 30n
  let edge = 1
  if run = 1
    let history = -1.65
    let stop = 88n
    let edge = 2
  end
  alter vbefore dc = $&history
  tran 1n $&stop
  let last = length(time) - 1
  let reached = time[last]
  if reached < stop - 0.1n
    echo Error: the transient stopped at $&reached s
    quit 1
  end
  let half = v(vdd)[0]/2
  let tenth = half/5
  let output = v(xdut.dn) - v(xdut.dp)
  meas tran start_at when v(xdut.comp_clk)=$&tenth rise=$&edge
  meas tran found find output at=$&start_at
  let held[run] = found
  let outcome[run] = v(outp)[last] - v(outn)[last]
  echo memory: after $&history V the preamplifier holds $&found V when the latch starts
  let run = run + 1
end

* The offset moves by the difference of the two held outputs over the gain, with the latch fully reset in
* between. The decision from the resting state must be positive
if outcome[0] lt half
  echo Error: the decision on 1 mV from the resting state is not positive
  quit 1
end
let gain = $gain
let memory_mv = 1000*(held[0] - held[1])/gain
print memory_mv
if outcome[1] lt half
  echo memory: the second decision after the full-scale step is wrong
end
.endc
