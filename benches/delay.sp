* Delay of three current-starved stages
.include setup.spice
.include starved_stage.spice
.include dut.spice

* Cap the step at 50 ps (the tran line), which holds each crossing to about 1 ps
.option num_threads=1

Vdd VDD 0 3.3
Vss VSS 0 0
Ibias VDD IBIAS 2.5u
Vin IN 0 PULSE(0 3.3 10n {edge} {edge} 100n 1u)

* Load OUT with a fourth stage, which drives a fifth, both on a bias mirror of their own
Iload VDD LBN 2.5u
Xload_bias LBN LBP VDD VSS starved_bias
X4 OUT Y4 LBN LBP VDD VSS starved_stage
X5 Y4 Y5 LBN LBP VDD VSS starved_stage

.control
set noinit

* Run both edges, with 100 ns after the falling one
let edge_ns = 1e9*@vin[pulse][3]
let stop = 210n + 2*@vin[pulse][3]
echo delay: input edge $&edge_ns ns and stop at $&stop s
let reached = 0
tran 50p $&stop
let reached = time[length(time) - 1]
if reached < stop - 1p
  echo delay failed: transient stopped at $&reached s
  quit 3
end

* Measure from IN to OUT at half the supply, and OUT's own edges from 10 to 90 %
* A measurement that finds no crossing leaves its -1.
let delay_rise = -1
let delay_fall = -1
let slew_fall = -1
let slew_rise = -1
meas tran delay_rise trig v(in) val=1.65 rise=1 targ v(out) val=1.65 fall=1
meas tran delay_fall trig v(in) val=1.65 fall=1 targ v(out) val=1.65 rise=1
meas tran slew_fall trig v(out) val=2.97 fall=1 targ v(out) val=0.33 fall=1
meas tran slew_rise trig v(out) val=0.33 rise=1 targ v(out) val=2.97 rise=1
if delay_rise < 0
  echo delay failed: OUT does not fall after IN rises
  quit 2
end
if delay_fall < 0
  echo delay failed: OUT does not rise after IN falls
  quit 2
end
if slew_fall < 0
  echo delay failed: OUT does not fall from 90 to 10 % of VDD
  quit 2
end
if slew_rise < 0
  echo delay failed: OUT does not rise from 10 to 90 % of VDD
  quit 2
end
let rise_ns = 1e9*delay_rise
let fall_ns = 1e9*delay_fall
let out_fall_ns = 1e9*slew_fall
let out_rise_ns = 1e9*slew_rise
print rise_ns fall_ns out_fall_ns out_rise_ns
quit 0
.endc

.end
