* Latch trip point
.lib cornerMOShv.lib mos_tt
.include dut.spice
.temp 27

* Tighten reltol and cap the step at 20 ps (the tran line), because the default tolerances move
* the trip point by up to 0.2 mV.
.option reltol=1e-4 num_threads=1
.param ck_rise=350p

Vdd VDD 0 3.3
Vss VSS 0 0
Vinp INP 0 1.5
Vinn INN 0 1.5
Vck CK 0 PULSE(0 3.3 10n {ck_rise} {ck_rise} 500n 1u)
XDUT INP INN LP LN DIP DIN CK VDD VSS latch_test

.control
set noinit

* Check the common mode
if $?vcm = 0
  echo latch_trip failed: no common mode given (run with -D vcm=VOLTS)
  quit 1
end

* Apply the clock edge
if $?ck_rise
  alterparam ck_rise = $ck_rise
  reset
end
let rise_ps = 1e12*@vck[pulse][3]
echo latch_trip: vcm = $vcm V and CK rise $&rise_ps ps

* Search INP-INN over +-60 mV
* Steps 0 and 1 check that the decision differs at the two ends, and steps 2 to 16 halve the bracket.
let lo = -60m
let hi = 60m
let step = 0
while step < 17
  if step = 0
    let vd = lo
  end
  if step = 1
    let vd = hi
  end
  if step > 1
    let vd = (lo + hi)/2
  end
  alter vinp dc = $vcm + vd/2
  alter vinn dc = $vcm - vd/2

  * Preset reached, which keeps its zero when tran makes no plot
  let reached = 0

  * Decide 5 ns after CK starts to rise
  tran 20p 15n
  let reached = time[length(time) - 1]
  if reached < 14.999n
    echo latch_trip failed: transient stopped at $&reached s
    quit 3
  end
  let split = v(ln)[length(time) - 1] - v(lp)[length(time) - 1]
  if abs(split) < 1.65
    echo latch_trip failed: undecided 5 ns after the edge with LN-LP = $&split V
    quit 3
  end
  let vd_mv = 1000*vd
  if split > 0
    set lp_first = 1
    echo latch_trip: step $&step at $&vd_mv mV LP falls first
  else
    set lp_first = 0
    echo latch_trip: step $&step at $&vd_mv mV LN falls first
  end

  * Drop the transient's plot, so that lo, hi and vd are set in the const plot again
  destroy all

  * Check the bracket, then halve it
  if step = 0
    if $lp_first
      echo latch_trip failed: LP falls first at -60 mV and the trip point lies below the range
      quit 2
    end
  end
  if step = 1
    if $lp_first = 0
      echo latch_trip failed: LN falls first at +60 mV and the trip point lies above the range
      quit 2
    end
  end
  if step > 1
    if $lp_first
      let hi = vd
    else
      let lo = vd
    end
  end
  let step = step + 1
end

let trip_mv = 500*(lo + hi)
print trip_mv
quit 0
.endc

.end
