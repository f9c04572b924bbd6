* Trip point by a slow input ramp
.param center=0 span=0.004 cycles=32 period=50n

* Gear integration, a tight truncation error and no first Newton solve, as in the offset bench
.option method=gear noopiter trtol=1

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm VCM 0 {vdd/2}
Ibias IBIAS 0 2.5u
Veq EQ 0 0
Vrm RM 0 0
Vclk CLK 0 PULSE(0 {vdd} {period} 0.1n 0.1n {period/2 - 0.1n} {period})
XDUT VDD VSS INP INN VCM IBIAS CLK EQ RM OUTP OUTN RDY comparator
Coutp OUTP 0 5f
Coutn OUTN 0 5f
Crdy RDY 0 5f

* The difference rises linearly by span over the cycles, one decision per cycle
Vdiff DIFF 0 PWL(0 {center - span/2} {(cycles + 1)*period} {center + span/2})
Binp INP 0 V = {vcm} + v(DIFF)/2
Binn INN 0 V = {vcm} - v(DIFF)/2

.control
set noinit
let period = @vclk[pulse][6]
let cycles = 32
let stop = (cycles + 1)*period
tran 1n $&stop
let reached = time[length(time) - 1]
if reached < stop - 1p
  echo Error: the transient stopped at $&reached s
  quit 1
end

* The difference when COMP_CLK starts each decision, and the decision shortly before CLK falls
let half = v(vdd)[0]/2
let k = 1
while k le cycles
  meas tran start_at when v(xdut.comp_clk)=$&half rise=$&k
  meas tran seen find v(diff) at=$&start_at
  let at = k*period + period/2 - 1n
  meas tran p_at find v(outp) at=$&at
  meas tran n_at find v(outn) at=$&at
  let sign = 0
  if p_at gt half
    if n_at lt half
      let sign = 1
    end
  end
  if n_at gt half
    if p_at lt half
      let sign = -1
    end
  end
  let seen_mv = 1000*seen
  echo ramp: decision $&k at $&seen_mv mV gives $&sign
  let k = k + 1
end
.endc
