* t_p against the tail's swing
.param vdd=3.3 mode=0 first=0 second=1.65

* Gear integration, a tight truncation error and no first Newton solve of the operating point, as in the
* switch-order bench
.option method=gear noopiter trtol=1

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm VCM 0 {vdd/2}
Ibias IBIAS 0 2.5u
Veq EQ 0 {mode == 1 ? vdd : 0}
Vrm RM 0 {mode == 2 ? vdd : 0}
Vclk CLK 0 PULSE(0 {vdd} 100n 0.1n 0.1n 499.9n 1u)
XDUT VDD VSS INP INN VCM IBIAS CLK EQ RM OUTP OUTN RDY comparator
Coutp OUTP 0 5f
Coutn OUTN 0 5f
Crdy RDY 0 5f

* The residue steps from first to second within 1 ns of the second rising CLK
Vinp INP 0 PWL(0 {vdd/2 + first/2} 1100n {vdd/2 + first/2} 1101n {vdd/2 + second/2})
Vinn INN 0 PWL(0 {vdd/2 - first/2} 1100n {vdd/2 - first/2} 1101n {vdd/2 - second/2})

.control
set noinit
tran 2n 1200n
let reached = time[length(time) - 1]
if reached < 1199n
  echo Error: the transient stopped at $&reached s
  quit 1
end

* t_p of the second rising CLK, and how far TAIL and IBIAS move while it runs
let half = v(vdd)[0]/2
meas tran rise_at when v(clk)=$&half rise=2
meas tran fire_at when v(xdut.comp_clk)=$&half rise=2
let before = rise_at - 1n
meas tran tail_before find v(xdut.tail) at=$&before
meas tran ibias_before find v(ibias) at=$&before
meas tran tail_low min v(xdut.tail) from=$&rise_at to=$&fire_at
meas tran tail_high max v(xdut.tail) from=$&rise_at to=$&fire_at
meas tran ibias_low min v(ibias) from=$&rise_at to=$&fire_at
meas tran ibias_high max v(ibias) from=$&rise_at to=$&fire_at
let tp_ns = 1e9*(fire_at - rise_at)
let tail_move_mv = 1000*(abs(tail_high - tail_before) gt abs(tail_low - tail_before) ? tail_high - tail_before : tail_low - tail_before)
let ibias_move_mv = 1000*(abs(ibias_high - ibias_before) gt abs(ibias_low - ibias_before) ? ibias_high - ibias_before : ibias_low - ibias_before)
print tp_ns tail_move_mv ibias_move_mv
.endc
