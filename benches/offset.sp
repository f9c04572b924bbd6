* Input offset by a binary search
.param vtest=0

* Gear integration, a tight truncation error and no first Newton solve of the operating point. With trtol
* at 2, 3 or the default, the kit's models stall the transient (timestep too small) at about one COMP_CLK edge
* in a few hundred, and ff_cold leaves the first Newton solve in NaN
.option method=gear noopiter trtol=1

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm VCM 0 {vdd/2}
Ibias IBIAS 0 2.5u
Veq EQ 0 {mode == 1 ? vdd : 0}
Vrm RM 0 {mode == 2 ? vdd : 0}
Vmode MODE 0 {mode}
Vclk CLK 0 PULSE(0 {vdd} 1n 0.1n 0.1n 100n 200n)
Vinp INP 0 {vcm + vtest/2}
Vinn INN 0 {vcm - vtest/2}
XDUT VDD VSS INP INN VCM IBIAS CLK EQ RM OUTP OUTN RDY comparator
Coutp OUTP 0 5f
Coutn OUTN 0 5f
Crdy RDY 0 5f

.control
set noinit

* Ten decisions, each from the resting state of the mode, halving the interval of the trip point. The
* interval is shifted by a third of its last step, so that no decision falls on an input of exactly zero,
* where the mismatch-free schematic is metastable. The sources are altered in place rather than through
* alterparam and reset, which would parse the netlist again before every decision (0.2 s each)
let resolution = 0.128/1024
let low = -0.064 - resolution/3
let high = 0.064 - resolution/3
let bottom = low
let top = high
let k = 0
let common = 0
* Check the mode, and keep the common mode for the input sources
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
let common = (v(inp) + v(inn))/2
set common = $&common
setplot const
let common = $common
while k < 10
  let vtest = (low + high)/2
  let plus = common + vtest/2
  let minus = common - vtest/2
  alter vinp dc = $&plus
  alter vinn dc = $&minus
  stop when v(outp) > 2.5
  stop when v(outn) > 2.5
  tran 1n 40n
  delete all
  let last = length(time) - 1
  let half = v(vdd)[0]/2
  let p = v(outp)[last]
  let n = v(outn)[last]
  let decided = 0
  if p gt half
    if n lt half
      let high = vtest
      let decided = 1
    end
  end
  if n gt half
    if p lt half
      let low = vtest
      let decided = 1
    end
  end
  if decided = 0
    echo Error: no decision 39 ns after CLK rising at an input of $&vtest V
    quit 1
  end
  echo offset: decision $&k at $&vtest V
  let k = k + 1
end

* A search that never turned has left the interval, so it gives no offset
if low = bottom
  echo offset: every decision was positive, so the offset is below -64 mV and none is printed
else
  if high = top
    echo offset: every decision was negative, so the offset is above 64 mV and none is printed
  else
    let vos_mv = 1000*(low + high)/2
    print vos_mv
  end
end
.endc
