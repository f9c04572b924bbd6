* Decision time and preamplifier settling
* Gear integration, a tight truncation error and no first Newton solve, as in the offset bench
.option method=gear noopiter trtol=1

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm VCM 0 {vdd/2}
Ibias IBIAS 0 2.5u
Vmode MODE 0 {mode}
Vsign SIGN 0 {vod}
Veq EQ 0 {mode == 1 ? vdd : 0}
Vrm RM 0 {mode == 2 ? vdd : 0}
Vclk CLK 0 PULSE(0 {vdd} 1n 0.1n 0.1n 100n 200n)
XDUT VDD VSS INP INN VCM IBIAS CLK EQ RM OUTP OUTN RDY comparator
Coutp OUTP 0 5f
Coutn OUTN 0 5f
Crdy RDY 0 5f

Vinp INP 0 {vcm + vod/2}
Vinn INN 0 {vcm - vod/2}

.control
set noinit

* Check the parameters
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
let overdrive = v(sign)
if abs(overdrive) lt 1u
  echo Error: vod is $&overdrive V, too small to set the sign of the decision
  quit 1
end
let common = (v(inp) + v(inn))/2
let equalize = (m = 1)*v(vdd)
let remove = (m = 2)*v(vdd)
set common = $&common
set equalize = $&equalize
set remove = $&remove
set overdrive = $&overdrive

* Settled preamplifier output in idle mode at vod, and its gain from a second point at -vod. The gain is
* a slope, because the output at vod also carries the offset
alter veq dc = 0
alter vrm dc = 0
op
let common = $common
let overdrive = $overdrive
let settled = v(xdut.dn) - v(xdut.dp)
set settled = $&settled
let plus = common - overdrive/2
let minus = common + overdrive/2
alter vinp dc = $&plus
alter vinn dc = $&minus
op
let common = $common
let overdrive = $overdrive
let settled = $settled
let gain = (settled - (v(xdut.dn) - v(xdut.dp)))/(2*overdrive)
if gain lt 1
  echo Error: the preamplifier's gain is $&gain
  quit 1
end
set gain = $&gain

* The decision from the mode's resting state
let plus = common + overdrive/2
let minus = common - overdrive/2
alter vinp dc = $&plus
alter vinn dc = $&minus
alter veq dc = $equalize
alter vrm dc = $remove
tran 1n 36n
let reached = time[length(time) - 1]
if reached < 35.9n
  echo Error: the transient stopped at $&reached s
  quit 1
end

* Values of the operating points, which a new analysis hides
let half = v(vdd)[0]/2
let settled = $settled
let gain = $gain
let overdrive = $overdrive

* t_p to COMP_CLK at VDD/2, and the preamplifier's distance from its settled output, referred to the
* input, when COMP_CLK reaches 10% of VDD and the latch's tail begins to conduct
let tenth = half/5
meas tran clk_at when v(clk)=$&half rise=1
meas tran fire_at when v(xdut.comp_clk)=$&half rise=1
meas tran start_at when v(xdut.comp_clk)=$&tenth rise=1
let output = v(xdut.dn) - v(xdut.dp)
meas tran held find output at=$&start_at
let tp_ns = 1e9*(fire_at - clk_at)
let settle_mv = 1000*abs(held - settled)/gain
print tp_ns settle_mv

* Settling margin: from the last time that the distance was above 0.1 mV until the latch starts
let distance = abs(output - settled)/gain
let k = 0
let entered = 0
while time[k + 1] lt start_at
  if distance[k] gt 1e-4
    if distance[k + 1] le 1e-4
      let entered = time[k] + (time[k + 1] - time[k])*(distance[k] - 1e-4)/(distance[k] - distance[k + 1])
    else
      let entered = time[k + 1]
    end
  end
  let k = k + 1
end
if settle_mv lt 0.1
  let settle_margin_ns = 1e9*(start_at - entered)
  print settle_margin_ns
end

* The time from CLK rising to the output that the sign of vod selects; none for a wrong decision
let last = length(time) - 1
if overdrive gt 0
  let right = v(outp)[last]
  let wrong = v(outn)[last]
else
  let right = v(outn)[last]
  let wrong = v(outp)[last]
end
let correct = 0
if right gt half
  if wrong lt half
    let correct = 1
  end
end
if correct = 1
  if overdrive gt 0
    meas tran out_at when v(outp)=$&half rise=1
  else
    meas tran out_at when v(outn)=$&half rise=1
  end
  let tdec_ns = 1e9*(out_at - clk_at)
  print tdec_ns
else
  echo tdec: the decision is wrong or missing at vod = $&overdrive V, so no time is printed
end
.endc
