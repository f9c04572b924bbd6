* Operating points for the delay estimate
.include setup.spice
.include starved_stage.spice

.option num_threads=1

Vdd VDD 0 3.3
Vss VSS 0 0
Ibias VDD VBN 2.5u
Xbias VBN VBP VDD VSS starved_bias

* A stage drives Y into the next stage of the cell and into the testbench's load stage
Va A 0 0
Xdrive A Y VBN VBP VDD VSS starved_stage pre_layout={dut_pre_layout}
Xnext Y Z VBN VBP VDD VSS starved_stage pre_layout={dut_pre_layout}
Xload Y W VBN VBP VDD VSS starved_stage pre_layout=1

* A probe stage with its output held at half the supply
Vp P 0 0
Vhold H 0 1.65
Xprobe P H VBN VBP VDD VSS starved_stage pre_layout={dut_pre_layout}

.control
set noinit

* Sweep the probe's input and find the starved currents and thresholds
* Both branches of a starved stage carry the bias current over most of the input range, so its output only
* slews once the opposing branch lets go. With the output held at half the supply, threshold_up is the input
* at which the pull-up has lost half of its current, and threshold_down the one at which the pull-down has.
dc vp 0 3.3 1m
let held = i(vhold)
let current_p = held[0]
let current_n = -held[length(held) - 1]
let half_p = current_p/2
let half_n = -current_n/2
let found_up = -1
let found_down = -1
meas dc found_down find v(p) when held=half_p
meas dc found_up find v(p) when held=half_n
if found_up < 0
  echo estimate failed: the pull-up of the probe stage never loses half of its current
  quit 2
end
if found_down < 0
  echo estimate failed: the pull-down of the probe stage never loses half of its current
  quit 2
end
let threshold_up = found_up
let threshold_down = found_down
print current_p current_n threshold_up threshold_down
destroy all

* Read the capacitances of Y with Y at each rail
* PSP's cgg leaves out the overlaps, so cgsol and cgdol are added to it.
foreach level 3.3 0
  alter va dc = $level
  op
  let y = v(y)
  let gate_next = @n.xnext.xmn.nsg13_hv_nmos[cgg] + @n.xnext.xmn.nsg13_hv_nmos[cgsol] + @n.xnext.xmn.nsg13_hv_nmos[cgdol]
  let gate_next = gate_next + @n.xnext.xmp.nsg13_hv_pmos[cgg] + @n.xnext.xmp.nsg13_hv_pmos[cgsol] + @n.xnext.xmp.nsg13_hv_pmos[cgdol]
  let gate_load = @n.xload.xmn.nsg13_hv_nmos[cgg] + @n.xload.xmn.nsg13_hv_nmos[cgsol] + @n.xload.xmn.nsg13_hv_nmos[cgdol]
  let gate_load = gate_load + @n.xload.xmp.nsg13_hv_pmos[cgg] + @n.xload.xmp.nsg13_hv_pmos[cgsol] + @n.xload.xmp.nsg13_hv_pmos[cgdol]
  let drain = @n.xdrive.xmn.nsg13_hv_nmos[cjd] + @n.xdrive.xmn.nsg13_hv_nmos[cgdol]
  let drain = drain + @n.xdrive.xmp.nsg13_hv_pmos[cjd] + @n.xdrive.xmp.nsg13_hv_pmos[cgdol]
  echo estimate: input $level V
  print y gate_next gate_load drain
  destroy all
end
quit 0
.endc

.end
