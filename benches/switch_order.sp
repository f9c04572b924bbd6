* Switch order of the comparator's gate switches
.include switch_order_stimulus.spice
.param vdd=3.3 part=1

* Gear integration, a tight truncation error (trtol) and no first Newton solve of the operating point:
* the trapezoidal rule rings, longer steps leave Newton stuck on IBIAS while the delay's slow edge
* switches the COMP_CLK buffer, and ff_cold leaves the first solve in NaN
.option method=gear noopiter trtol=1

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm VCM 0 {vdd/2}
Ibias IBIAS 0 2.5u
XDUT VDD VSS INP INN VCM IBIAS CLK EQ RM OUTP OUTN RDY comparator

* The SAR register's inputs
Coutp OUTP 0 5f
Coutn OUTN 0 5f
Crdy RDY 0 5f

.control
set wr_singlescale
set wr_vecnames

* Keep the switch currents and RDY only
save v(rdy)
+ @n.xdut.xswp.xs.xmn.nsg13_hv_nmos[ids] @n.xdut.xswp.xs.xmp.nsg13_hv_pmos[ids]
+ @n.xdut.xswp.xc.xmn.nsg13_hv_nmos[ids] @n.xdut.xswp.xc.xmp.nsg13_hv_pmos[ids]
+ @n.xdut.xswp.xmv.nsg13_hv_pmos[ids]
+ @n.xdut.xswn.xs.xmn.nsg13_hv_nmos[ids] @n.xdut.xswn.xs.xmp.nsg13_hv_pmos[ids]
+ @n.xdut.xswn.xc.xmn.nsg13_hv_nmos[ids] @n.xdut.xswn.xc.xmp.nsg13_hv_pmos[ids]
+ @n.xdut.xswn.xmv.nsg13_hv_pmos[ids]
* Steps of 0.5 ns at most: with 2 ns a run under the planted fault tie_from_gate_ctrl stalled at ff_cold
tran 0.5n 300n

* Current through each switch, in either direction
let series_p = abs(@n.xdut.xswp.xs.xmn.nsg13_hv_nmos[ids]) + abs(@n.xdut.xswp.xs.xmp.nsg13_hv_pmos[ids])
let vcm_p = abs(@n.xdut.xswp.xc.xmn.nsg13_hv_nmos[ids]) + abs(@n.xdut.xswp.xc.xmp.nsg13_hv_pmos[ids])
let vdd_p = abs(@n.xdut.xswp.xmv.nsg13_hv_pmos[ids])
let series_n = abs(@n.xdut.xswn.xs.xmn.nsg13_hv_nmos[ids]) + abs(@n.xdut.xswn.xs.xmp.nsg13_hv_pmos[ids])
let vcm_n = abs(@n.xdut.xswn.xc.xmn.nsg13_hv_nmos[ids]) + abs(@n.xdut.xswn.xc.xmp.nsg13_hv_pmos[ids])
let vdd_n = abs(@n.xdut.xswn.xmv.nsg13_hv_pmos[ids])
let rdy = v(rdy)
wrdata switch_order.dat series_p vcm_p vdd_p series_n vcm_n vdd_n rdy
.endc
